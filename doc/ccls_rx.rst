ccls_rx receiver
================

ccls_rx is the receiver of a capacitor-coupled level shifter on SKY130 1.8 V
devices. It is the current-mirror receiver of "A 600-V Fully-Integrated
Hybrid-Burst Capacitor Coupling Level Shifter with 130-V/ns Common Mode
Transient Immunity" (section II.B), placed in a floating 1.8 V domain that
rides on the switching node VSW. Device sizes come from
design/ccls_rx.sizing.yaml, which ortolan size generates from the target
specs/ccls_rx.yaml and the hand-written base file design/ccls_rx.base.yaml
(doc/reports/sizing.md).

Ports
-----

============ ========== ======== ================================================
Port         Domain     Kind     Description
============ ========== ======== ================================================
VPS          low side   input    bottom plate of CSET, set burst
VPR          low side   input    bottom plate of CRST, reset burst
VCC          low side   supply   bottom plate of CCM, 1.6 to 1.98 V
GND          low side   ground   substrate, substrate ring and dummy capacitors
VDDH         floating   supply   VSSH + 1.6 to 1.98 V, deep n-well and its ring;
                                 every row assumes VDDH held to VSSH at the pins
                                 with negligible impedance
VSSH         floating   ground   switching node VSW, isolated p-well and p+ ring;
                                 the CMTI rows are defined on VSW ramps of 9 V
OUT          floating   output   latch output (HIN_HS), referred to VSSH
============ ========== ======== ================================================

The CMTI figures are for VSW ramps of 9 V, the ramps of the specification's
rows. Longer ramps are not covered by any row: in one-off runs, a rising
20 V/ns ramp from rest with the latch high, over 12, 13.5 and 18 V, held
the latch at tt and at fs_1v60_125c.

A VSW ramp charges the tub's capacitance to the substrate, 2.5 pF, through
the VDDH pin, 49.6 mA at 20 V/ns. The rows hold VDDH to VSSH by an ideal
source at the pins. A series inductance such as a bond wire is not covered,
because that current flows through it. With 1 nH and 0.2 ohm in each of
the VDDH and VSSH pins and a 100 nF bootstrap capacitor, VDDH - VSSH swung
between 0.83 and 2.31 V during a rising 20 V/ns ramp at tt, and between
0.64 and 2.11 V at fs_1v60_125c, outside the supply range of 1.6 to
1.98 V; the latch held in both runs.

The one-off runs were ngspice runs of the sign-off's hold deck at tt and at
fs_1v60_125c, from the sign-off run of the tree of commit 00bdcc7, with
the sign-off's init file, VSW replaced by one rising ramp at 20 ns and,
for the supply runs, the pins and the capacitor added. Their decks are not
kept in the repository.

Cells
-----

========== ===================================================================
Cell       Contents
========== ===================================================================
cap_array  CSET, CRST and CCM as cap_mim_m3_1 units in a common-centroid
           pattern inside a ring of dummy units, with a p+ substrate ring
rx_path    one receiver path from the top-plate node X to the detector
           output DET, in its own deep n-well
comp_input the CCM input stage and the copies into A1 and A2 of both paths
bias       constant-gm reference with a poly resistor and a start-up
           circuit, giving NB and PB
por        power-on reset, high until VDDH and the bias are up
latch      NOR latch with POR on its reset side and SET masked by POR,
           and the output buffer
ccls_rx    the whole receiver
========== ===================================================================

Every cell has a layout, and the rows of ccls_rx are judged on the
project's own extraction of its top cell (``make pex``), which keeps the
resistance of the VDDH and VSSH rails and wells with the tub's capacitance
spread over the VDDH network (section Top cell). The bias
generator and the power-on reset are described in doc/reports/bias.md and
the compensation stage in doc/reports/compensation.md.

Receiver path
-------------

rx_path is instantiated once for the set path and once for the reset path.

====== ====== ==============================================================
Port   Kind   Description
====== ====== ==============================================================
X      inout  top plate of CSET or CRST
A1     inout  PMOS mirror input (Aset1 or Arst1), where the compensation copy
              sources current
