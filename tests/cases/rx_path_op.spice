* rx_path at rest: both paths, operating point at tt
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

* top plates with the capacitor bottom plates held at rest
cset xset vps 100f
crst xrst vpr 100f
vps vps 0 1.8
vpr vpr 0 1.8

xset xset aset1 aset2 nb pb set vddh vssh rx_path
xrst xrst arst1 arst2 nb pb reset vddh vssh rx_path

.control
set num_threads=1
op
echo "set_v = $&v(set)"
echo "reset_v = $&v(reset)"
echo "set1_v = $&v(xset.set1)"
echo "set2_v = $&v(xset.set2)"
echo "x_v = $&v(xset)"
echo "vdd_v = $&v(vddh)"
.endc
.end
