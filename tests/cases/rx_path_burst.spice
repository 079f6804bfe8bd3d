* rx_path: one set burst at tt
.lib {models} tt
.include {netlist}
.temp 27

vdd vddh vssh 1.8
vss vssh 0 0

* test bias: one unit of each polarity at 5 uA
ibn vddh nb 5u
xbn nb nb vssh vssh sky130_fd_pr__nfet_01v8 w=1 l=1
ibp pb vssh 5u
xbp pb pb vddh vddh sky130_fd_pr__pfet_01v8_lvt w=3 l=1

cset xset vps 100f
crst xrst vpr 100f

* four pulses of 0.625 ns low and high with 100 ps edges (10 to 90 %), the first edge falling
vps vps 0 pulse(1.8 0 2n 0.125n 0.125n 0.5n 1.25n 4)
vpr vpr 0 1.8

xset xset aset1 aset2 nb pb set vddh vssh rx_path
xrst xrst arst1 arst2 nb pb reset vddh vssh rx_path

.control
set num_threads=1
tran 5p 10n
meas tran set_max max v(set) from=2n to=8n
meas tran reset_max max v(reset) from=0 to=10n
meas tran set_end find v(set) at=9.9n
meas tran edge when v(vps)=0.9 fall=1
meas tran asserted when v(set)=0.9 rise=1
echo "set_max_v = $&set_max"
echo "reset_max_v = $&reset_max"
echo "set_end_v = $&set_end"
let delay = (asserted - edge) * 1e9
let supply = v(vddh)[0]
echo "set_delay_ns = $&delay"
echo "vdd_v = $&supply"
.endc
.end
