v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VSSH and the top plates ramp 9 V in 1 ns while the low-side nets stay at rest} -260 -260 0 0 0.4 0.4 {}
C {cap_array.sym} 0 0 0 0 {name=xcap}
C {lab_pin.sym} -90 -30 0 0 {name=l1 sig_type=std_logic lab=0}
C {lab_pin.sym} -90 -10 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -90 10 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -90 30 0 0 {name=l4 sig_type=std_logic lab=GND}
C {lab_pin.sym} 90 -30 0 1 {name=l5 sig_type=std_logic lab=XSET}
C {lab_pin.sym} 90 -10 0 1 {name=l6 sig_type=std_logic lab=XRST}
C {lab_pin.sym} 90 10 0 1 {name=l7 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 90 30 0 1 {name=l180 sig_type=std_logic lab=VSSH}
C {vsource.sym} 300 -100 0 0 {name=vset value=0 savecurrent=false}
C {lab_pin.sym} 300 -130 0 0 {name=l8 sig_type=std_logic lab=XSET}
C {lab_pin.sym} 300 -70 0 0 {name=l9 sig_type=std_logic lab=VSSH}
C {vsource.sym} 400 -100 0 0 {name=vrst value=0 savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=l10 sig_type=std_logic lab=XRST}
C {lab_pin.sym} 400 -70 0 0 {name=l11 sig_type=std_logic lab=VSSH}
C {vsource.sym} 500 -100 0 0 {name=vcm value=0 savecurrent=false}
C {lab_pin.sym} 500 -130 0 0 {name=l12 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 500 -70 0 0 {name=l13 sig_type=std_logic lab=VSSH}
C {vsource.sym} 300 100 0 0 {name=vssh value="pwl(0 0 1n 9)" savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l14 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 300 130 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} 400 100 0 0 {name=vcc value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 130 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} 600 -100 0 0 {name=vratio value="tcleval($ratios(ccm_m))" savecurrent=false}
C {lab_pin.sym} 600 -130 0 0 {name=l26 sig_type=std_logic lab=RATIO}
C {lab_pin.sym} 600 -70 0 0 {name=l27 sig_type=std_logic lab=0}
C {code_shown.sym} -260 120 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
tran 5p 1n
meas tran set_a avg i(vset) from=0.2n to=0.9n
meas tran rst_a avg i(vrst) from=0.2n to=0.9n
meas tran cm_a avg i(vcm) from=0.2n to=0.9n
let ratio = v(ratio)[0]
let cset = abs(set_a) / 9e9 * 1e15
let ccm = abs(cm_a) / 9e9 * 1e15
let balance_set = 100 * (cm_a / (ratio * set_a) - 1)
let balance_rst = 100 * (cm_a / (ratio * rst_a) - 1)
echo \\"cset_ff = $&cset\\"
echo \\"ccm_ff = $&ccm\\"
echo \\"ccm_balance_set_pct = $&balance_set\\"
echo \\"ccm_balance_rst_pct = $&balance_rst\\"
.endc
"}
