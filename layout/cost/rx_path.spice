* rx_path: four set bursts at tt
.lib {models} tt
.include {netlist}
.temp 27

vdd vddh vssh 1.8
vss vssh 0 0

* stand-in bias at the gate voltages of one unit of each polarity at 5 uA
vnb nb vssh 0.795
vpb vddh pb 0.688

cset x vps 100f

* every 50 ns a burst of four pulses of 0.625 ns low and high with 100 ps edges (10 to 90 %), the first edge falling
vps vps 0 pwl(0 1.8 10n 1.8 10.125n 0 10.625n 0 10.75n 1.8 11.25n 1.8 11.375n 0 11.875n 0 12n 1.8
+ 12.5n 1.8 12.625n 0 13.125n 0 13.25n 1.8 13.75n 1.8 13.875n 0 14.375n 0 14.5n 1.8 50n 1.8) r=0

xdut x a1 a2 nb pb det vddh vssh rx_path

* every edge lies on a 125 ps grid that the largest step divides, because ngspice stalls
* a hair short of an edge that its doubling steps land on
.control
set num_threads=1
tran 25p 200n 0 25p
rusage trantime
meas tran det_peak max v(det) from=160n to=170n
meas tran det_end find v(det) at=200n
echo "det_peak_v = $&det_peak"
echo "det_end_v = $&det_end"
.endc
.end
