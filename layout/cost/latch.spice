* latch: two set and two reset pulses with POR low at tt
.lib {models} tt
.include {netlist}
.temp 27

vdd vddh vssh 1.8
vss vssh 0 0
vpor por vssh 0

* pulses of 5 ns with 100 ps edges (10 to 90 %), set at 20 and 120 ns, reset at 70 and 170 ns
vset set vssh pwl(0 0 20n 0 20.125n 1.8 25.125n 1.8 25.25n 0 120n 0 120.125n 1.8 125.125n 1.8 125.25n 0)
vrst reset vssh pwl(0 0 70n 0 70.125n 1.8 75.125n 1.8 75.25n 0 170n 0 170.125n 1.8 175.125n 1.8 175.25n 0)

xdut set reset por vddh vssh out latch

* every edge lies on a 125 ps grid that the largest step divides, because ngspice stalls
* a hair short of an edge that its doubling steps land on (timestep too small at 20 ps)
.control
set num_threads=1
tran 25p 200n 0 25p
rusage trantime
meas tran out_set find v(out) at=60n
meas tran out_reset find v(out) at=110n
echo "out_set_v = $&out_set"
echo "out_reset_v = $&out_reset"
.endc
.end