A2     inout  NMOS mirror input (Aset2 or Arst2), where the compensation copy
              sinks current
NB     input  gate bias of the NMOS unit current sources (IDWN, replica sink)
PB     input  gate bias of the PMOS unit current sources (IUP, replica source)
DET    output SET or RESET, high while either decision node is tripped
VDDH   supply floating supply
VSSH   ground floating ground
====== ====== ==============================================================

The input stage at X is a class-AB common-gate pair. The nfet follower MNI
passes current drawn out of X from the PMOS mirror diode M1 (node A1), and
the pfet follower MPI passes current pushed into X to the NMOS mirror diode
M5 (node A2). M2 copies M1 at ratio k into SET1, which IDWN (MDN) holds low,
and M6 copies M5 at ratio k out of SET2, which IUP (MUP) holds high. The
quiescent current of the followers is the standing current of M1 and M5,
so both mirrors stay biased at rest.

A replica sets the follower gates. MRA sources two units of current into the
diode MRN, whose source XR is held by the diode MRX at about one threshold
plus a saturation voltage above VSSH, so X rests just high enough above the
gate voltage of M5 for MPI to stay saturated. The pfet diode MRP pulls one
unit out of XR through MRB and sets VBP. At the slow cold corners at 1.6 V
VBP reaches VSSH and the follower current falls, which the class-AB stage
tolerates. VBN is decoupled to VSSH by MCN and VBP to VDDH by MCP, each with
at least twelve times the gate area of its follower, so a ramp or an edge
at X does not kick the follower gates.

SET1 drives a buffer whose first inverter has a high threshold (MB1P
6 um wide against MB1N 0.42 um, both 0.15 um long), and SET2 drives an
inverter with a low threshold (MIN 1 um against MIP 0.84 um). Both
outputs are low at rest, and an OR gate of near-minimum devices (MON1,
MON2, MOP1, MOP2 with MOIN, MOIP) combines them into DET. The start of a
rising ramp lifts SET1 of both paths for a few hundred picoseconds while
the compensation catches up, and every burst edge lifts it further and for
longer, so the high threshold lets the edges through and stops the ramp
glitch. A falling ramp lowers SET2 far less, and the low threshold of the
SET2 inverter keeps it clear of that. Each threshold comes from the ratio
of two short devices, because a weak long device would also slow the
detecting edge. k is 0.25, IDWN 20 uA and IUP 15 uA. Neither hold source
draws more at rest than the mirror output it holds.

Common-mode compensation
------------------------

A VSW ramp moves the floating domain against the bottom plates, so every
capacitor carries ICM = C dVSW/dt with the same sign. CCM is m times CSET
(m = 2), and its own class-AB input stage carries m ICM. Its PMOS diode
current is copied at (1 + e)/m into A1 of both paths, and its NMOS diode
current likewise into A2, with e = 0 (nominal compensation). A rising ramp
draws ICM out of X through MNI, and the PMOS copy supplies it at A1 in
place of M1. A falling ramp pushes ICM through MPI, and the NMOS copy
removes it at A2 in place of M5. The mirrors then carry only the
residual. The compensation stage (comp_input) holds the drain of each
diode device at the level of A1 or A2 through a cascode biased from a
replica of M1 or M5, so that a copy still copies its diode when it runs in
triode (doc/reports/compensation.md).

The copies inject at the mirror inputs A1 and A2. A copy that outlasts the
ramp then only lifts A1 towards VDDH (or pulls A2 towards VSSH) and turns
its own diode off, so the tail of the compensation cannot reach the other
mirror. Injection at X was tried and dropped for that reason: the tail
passes the opposite follower and trips the opposite decision node (review
finding X1). At the fast hot corners A1 rests only about 0.2 V below
VDDH, so the copies of the compensation stage run in triode there at
milliamp currents (review finding R3).

