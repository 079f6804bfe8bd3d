* cap_array: set and reset bursts on the bottom plates at tt
.lib {models} tt
.include {netlist}
.temp 27

vcc vcc 0 1.8

* top plates held at mid-supply through 1 kohm each
vtop top 0 0.9
rset xset top 1k
rrst xrst top 1k
rcm xcm top 1k

* every 50 ns a burst of four pulses of 0.625 ns low and high with 100 ps edges (10 to 90 %),
* the reset bursts 25 ns after the set bursts
vps vps 0 pwl(0 1.8 10n 1.8 10.125n 0 10.625n 0 10.75n 1.8 11.25n 1.8 11.375n 0 11.875n 0 12n 1.8
+ 12.5n 1.8 12.625n 0 13.125n 0 13.25n 1.8 13.75n 1.8 13.875n 0 14.375n 0 14.5n 1.8 50n 1.8) r=0
vpr vpr 0 pwl(0 1.8 35n 1.8 35.125n 0 35.625n 0 35.75n 1.8 36.25n 1.8 36.375n 0 36.875n 0 37n 1.8
+ 37.5n 1.8 37.625n 0 38.125n 0 38.25n 1.8 38.75n 1.8 38.875n 0 39.375n 0 39.5n 1.8 50n 1.8) r=0

xdut vps vpr vcc 0 xset xrst xcm cap_array

* every edge lies on a 125 ps grid that the largest step divides, because ngspice stalls
* a hair short of an edge that its doubling steps land on
.control
set num_threads=1
tran 25p 200n 0 25p
rusage trantime
meas tran xset_low min v(xset) from=160n to=165n
meas tran xrst_low min v(xrst) from=185n to=190n
echo "xset_low_v = $&xset_low"
echo "xrst_low_v = $&xrst_low"
.endc
.end
