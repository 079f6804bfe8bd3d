v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp currents held as DC: C S sunk from or pushed into each top plate and m C S at XCM, with a stand-in bias of one unit of each polarity} -300 -420 0 0 0.4 0.4 {}
C {rx_path.sym} 0 -200 0 0 {name=xset}
C {lab_pin.sym} -90 -240 0 0 {name=l1 sig_type=std_logic lab=XSET}
C {lab_pin.sym} -90 -220 0 0 {name=l2 sig_type=std_logic lab=ASET1}
C {lab_pin.sym} -90 -200 0 0 {name=l3 sig_type=std_logic lab=ASET2}
C {lab_pin.sym} -90 -180 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} -90 -160 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 90 -240 0 1 {name=l6 sig_type=std_logic lab=SET}
C {lab_pin.sym} 90 -220 0 1 {name=l7 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 90 -200 0 1 {name=l8 sig_type=std_logic lab=0}
C {rx_path.sym} 0 0 0 0 {name=xrst}
C {lab_pin.sym} -90 -40 0 0 {name=l9 sig_type=std_logic lab=XRST}
C {lab_pin.sym} -90 -20 0 0 {name=l10 sig_type=std_logic lab=ARST1}
C {lab_pin.sym} -90 0 0 0 {name=l11 sig_type=std_logic lab=ARST2}
C {lab_pin.sym} -90 20 0 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} -90 40 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 90 -40 0 1 {name=l14 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 90 -20 0 1 {name=l15 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 90 0 0 1 {name=l16 sig_type=std_logic lab=0}
C {comp_input.sym} 0 200 0 0 {name=xcomp}
C {lab_pin.sym} -90 160 0 0 {name=l17 sig_type=std_logic lab=XCM}
C {lab_pin.sym} -90 180 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} -90 200 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} -90 220 0 0 {name=l20 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -90 240 0 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} 90 160 0 1 {name=l22 sig_type=std_logic lab=ASET1}
C {lab_pin.sym} 90 180 0 1 {name=l23 sig_type=std_logic lab=ARST1}
C {lab_pin.sym} 90 200 0 1 {name=l24 sig_type=std_logic lab=ASET2}
C {lab_pin.sym} 90 220 0 1 {name=l25 sig_type=std_logic lab=ARST2}
C {vsource.sym} 300 -200 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 300 -230 0 0 {name=l26 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 300 -170 0 0 {name=l27 sig_type=std_logic lab=0}
C {vsource.sym} 400 -200 0 0 {name=vcomp value=0 savecurrent=false}
C {lab_pin.sym} 400 -230 0 0 {name=l28 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 400 -170 0 0 {name=l29 sig_type=std_logic lab=VDDC}
C {isource.sym} 300 0 0 0 {name=ibn value="tcleval($currents(unit_ua)u)"}
C {lab_pin.sym} 300 -30 0 0 {name=l30 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 300 30 0 0 {name=l31 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MBN L="tcleval($currents(unit_nfet.l))" W="tcleval($currents(unit_nfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l32 sig_type=std_logic lab=NB}
C {lab_pin.sym} 360 60 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 90 0 0 {name=l34 sig_type=std_logic lab=0}
C {lab_pin.sym} 400 60 0 1 {name=l35 sig_type=std_logic lab=0}
C {isource.sym} 500 0 0 0 {name=ibp value="tcleval($currents(unit_ua)u)"}
C {lab_pin.sym} 500 -30 0 0 {name=l36 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 30 0 0 {name=l37 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 60 0 0 {name=MBP L="tcleval($currents(unit_pfet.l))" W="tcleval($currents(unit_pfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 560 60 0 0 {name=l39 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 30 0 0 {name=l40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 600 60 0 1 {name=l41 sig_type=std_logic lab=VDDH}
C {isource.sym} 600 -200 0 0 {name=iset value=\{sign*c_unit*slew_vns*1e9\}}
C {lab_pin.sym} 600 -230 0 0 {name=l42 sig_type=std_logic lab=XSET}
C {lab_pin.sym} 600 -170 0 0 {name=l43 sig_type=std_logic lab=0}
C {isource.sym} 700 -200 0 0 {name=irst value=\{sign*c_unit*slew_vns*1e9\}}
C {lab_pin.sym} 700 -230 0 0 {name=l44 sig_type=std_logic lab=XRST}
C {lab_pin.sym} 700 -170 0 0 {name=l45 sig_type=std_logic lab=0}
C {isource.sym} 800 -200 0 0 {name=icm value=\{sign*ccm_m*c_unit*slew_vns*1e9\}}
C {lab_pin.sym} 800 -230 0 0 {name=l46 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 800 -170 0 0 {name=l47 sig_type=std_logic lab=0}
C {code_shown.sym} -300 360 0 0 {name=parameters only_toplevel=false value="tcleval(
.param ccm_m = $ratios(ccm_m)
.param c_unit = 100f
.param slew_vns = 0
.param sign = 1
)"}
C {code_shown.sym} -300 480 0 0 {name=control only_toplevel=false value=".control
set num_threads=1

* rest
op
set m1_rest = $&@m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
set m5_rest = $&@m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
let m1_rest_ua = 1e6 * @m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let m5_rest_ua = 1e6 * @m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
let copy_p_rest_ua = 1e6 * @m.xcomp.xmps.msky130_fd_pr__pfet_01v8[id]
let copy_n_rest_ua = 1e6 * @m.xcomp.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let comp_iq_ua = 1e6 * i(vcomp)
let iq_ua = -1e6 * i(vdd)
echo \\"m1_rest_ua = $&m1_rest_ua\\"
echo \\"m5_rest_ua = $&m5_rest_ua\\"
echo \\"copy_p_rest_ua = $&copy_p_rest_ua\\"
echo \\"copy_n_rest_ua = $&copy_n_rest_ua\\"
echo \\"comp_iq_ua = $&comp_iq_ua\\"
echo \\"iq_ua = $&iq_ua\\"

* 20 V/ns sunk from X
alterparam slew_vns = 20
alterparam sign = 1
reset
op
let residual_m1 = 1e6 * (@m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id] - $m1_rest)
let residual_m5 = 1e6 * (@m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id] - $m5_rest)
let margin_set = abs(@m.xcomp.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let margin_rst = abs(@m.xcomp.xmpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xmpr.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 500 * (margin_set + margin_rst - abs(margin_set - margin_rst))
let xcm = v(xcm)
echo \\"residual_m1_20_ua = $&residual_m1\\"
echo \\"residual_m5_20_ua = $&residual_m5\\"
echo \\"copy_margin_p_20_mv = $&margin\\"
echo \\"xcm_20_v = $&xcm\\"

* 20 V/ns pushed into X
alterparam slew_vns = 20
alterparam sign = -1
reset
op
let residual_m1 = 1e6 * (@m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id] - $m1_rest)
let residual_m5 = 1e6 * (@m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id] - $m5_rest)
let margin_set = abs(@m.xcomp.xmns.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcomp.xmns.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_rst = abs(@m.xcomp.xmnr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcomp.xmnr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin = 500 * (margin_set + margin_rst - abs(margin_set - margin_rst))
let xcm = v(xcm)
echo \\"residual_m1_push_20_ua = $&residual_m1\\"
echo \\"residual_m5_push_20_ua = $&residual_m5\\"
echo \\"copy_margin_n_20_mv = $&margin\\"
echo \\"xcm_push_20_v = $&xcm\\"

* 50 V/ns sunk from X
alterparam slew_vns = 50
alterparam sign = 1
reset
op
let residual_m1 = 1e6 * (@m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id] - $m1_rest)
let residual_m5 = 1e6 * (@m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id] - $m5_rest)
let margin_set = abs(@m.xcomp.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let margin_rst = abs(@m.xcomp.xmpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xmpr.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 500 * (margin_set + margin_rst - abs(margin_set - margin_rst))
let xcm = v(xcm)
echo \\"residual_m1_50_ua = $&residual_m1\\"
echo \\"residual_m5_50_ua = $&residual_m5\\"
echo \\"copy_margin_p_50_mv = $&margin\\"
echo \\"xcm_50_v = $&xcm\\"

* 50 V/ns pushed into X
alterparam slew_vns = 50
alterparam sign = -1
reset
op
let residual_m1 = 1e6 * (@m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id] - $m1_rest)
let residual_m5 = 1e6 * (@m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id] - $m5_rest)
let margin_set = abs(@m.xcomp.xmns.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcomp.xmns.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_rst = abs(@m.xcomp.xmnr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcomp.xmnr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin = 500 * (margin_set + margin_rst - abs(margin_set - margin_rst))
let xcm = v(xcm)
echo \\"residual_m1_push_50_ua = $&residual_m1\\"
echo \\"residual_m5_push_50_ua = $&residual_m5\\"
echo \\"copy_margin_n_50_mv = $&margin\\"
echo \\"xcm_push_50_v = $&xcm\\"
.endc"}
