* comp_input: ramps of 10 V/ns through CCM at tt
.lib {models} tt
.include {netlist}
.temp 27

vdd vddh vssh 1.8
vss vssh 0 0

* stand-in bias at the gate voltages of one unit of each polarity at 5 uA
vnb nb vssh 0.795
vpb vddh pb 0.688

* mirror inputs of both paths held at mid-supply
vaset1 aset1 vssh 0.9
varst1 arst1 vssh 0.9
vaset2 aset2 vssh 0.9
varst2 arst2 vssh 0.9

ccm xc ramp 200f

* every 50 ns the far plate rises 10 V in 1 ns, holds for 20 ns and falls back in 1 ns
vramp ramp 0 pwl(0 0 20n 0 21n 10 41n 10 42n 0 50n 0) r=0

xdut xc nb pb vddh vssh aset1 arst1 aset2 arst2 comp_input

* every edge lies on a 125 ps grid that the largest step divides, because ngspice stalls
* a hair short of an edge that its doubling steps land on
.control
set num_threads=1
tran 25p 200n 0 25p
rusage trantime
meas tran copy_n min i(vaset2) from=170n to=171n
meas tran copy_p max i(vaset1) from=191n to=192n
let copy_n_ma = -copy_n * 1e3
let copy_p_ma = copy_p * 1e3
echo "copy_n_ma = $&copy_n_ma"
echo "copy_p_ma = $&copy_p_ma"
.endc
.end
