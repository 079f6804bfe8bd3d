* bias: start-up with VDDH rising in 100 ns at tt
.lib {models} tt
.include {netlist}
.temp 27

vdd vddh vssh pwl(0 0 100n 1.8)
vss vssh 0 0

xdut vddh vssh nb pb bias

* the core starts after the rise and settles to within 1 % of NB by 400 ns
.control
set num_threads=1
tran 1n 400n 0 1n
rusage trantime
meas tran nb_end find v(nb) at=400n
meas tran pb_end find v(pb) at=400n
echo "nb_end_v = $&nb_end"
echo "pb_end_v = $&pb_end"
.endc
.end