M1 and M2 have a length of 0.5 um rather than the 0.35 um minimum. At the
fast hot corners M1 runs below threshold with only 0.13 V across it, and a
0.35 um M2 at 1.3 V then copies more than three times its share, which
lifted SET1 to a third of the supply and asserted DET at rest at
ff_1v98_125c. At 0.5 um SET1 of the hand sizing rested below 5 % of the
supply at every corner; in the generated sizing, whose M5 and M6 are 0.5 um
long too, it rests at 7.2 % at fs_1v98_125c and lower elsewhere (sign-off
on the schematic of the generated sizing, rest bench).

Capacitor array
---------------

The unit is a 4.8 um by 4.8 um cap_mim_m3_1 of 49.0 fF at the typical
corner. CSET and CRST are two units each and CCM four, placed as
point-symmetric pairs about the centre of a 2 by 4 core, so the three
centroids coincide. A ring of sixteen dummy units with both plates on GND
surrounds the core, and a p+ ring ties the substrate to GND. Bottom plates
(met3) go to VPS, VPR and VCC, which the transmitter drives. The top plates
(met4) carry only the receiver inputs, and every unit has the same local
top-plate connection, so the stray capacitance of each top-plate net to the
low side scales with its unit count and the CCM net carries m times that of
CSET.

Layout
------

Each device is drawn by the kit's Magic generators from the sizing file
(layout/devices.tcl) and placed and wired by klayout.db scripts. The
capacitor array has its own script (layout/cap_array.py). Every transistor
cell (rx_path, comp_input, bias, por, latch) is a row table in its own
script, built by the row generator layout/rows.py.

A row holds the devices of one polarity side by side, each drawn without a
guard ring, and its rail runs along its outer edge as one met1 strap. Tap
islands are placed every 5 um, well inside the 15 um that the kit's
latch-up rules allow. An nfet row's p+ taps sit under its rail. A pfet
row's n+ taps sit on a body line of their own, a met1 line 0.6 um wide
0.3 um beyond the rail, so that no well current flows in the rail that
feeds the sources. The body lines are labelled pieces of VDDH, which the
top cell joins. Rows come in pairs that face one routing channel, the
nfets below and the pfets above, and a cell may stack pairs on a shared
rail, or for two pfet rows on a shared body line (comp_input puts its pfet
decoupling in a second pair). Every source
or drain column on the rail joins it directly, every other column and every
gate bar leaves for the channel on a met2 strap, and each net takes one
met3 track there. A net that enters two channels is joined by a met4 link,
and two rails of one net by met4 at both ends of the cell. The upper row of
a pair may move along the lower one until the channel routes with the
fewest tracks. The generator reads each terminal through the contact stack
of the kit's device cell, checks the row table against the schematic
netlist before drawing, and labels every port, every inner net that a bench
probes and every net of a matched array on the metal of its track or rail.
The cells carry no deep n-well and no ring of their own, because the tub
and its rings belong to the top cell.

The mirrors M1/M2 and M5/M6 of rx_path, and the compensation diodes MPD and
MND with their copies in comp_input, are interdigitated finger by finger in
one array each, with a dummy finger at each end whose gate is tied to its
source rail. Each script states its pattern, and ``make matching`` reads the
drawn arrays back and prints the centroid offset of every pair. The cell
sizes, extraction counts, simulation cost and offsets are in
doc/reports/layout.md.

The capacitor array is a 4 by 6 grid of units at a pitch of 9.6 um by
6.4 um. Each core unit has the same met4 stub from its top plate to its own
lane in the channel on its left, with a ground shield between neighbouring
lanes, and each point-symmetric pair of units joins below the array on a
met3 bar of the same length. The top-plate ports leave at the bottom edge
between ground stubs in the order XSET, XCM, XCM, XRST (XCM has one stub
for each of its two pairs). The
bottom plates drop to met2 lanes under their columns and join the VPS, VPR
and VCC bars at the top edge. The dummy plates join the met3 ground rails,
which a via stack ties to the p+ substrate ring.

