# ortolan-sizer

ortolan-sizer is a Python tool that sizes capacitor-coupled level-shifter
receivers from a written target. It is proved on one receiver, ccls_rx,
which it sizes, lays out and signs off on SKY130 1.8 V devices.

ccls_rx is the receiver of a capacitor-coupled level shifter whose
floating 1.8 V domain rides on the switching node of a half bridge. Three
MIM capacitors cross the isolation: CSET and CRST carry the set and reset
bursts of the transmitter, and CCM senses the slew of the switching node so
that the receiver can cancel the common-mode current. The receiver detects
the bursts with current mirrors and stores the state in an SR latch. The
design is described in doc/ccls_rx.rst, and doc/design_review.rst holds the
review table of the plan.

The sizing tool reads a target (specs/ccls_rx.yaml holds the
specification's own) and a hand-written base file
(design/ccls_rx.base.yaml) that holds every device the search does not
choose. It screens a fixed grid of mirror sizes and lengths, the mirror
ratio k, the IUP and IDWN units, the CCM ratio m, the compensation copies,
the decision thresholds and the width of the compensation input stage at
the corners of the target's own supply and temperature spans, checks the
cheapest candidates in a transient of one receiver path, and writes the
sizing file design/ccls_rx.sizing.yaml and its margin report
doc/reports/sizing.md. The sizing file is the one source of device sizes for
the netlists and the layouts. The margin model predicts, for any sizing
file, the static CMTI of each latch state and ramp polarity, the
decision-node excursions, the delay and iq at every corner
(doc/reports/margins.md).

The corners of a search are tt at 1.8 V and 27 C, the process corners ss,
ff, sf and fs at every pair of span ends, and the MIM and resistor corners
at the ends where each is worst; for the specification's spans they are the
19 corners of the limits file. Device tables and passives at a temperature
that build/tables lacks are built on demand and cached there. A span
outside 1.28 to 1.98 V or -40 to 125 C is refused. Each row's default
margin follows the model's measured error for that kind of figure, listed
in the margin table of the sizing report, and a target may set its own
(`margin` for the transient check's ramps, `cmti_margin`, `delay_margin`,
`iq_margin`). The compensation input stage is widened only where none of
the candidates that the search checks with the stage of the base file
holds the target.

## Commands

| Command | Does |
|---|---|
| `make size` | builds the device tables, sizes the default target specs/ccls_rx.yaml and writes design/ccls_rx.sizing.yaml and doc/reports/sizing.md |
| `make test` | installs what the tests need and runs them with pytest |

`make signoff` builds every netlist and layout from source and runs
`signoff run signoff/ccls_rx.toml`. `python3 -m ortolan size TARGET` sizes
another target (`--sizing` and `--report` name the files written), and
`make second-target` sizes specs/second_200ff.yaml (200 fF) into
build/trial and runs the sign-off's hold and transfer benches on its
schematic at three corners (doc/reports/second_target.md), and
`make wide-target` does the same for specs/wide_150ff.yaml, whose spans end
between the corners of the limits file (doc/reports/wide_target.md), and
`make second-target-tight` for the second target at margins of 1.3, which
needs the wider compensation input stage (doc/reports/second_tight.md).
A run that fails or does not finish leaves its corner marked not measured;
doc/reports/trial_numerics.md gives why three such runs of the 200 fF
targets stopped, and their figures with another integration method.
`python3 -m ortolan reference` prints the reference's consistency checks
beside the model's own arithmetic.
`python3 -m ortolan.strays build/pex/ccls_rx.spice design/ccls_rx.sizing.yaml`
prints the tub's and the decision nodes' capacitance to the substrate and
the top plates' strays to the low side, read from an extracted receiver.

`make netlists` and `make layouts` build one view alone (the layouts include
the top cell and its own extraction, `make pex`, on which the receiver's
benches run), and `make matching`
reads the interdigitated arrays back from the built layouts and prints the
centroid offset of every matched pair. `make layout-rules` checks the tub
of the floating domain and its three rings in the built top cell. `make tables`
writes the device tables of the kit under build/tables (6 min 20 s on
seven cores, with every geometry that the search can choose), `make margins` prints the margin table of the sizing file at
every corner, and `make margins-check` runs the model and the benches at
tt, sf_1v98_125c and ss_1v60_m40c and compares them. `make test-tables`
runs the tests that need the full tables, which `make test` leaves out.
`make tripslew CORNER=<corner>` runs the trip-slew bench at one corner. Everything built
goes under build/. The testbenches are xschem schematics in xschem/ named
`*_tb.sch`, and `signoff sim signoff/ccls_rx.toml hold --corner tt
--schematic` runs one of the sign-off's benches at one corner.

| Testbench | Prints |
|---|---|
| hold | static CMTI of both latch states and both ramp polarities, iq and the top-plate excursion |
| transfer | delay, dynamic CMTI, edges lost in a PWM pattern at rest and with VSW following OUT, and bursts shortly after a ramp |
| rest | DET, SET1 and SET2 of one path at rest |
| balance | CCM against m CSET and m CRST with the strays of the capacitor array |
| bias | unit currents, bias current, the start-up latch at rest and the power-on reset margins; the sign-off runs it on the extracted bias and por |
| powerup | OUT during VDDH rises of 100 ns and 10 us with VSW at 0 and 9 V |
| copy | current left in the path mirrors when C S is drawn from the top plates |
| tripslew | least slew that flips each latch state on each ramp polarity, to within 5 %, and the decision-node excursions of ramps and edges |
| lag | catch-up charge of the compensation after a current step |

## Sign-off

`signoff` is the project's sign-off command. It judges the built netlists
and layouts against the specification in signoff/ccls_rx.limits.toml (a
locked copy) over every corner, runs DRC, LVS and parasitic extraction,
and simulates the benches on the extracted netlists. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, the list of rows,
cells and faults not met or not built yet.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every cell and row |
| xschem 3.4 | schematics and symbols, netlisted in batch |
| ngspice 45 | operating-point and transient runs |
| Magic 8.3 | device generation, extraction for LVS and parasitics |
| netgen | LVS, run by signoff |
| KLayout 0.30 (Python module) | placement and wiring of the layouts |
| Python 3.11 with PyYAML and NumPy | the ortolan package |
| pytest | tests |

The SKY130 process kit (sky130A) is read from `$PDK_ROOT`. PyYAML, NumPy,
pytest and klayout are installed from PyPI by `make test`, and the EDA tools
above, OpenVAF among them, are installed programs of the project's
machines. Dask, which the plan names for large sweeps, appears in the PyPI
package list of this machine but is not installed, because the worst-case
search that would use it is not written yet.

## Layout of the repository

| Folder | Holds |
|---|---|
| ortolan/ | the Python package and its command line |
| specs/ | sizing targets, the specification's own first |
| design/ | the hand-written base file and the generated sizing file |
| doc/reports/ | the sizing report, and reports of the bias, compensation, hold, transfer and trip-slew runs, the margin model, the layouts, the extracted receiver, the characterization and the sign-off time |
| xschem/ | schematics and symbols |
| layout/ | the Magic device script, the row generator, one klayout.db script for each cell and the top cell, the Magic extraction script of the receiver's own netlist, the matching check and the stimulus decks of the simulation-cost runs |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| doc/ | the design description and the review table |
| tests/ | tests, with cases/ written here and faults/ for planted bugs |
