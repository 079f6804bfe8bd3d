v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDH rises from VSSH with no burst; OUT must stay low} -300 -300 0 0 0.4 0.4 {}
C {ccls_rx.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -90 -30 0 0 {name=l1 sig_type=std_logic lab=0}
C {lab_pin.sym} -90 -10 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -90 10 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -90 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 90 -30 0 1 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 90 -10 0 1 {name=l6 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 90 10 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {vsource.sym} 300 -100 0 0 {name=vcc value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 300 -130 0 0 {name=l8 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 -70 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} 400 -100 0 0 {name=vsw value=\{vsw\} savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=l10 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 400 -70 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 500 -100 0 0 {name=vfloat value="pwl(0 0 \{rise\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 500 -130 0 0 {name=l12 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 -70 0 0 {name=l13 sig_type=std_logic lab=VSSH}
C {code_shown.sym} -300 120 0 0 {name=control only_toplevel=false value="
.param vsw=0 rise=100n
.control
set num_threads=1
let cases = vector(4)

alterparam rise=100n
alterparam vsw=0
reset
tran 100p 400n
let outrel = 100 * (v(out) - v(vssh)) / (v(vddh)[length(v(vddh)) - 1] - v(vssh)[0])
let cases[0] = vecmax(outrel)

alterparam vsw=9
reset
tran 100p 400n
let outrel = 100 * (v(out) - v(vssh)) / (v(vddh)[length(v(vddh)) - 1] - v(vssh)[0])
let cases[1] = vecmax(outrel)

alterparam rise=10u
alterparam vsw=0
reset
tran 1n 12u
let outrel = 100 * (v(out) - v(vssh)) / (v(vddh)[length(v(vddh)) - 1] - v(vssh)[0])
let cases[2] = vecmax(outrel)

alterparam vsw=9
reset
tran 1n 12u
let outrel = 100 * (v(out) - v(vssh)) / (v(vddh)[length(v(vddh)) - 1] - v(vssh)[0])
let cases[3] = vecmax(outrel)

let fast0 = cases[0]
let fast9 = cases[1]
let slow0 = cases[2]
let slow9 = cases[3]
let worst = vecmax(cases)
echo \\"out_fast_vsw0_pct = $&fast0\\"
echo \\"out_fast_vsw9_pct = $&fast9\\"
echo \\"out_slow_vsw0_pct = $&slow0\\"
echo \\"out_slow_vsw9_pct = $&slow9\\"
echo \\"powerup_out_max_pct = $&worst\\"
.endc
"}
