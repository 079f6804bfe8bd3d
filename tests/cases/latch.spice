* latch: power-on reset, set, reset and masked set at tt
.lib {models} tt
.include {netlist}
vdd vddh 0 1.8
vset set 0 pwl(0 0 20n 0 20.1n 1.8 20.6n 1.8 20.7n 0  60n 0 60.1n 1.8 60.6n 1.8 60.7n 0)
vrst reset 0 pwl(0 0 40n 0 40.1n 1.8 40.6n 1.8 40.7n 0)
vpor por 0 pwl(0 1.8 10n 1.8 10.1n 0 55n 0 55.1n 1.8)
x1 set reset por vddh 0 out latch
.control
set num_threads=1
tran 10p 80n
meas tran q_por find v(out) at=9n
meas tran q_set find v(out) at=30n
meas tran q_rst find v(out) at=50n
meas tran q_masked find v(out) at=70n
echo "out_por_v = $&q_por"
echo "out_set_v = $&q_set"
echo "out_reset_v = $&q_rst"
echo "out_masked_v = $&q_masked"
.endc
.end