The extracted top-plate nets carry about 10.5 fF of stray capacitance to
the low side for each unit, about a fifth of the unit itself, with their
routes up to the receiver's inputs. It scales with the unit count, so the
balance testbench reads CCM against m CSET within 0.09 % and against m
CRST within 0.04 % at every corner (doc/reports/extracted.md).

Top cell
--------

The top cell (layout/ccls_rx.py) places the transistor cells in three rows
inside one deep n-well tub and the capacitor array below it, outside the
tub. The set path and the mirrored reset path form the lowest row on
either side of a 6 um lane, comp_input sits above both with its XC track
over the lane and the POR beside it, and bias and latch form the top row.
Between the rows, each net that joins two cells takes one met2 track, each
pin drops to it on a met4 column, and the nets of the top row reach the
lowest one on met4 risers between comp_input and the POR. Every cell's
rails run out to met3 straps on its side of the tub (VSSH inside, the VDDH
supply outside), and met4 buses over the top row join the two sides. The
body lines run out to a third strap beyond those, the tub's strap.

The tub is ringed by an n-well ring on VDDH over its edge and by a p+ ring
on VSSH inside it. A VSW ramp charges the tub's junction to the substrate
(2.5 pF, so 49.6 mA at 20 V/ns, doc/reports/extracted.md) through the VDDH pin. That current flows
only in the tub's own metal: the body lines, the n-tap lines, the tub's
straps, which join the n-well ring over the p+ ring every 8 um, and the
ring, which a 4 um met4 strap joins to the VDDH port over an array of
via2 and via3 cuts. The supply rails, straps and buses meet that metal
only at the port, so the current does not drop the sources of the PMOS
copies in comp_input against those of M1 in the paths, which would move
the copies' current at the fast hot corners, where they run in triode. It
drops the pfet bodies instead. Below every row whose nfets face a gap, an
n-tap line on the tub's straps keeps the tub's floor under those nfets
within about 8 um of a tap. A p+ ring on GND surrounds the tub and
the array together, and with the array's own ring it is the only tap of
the substrate. The rings carry 2 um of met1 and met2 (1 um on the p+ ring
on VSSH).

The three top-plate routes belong to the capacitor array, whose cell
therefore reaches up to the input tracks and has a VSSH port. XSET and XRST
leave the port fan to the left and right along a band below the lowest row
and rise into their paths, and XCM joins its two stubs and rises in the
lane to the XC track of comp_input. Every route runs on met4 over a met3
plate on VSSH and between met4 guards on VSSH, because Magic gives a met4
wire over a plate its whole fringe to the substrate unless a met4
neighbour ends it. The balance testbench therefore judges every low-side
stray of the top-plate nets on the array as drawn. The ports, XSET, XRST,
XCM, SET, RESET and the decision and detector nodes of both paths
(xset_set1, xset_set2, xset_d1, xset_d2 and the same for xrst) are labelled
on metal in the top cell.

``make layout-rules`` reads the tub and its rings back from the built top
cell (layout/tub.py). The tub must be the one deep n-well and hold every
nfet gate. An n-well ring must close over the tub's edge, a p+ ring must
close inside the tub around every nfet, and a p+ ring must close around
the tub and every capacitor plate together. Each ring is found by what its
hole encloses, must reach its net (VDDH, VSSH and GND, read from the
labels through the taps' contacts and the metal above them) from every
contact, and may not run more than 2 um along a side without a contact.
The kit's DRC deck asks for none of this, so the check is the project's
own, and the sign-off runs it as the command of the two layout faults.

The benches of the whole receiver run on the project's own extraction
(``make pex``). It keeps the resistance of VDDH and VSSH, rails and wells
alike, from Magic's resistance extraction of the flattened top cell, with
the tub's capacitance to the substrate spread over the VDDH network, and
makes every other net one node with Magic's capacitance, coupling and to
the substrate. The elements are written in a fixed order, because Magic
writes them in another order on every run. The sign-off checks that the
netlist matches the schematic and holds Magic's capacitance. The
extraction, the drops of the rails and a comparison with the sign-off's
own RC extraction are in doc/reports/extracted.md.
