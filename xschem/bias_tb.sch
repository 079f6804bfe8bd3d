v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and power-on reset with 20 unit sinks on NB and 20 unit sources on PB} -300 -420 0 0 0.4 0.4 {}
C {bias.sym} 0 -200 0 0 {name=xbias}
C {lab_pin.sym} -90 -210 0 0 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} -90 -190 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 90 -210 0 1 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 90 -190 0 1 {name=l4 sig_type=std_logic lab=PB}
C {por.sym} 0 0 0 0 {name=xpor}
C {lab_pin.sym} -90 -20 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} -90 0 0 0 {name=l6 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -90 20 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 90 -20 0 1 {name=l8 sig_type=std_logic lab=POR}
C {vsource.sym} 300 -200 0 0 {name=vdd value="pwl(0 0 \{rise\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 300 -230 0 0 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 300 -170 0 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 400 -200 0 0 {name=viq value=0 savecurrent=false}
C {lab_pin.sym} 400 -230 0 0 {name=l11 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 400 -170 0 0 {name=l12 sig_type=std_logic lab=VDDQ}
C {vsource.sym} 400 -60 0 0 {name=vporiq value=0 savecurrent=false}
C {lab_pin.sym} 400 -90 0 0 {name=l13 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 400 -30 0 0 {name=l14 sig_type=std_logic lab=VDDP}
C {vcvs.sym} 500 -200 0 0 {name=emid value=0.5}
C {lab_pin.sym} 500 -230 0 0 {name=l15 sig_type=std_logic lab=MIDE}
C {lab_pin.sym} 500 -170 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 460 -220 0 0 {name=l17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 460 -180 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 620 -200 0 0 {name=vkick value="pwl(0 0 12.5u 0 12.5001u \{-kick*vdd/2\} 13.5u \{-kick*vdd/2\} 13.5001u 0)" savecurrent=false}
C {lab_pin.sym} 620 -230 0 0 {name=l19 sig_type=std_logic lab=MID}
C {lab_pin.sym} 620 -170 0 0 {name=l20 sig_type=std_logic lab=MIDE}
T {measured units} 300 -60 0 0 0.4 0.4 {}
C {vsource.sym} 300 40 0 0 {name=vunitn value=0 savecurrent=false}
C {lab_pin.sym} 300 10 0 0 {name=l21 sig_type=std_logic lab=MID}
C {lab_pin.sym} 300 70 0 0 {name=l22 sig_type=std_logic lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 380 140 0 0 {name=MLN L="tcleval($currents(unit_nfet.l))" W="tcleval($currents(unit_nfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 110 400 80 {lab=LN}
C {lab_pin.sym} 400 80 3 0 {name=l23 sig_type=std_logic lab=LN}
N 360 140 340 140 {lab=NB}
C {lab_pin.sym} 340 140 0 0 {name=l24 sig_type=std_logic lab=NB}
N 400 170 400 200 {lab=0}
C {lab_pin.sym} 400 200 1 0 {name=l25 sig_type=std_logic lab=0}
N 400 140 420 140 {lab=0}
C {lab_pin.sym} 420 140 2 0 {name=l26 sig_type=std_logic lab=0}
C {vsource.sym} 500 40 0 0 {name=vunitp value=0 savecurrent=false}
C {lab_pin.sym} 500 10 0 0 {name=l27 sig_type=std_logic lab=LP}
C {lab_pin.sym} 500 70 0 0 {name=l28 sig_type=std_logic lab=MID}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -60 0 0 {name=MLP L="tcleval($currents(unit_pfet.l))" W="tcleval($currents(unit_pfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 600 -90 600 -120 {lab=VDDH}
C {lab_pin.sym} 600 -120 3 0 {name=l29 sig_type=std_logic lab=VDDH}
N 560 -60 540 -60 {lab=PB}
C {lab_pin.sym} 540 -60 0 0 {name=l30 sig_type=std_logic lab=PB}
N 600 -30 600 0 {lab=LP}
C {lab_pin.sym} 600 0 1 0 {name=l31 sig_type=std_logic lab=LP}
N 600 -60 620 -60 {lab=VDDH}
C {lab_pin.sym} 620 -60 2 0 {name=l32 sig_type=std_logic lab=VDDH}
T {other units} 700 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=MLNS L="tcleval($currents(unit_nfet.l))" W="tcleval($currents(unit_nfet.w))" nf=1 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 110 800 80 {lab=MID}
C {lab_pin.sym} 800 80 3 0 {name=l33 sig_type=std_logic lab=MID}
N 760 140 740 140 {lab=NB}
C {lab_pin.sym} 740 140 0 0 {name=l34 sig_type=std_logic lab=NB}
N 800 170 800 200 {lab=0}
C {lab_pin.sym} 800 200 1 0 {name=l35 sig_type=std_logic lab=0}
N 800 140 820 140 {lab=0}
C {lab_pin.sym} 820 140 2 0 {name=l36 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -60 0 0 {name=MLPS L="tcleval($currents(unit_pfet.l))" W="tcleval($currents(unit_pfet.w))" nf=1 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 800 -90 800 -120 {lab=VDDH}
C {lab_pin.sym} 800 -120 3 0 {name=l37 sig_type=std_logic lab=VDDH}
N 760 -60 740 -60 {lab=PB}
C {lab_pin.sym} 740 -60 0 0 {name=l38 sig_type=std_logic lab=PB}
N 800 -30 800 0 {lab=MID}
C {lab_pin.sym} 800 0 1 0 {name=l39 sig_type=std_logic lab=MID}
N 800 -60 820 -60 {lab=VDDH}
C {lab_pin.sym} 820 -60 2 0 {name=l40 sig_type=std_logic lab=VDDH}
C {code_shown.sym} -300 120 0 0 {name=control only_toplevel=false value="
.param rise=100n kick=1
.control
set num_threads=1

* fast rise, rest at 12 us, then the load drains kicked to VSSH for 1 us
tran 1n 15u
meas tran supply find v(vddh) at=12u
meas tran unit_n find i(vunitn) at=12u
meas tran unit_p find i(vunitp) at=12u
meas tran iq find i(viq) at=12u
meas tran por_iq find i(vporiq) at=12u
meas tran startup_f find v(xbias.f) at=12u
meas tran startup_e find v(xbias.e) at=12u
meas tran por_rest find v(por) at=12u
meas tran nb_rest find v(nb) at=12u
meas tran pb_rest find v(pb) at=12u
let vdd_v = supply
let unit_n_ua = unit_n * 1e6
let unit_p_ua = unit_p * 1e6
let bias_iq_ua = iq * 1e6
let por_iq_ua = por_iq * 1e6
let startup_f_pct = 100 * startup_f / supply
let startup_e_pct = 100 * startup_e / supply
let por_rest_v = por_rest
echo \\"vdd_v = $&vdd_v\\"
echo \\"unit_n_ua = $&unit_n_ua\\"
echo \\"unit_p_ua = $&unit_p_ua\\"
echo \\"bias_iq_ua = $&bias_iq_ua\\"
echo \\"por_iq_ua = $&por_iq_ua\\"
echo \\"startup_f_pct = $&startup_f_pct\\"
echo \\"startup_e_pct = $&startup_e_pct\\"
echo \\"por_rest_v = $&por_rest_v\\"

let nb_swing = abs(v(nb) - nb_rest)
let pb_swing = abs(v(pb) - pb_rest)
meas tran nb_kick max nb_swing from=12u to=15u
meas tran pb_kick max pb_swing from=12u to=15u
let nb_kick_mv = nb_kick * 1000
let pb_kick_mv = pb_kick * 1000
echo \\"nb_kick_mv = $&nb_kick_mv\\"
echo \\"pb_kick_mv = $&pb_kick_mv\\"

let settled_n = 0.9 * unit_n
let settled_p = 0.9 * unit_p
let half = v(vddh) / 2
meas tran settle_n when i(vunitn)=settled_n cross=last to=12u
meas tran settle_p when i(vunitp)=settled_p cross=last to=12u
* the chain is awake once POR has followed VDDH to 90 %, because at the cold
* corners nothing in it conducts below about 0.85 V and POR rests near VDDH/2
let asserting = v(por) - 0.9 * v(vddh) - 1m
meas tran awake when asserting=0 rise=1
meas tran por_assert find v(vddh) when asserting=0 rise=1
meas tran por_fall when v(por)=half fall=1 td=$&awake
let settle = settle_n
if settle_p > settle_n
  let settle = settle_p
end
let bias_settle_fast_ns = settle * 1e9
let por_fall_fast_ns = por_fall * 1e9
let por_margin_fast_ns = (por_fall - settle) * 1e9
let por_assert_fast_v = por_assert
echo \\"bias_settle_fast_ns = $&bias_settle_fast_ns\\"
echo \\"por_fall_fast_ns = $&por_fall_fast_ns\\"
echo \\"por_margin_fast_ns = $&por_margin_fast_ns\\"
echo \\"por_assert_fast_v = $&por_assert_fast_v\\"

* slow rise, no kick
alterparam rise=10u
alterparam kick=0
reset
tran 5n 25u
meas tran unit_n find i(vunitn) at=24u
meas tran unit_p find i(vunitp) at=24u
let settled_n = 0.9 * unit_n
let settled_p = 0.9 * unit_p
let half = v(vddh) / 2
meas tran settle_n when i(vunitn)=settled_n cross=last
meas tran settle_p when i(vunitp)=settled_p cross=last
* the chain is awake once POR has followed VDDH to 90 %, because at the cold
* corners nothing in it conducts below about 0.85 V and POR rests near VDDH/2
let asserting = v(por) - 0.9 * v(vddh) - 1m
meas tran awake when asserting=0 rise=1
meas tran por_assert find v(vddh) when asserting=0 rise=1
meas tran por_fall when v(por)=half fall=1 td=$&awake
let settle = settle_n
if settle_p > settle_n
  let settle = settle_p
end
let bias_settle_slow_ns = settle * 1e9
let por_fall_slow_ns = por_fall * 1e9
let por_margin_slow_ns = (por_fall - settle) * 1e9
let por_assert_slow_v = por_assert
echo \\"bias_settle_slow_ns = $&bias_settle_slow_ns\\"
echo \\"por_fall_slow_ns = $&por_fall_slow_ns\\"
echo \\"por_margin_slow_ns = $&por_margin_slow_ns\\"
echo \\"por_assert_slow_v = $&por_assert_slow_v\\"
.endc
"}
