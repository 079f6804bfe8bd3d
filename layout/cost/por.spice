* por: VDDH rising in 100 ns at tt
.lib {models} tt
.include {netlist}
.temp 27

vdd vddh vssh pwl(0 0 100n 1.8)
vss vssh 0 0

* stand-in NB rising with the supply to the gate voltage of one nfet unit at 5 uA
vnb nb vssh pwl(0 0 100n 0.795)

xdut nb vddh vssh por por

* POR falls about 4.5 us after the rise
.control
set num_threads=1
tran 1n 5u 0 1n
rusage trantime
meas tran por_fall when v(por)=0.9 fall=1
let por_fall_ns = por_fall * 1e9
echo "por_fall_ns = $&por_fall_ns"
.endc
.end
