v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a 50 ps step of the ramp current of 20 V/ns from rest, sunk from and then pushed into the top plates} -300 -420 0 0 0.4 0.4 {}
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
C {isource.sym} 600 -200 0 0 {name=iset value="pwl(0 0 100p 0 150p \{sign*c_unit*slew_vns*1e9\})"}
C {lab_pin.sym} 600 -230 0 0 {name=l42 sig_type=std_logic lab=XSET}
C {lab_pin.sym} 600 -170 0 0 {name=l43 sig_type=std_logic lab=0}
C {isource.sym} 700 -200 0 0 {name=irst value="pwl(0 0 100p 0 150p \{sign*c_unit*slew_vns*1e9\})"}
C {lab_pin.sym} 700 -230 0 0 {name=l44 sig_type=std_logic lab=XRST}
C {lab_pin.sym} 700 -170 0 0 {name=l45 sig_type=std_logic lab=0}
C {isource.sym} 800 -200 0 0 {name=icm value="pwl(0 0 100p 0 150p \{sign*ccm_m*c_unit*slew_vns*1e9\})"}
C {lab_pin.sym} 800 -230 0 0 {name=l46 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 800 -170 0 0 {name=l47 sig_type=std_logic lab=0}
C {capa.sym} 600 200 0 0 {name=cset m=1 value=\{c_unit\}}
C {lab_pin.sym} 600 170 0 0 {name=l48 sig_type=std_logic lab=XSET}
C {lab_pin.sym} 600 230 0 0 {name=l49 sig_type=std_logic lab=0}
C {capa.sym} 700 200 0 0 {name=crst m=1 value=\{c_unit\}}
C {lab_pin.sym} 700 170 0 0 {name=l50 sig_type=std_logic lab=XRST}
C {lab_pin.sym} 700 230 0 0 {name=l51 sig_type=std_logic lab=0}
C {capa.sym} 800 200 0 0 {name=ccm m=1 value=\{ccm_m*c_unit\}}
C {lab_pin.sym} 800 170 0 0 {name=l52 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 800 230 0 0 {name=l53 sig_type=std_logic lab=0}
C {code_shown.sym} -300 360 0 0 {name=parameters only_toplevel=false value="tcleval(
.param ccm_m = $ratios(ccm_m)
.param c_unit = 100f
.param slew_vns = 20
.param sign = 1
)"}
C {code_shown.sym} -300 480 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
save @m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id] v(vddh) v(set) v(xset.set1) v(xset.set2)

* step sunk from X
tran 2p 2.1n
let excess = @m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id][0]
let above = excess * (excess gt 0)
meas tran charge integ above from=100p to=2.1n
meas tran peak max excess from=100p to=2.1n
meas tran set1_peak max v(xset.set1) from=100p to=2.1n
meas tran det_sink max v(set) from=100p to=2.1n
let lag_charge_fc = 1e15 * charge
let lag_peak_m1_ua = 1e6 * peak
let lag_set1_peak_pct = 100 * set1_peak / v(vddh)[0]
set det_sink = $&det_sink
echo \\"lag_charge_fc = $&lag_charge_fc\\"
echo \\"lag_peak_m1_ua = $&lag_peak_m1_ua\\"
echo \\"lag_set1_peak_pct = $&lag_set1_peak_pct\\"

* step pushed into X
alterparam sign = -1
reset
save @m.xset.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id] v(vddh) v(set) v(xset.set1) v(xset.set2)
tran 2p 2.1n
let excess = @m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xset.xm5.msky130_fd_pr__nfet_01v8_lvt[id][0]
let above = excess * (excess gt 0)
meas tran charge integ above from=100p to=2.1n
meas tran peak max excess from=100p to=2.1n
meas tran set2_min min v(xset.set2) from=100p to=2.1n
meas tran det_push max v(set) from=100p to=2.1n
let lag_charge_m5_fc = 1e15 * charge
let lag_peak_m5_ua = 1e6 * peak
let lag_set2_min_pct = 100 * set2_min / v(vddh)[0]
let det = 50 * ($det_sink + det_push + abs($det_sink - det_push)) / v(vddh)[0]
echo \\"lag_charge_m5_fc = $&lag_charge_m5_fc\\"
echo \\"lag_peak_m5_ua = $&lag_peak_m5_ua\\"
echo \\"lag_set2_min_pct = $&lag_set2_min_pct\\"
echo \\"lag_det_peak_pct = $&det\\"
.endc"}
