v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSSH}
C {opin.sym} -400 -260 0 0 {name=p3 lab=NB}
C {opin.sym} -400 -240 0 0 {name=p4 lab=PB}
T {constant-gm core} -80 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPB L="tcleval($currents(unit_pfet.l))" W="tcleval($currents(unit_pfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -330 20 -360 {lab=VDDH}
C {lab_pin.sym} 20 -360 3 0 {name=l1 sig_type=std_logic lab=VDDH}
N -20 -300 -40 -300 {lab=PB}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=PB}
N 20 -270 20 -240 {lab=PB}
C {lab_pin.sym} 20 -240 1 0 {name=l3 sig_type=std_logic lab=PB}
N 20 -300 40 -300 {lab=VDDH}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MPM L="tcleval($currents(unit_pfet.l))" W="tcleval($currents(unit_pfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -330 220 -360 {lab=VDDH}
C {lab_pin.sym} 220 -360 3 0 {name=l5 sig_type=std_logic lab=VDDH}
N 180 -300 160 -300 {lab=PB}
C {lab_pin.sym} 160 -300 0 0 {name=l6 sig_type=std_logic lab=PB}
N 220 -270 220 -240 {lab=NB}
C {lab_pin.sym} 220 -240 1 0 {name=l7 sig_type=std_logic lab=NB}
N 220 -300 240 -300 {lab=VDDH}
C {lab_pin.sym} 240 -300 2 0 {name=l8 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNK L="tcleval($currents(unit_nfet.l))" W="tcleval([expr 8 * $currents(unit_nfet.w)])" nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -160 {lab=PB}
C {lab_pin.sym} 20 -160 3 0 {name=l9 sig_type=std_logic lab=PB}
N -20 -100 -40 -100 {lab=NB}
C {lab_pin.sym} -40 -100 0 0 {name=l10 sig_type=std_logic lab=NB}
N 20 -70 20 -40 {lab=RS}
C {lab_pin.sym} 20 -40 1 0 {name=l11 sig_type=std_logic lab=RS}
N 20 -100 40 -100 {lab=VSSH}
C {lab_pin.sym} 40 -100 2 0 {name=l12 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNB L="tcleval($currents(unit_nfet.l))" W="tcleval($currents(unit_nfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -130 220 -160 {lab=NB}
C {lab_pin.sym} 220 -160 3 0 {name=l13 sig_type=std_logic lab=NB}
N 180 -100 160 -100 {lab=NB}
C {lab_pin.sym} 160 -100 0 0 {name=l14 sig_type=std_logic lab=NB}
N 220 -70 220 -40 {lab=VSSH}
C {lab_pin.sym} 220 -40 1 0 {name=l15 sig_type=std_logic lab=VSSH}
N 220 -100 240 -100 {lab=VSSH}
C {lab_pin.sym} 240 -100 2 0 {name=l16 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 100 0 0 {name=RB L="tcleval($bias(RB.l))" model=res_high_po_0p35 spiceprefix=X mult=1}
N 20 70 20 40 {lab=RS}
C {lab_pin.sym} 20 40 3 0 {name=l17 sig_type=std_logic lab=RS}
N 20 130 20 160 {lab=VSSH}
C {lab_pin.sym} 20 160 1 0 {name=l18 sig_type=std_logic lab=VSSH}
N 0 100 -20 100 {lab=VSSH}
C {lab_pin.sym} -20 100 0 0 {name=l19 sig_type=std_logic lab=VSSH}
T {decoupling} 420 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MCP L="tcleval($bias(MCP.l))" W="tcleval($bias(MCP.w))" nf="tcleval($bias(MCP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 520 -330 520 -360 {lab=VDDH}
C {lab_pin.sym} 520 -360 3 0 {name=l20 sig_type=std_logic lab=VDDH}
N 480 -300 460 -300 {lab=PB}
C {lab_pin.sym} 460 -300 0 0 {name=l21 sig_type=std_logic lab=PB}
N 520 -270 520 -240 {lab=VDDH}
C {lab_pin.sym} 520 -240 1 0 {name=l22 sig_type=std_logic lab=VDDH}
N 520 -300 540 -300 {lab=VDDH}
C {lab_pin.sym} 540 -300 2 0 {name=l23 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MCN L="tcleval($bias(MCN.l))" W="tcleval($bias(MCN.w))" nf="tcleval($bias(MCN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -130 520 -160 {lab=VSSH}
C {lab_pin.sym} 520 -160 3 0 {name=l24 sig_type=std_logic lab=VSSH}
N 480 -100 460 -100 {lab=NB}
C {lab_pin.sym} 460 -100 0 0 {name=l25 sig_type=std_logic lab=NB}
N 520 -70 520 -40 {lab=VSSH}
C {lab_pin.sym} 520 -40 1 0 {name=l26 sig_type=std_logic lab=VSSH}
N 520 -100 540 -100 {lab=VSSH}
C {lab_pin.sym} 540 -100 2 0 {name=l27 sig_type=std_logic lab=VSSH}
T {start-up} 720 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MSW L="tcleval($bias(MSW.l))" W="tcleval($bias(MSW.w))" nf="tcleval($bias(MSW.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -330 820 -360 {lab=VDDH}
C {lab_pin.sym} 820 -360 3 0 {name=l28 sig_type=std_logic lab=VDDH}
N 780 -300 760 -300 {lab=E}
C {lab_pin.sym} 760 -300 0 0 {name=l29 sig_type=std_logic lab=E}
N 820 -270 820 -240 {lab=F}
C {lab_pin.sym} 820 -240 1 0 {name=l30 sig_type=std_logic lab=F}
N 820 -300 840 -300 {lab=VDDH}
C {lab_pin.sym} 840 -300 2 0 {name=l31 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MSN L="tcleval($currents(unit_nfet.l))" W="tcleval($currents(unit_nfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -130 820 -160 {lab=F}
C {lab_pin.sym} 820 -160 3 0 {name=l32 sig_type=std_logic lab=F}
N 780 -100 760 -100 {lab=NB}
C {lab_pin.sym} 760 -100 0 0 {name=l33 sig_type=std_logic lab=NB}
N 820 -70 820 -40 {lab=VSSH}
C {lab_pin.sym} 820 -40 1 0 {name=l34 sig_type=std_logic lab=VSSH}
N 820 -100 840 -100 {lab=VSSH}
C {lab_pin.sym} 840 -100 2 0 {name=l35 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MSIP L="tcleval($bias(MSIP.l))" W="tcleval($bias(MSIP.w))" nf="tcleval($bias(MSIP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -330 1020 -360 {lab=VDDH}
C {lab_pin.sym} 1020 -360 3 0 {name=l36 sig_type=std_logic lab=VDDH}
N 980 -300 960 -300 {lab=F}
C {lab_pin.sym} 960 -300 0 0 {name=l37 sig_type=std_logic lab=F}
N 1020 -270 1020 -240 {lab=E}
C {lab_pin.sym} 1020 -240 1 0 {name=l38 sig_type=std_logic lab=E}
N 1020 -300 1040 -300 {lab=VDDH}
C {lab_pin.sym} 1040 -300 2 0 {name=l39 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MSIN L="tcleval($bias(MSIN.l))" W="tcleval($bias(MSIN.w))" nf="tcleval($bias(MSIN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -130 1020 -160 {lab=E}
C {lab_pin.sym} 1020 -160 3 0 {name=l40 sig_type=std_logic lab=E}
N 980 -100 960 -100 {lab=F}
C {lab_pin.sym} 960 -100 0 0 {name=l41 sig_type=std_logic lab=F}
N 1020 -70 1020 -40 {lab=VSSH}
C {lab_pin.sym} 1020 -40 1 0 {name=l42 sig_type=std_logic lab=VSSH}
N 1020 -100 1040 -100 {lab=VSSH}
C {lab_pin.sym} 1040 -100 2 0 {name=l43 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MSJ L="tcleval($bias(MSJ.l))" W="tcleval($bias(MSJ.w))" nf="tcleval($bias(MSJ.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -130 1220 -160 {lab=PB}
C {lab_pin.sym} 1220 -160 3 0 {name=l44 sig_type=std_logic lab=PB}
N 1180 -100 1160 -100 {lab=F}
C {lab_pin.sym} 1160 -100 0 0 {name=l45 sig_type=std_logic lab=F}
N 1220 -70 1220 -40 {lab=VSSH}
C {lab_pin.sym} 1220 -40 1 0 {name=l46 sig_type=std_logic lab=VSSH}
N 1220 -100 1240 -100 {lab=VSSH}
C {lab_pin.sym} 1240 -100 2 0 {name=l47 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MCF L="tcleval($bias(MCF.l))" W="tcleval($bias(MCF.w))" nf="tcleval($bias(MCF.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 70 820 40 {lab=VDDH}
C {lab_pin.sym} 820 40 3 0 {name=l48 sig_type=std_logic lab=VDDH}
N 780 100 760 100 {lab=F}
C {lab_pin.sym} 760 100 0 0 {name=l49 sig_type=std_logic lab=F}
N 820 130 820 160 {lab=VDDH}
C {lab_pin.sym} 820 160 1 0 {name=l50 sig_type=std_logic lab=VDDH}
N 820 100 840 100 {lab=VDDH}
C {lab_pin.sym} 840 100 2 0 {name=l51 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MCE L="tcleval($bias(MCE.l))" W="tcleval($bias(MCE.w))" nf="tcleval($bias(MCE.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 70 1020 40 {lab=VSSH}
C {lab_pin.sym} 1020 40 3 0 {name=l52 sig_type=std_logic lab=VSSH}
N 980 100 960 100 {lab=E}
C {lab_pin.sym} 960 100 0 0 {name=l53 sig_type=std_logic lab=E}
N 1020 130 1020 160 {lab=VSSH}
C {lab_pin.sym} 1020 160 1 0 {name=l54 sig_type=std_logic lab=VSSH}
N 1020 100 1040 100 {lab=VSSH}
C {lab_pin.sym} 1040 100 2 0 {name=l55 sig_type=std_logic lab=VSSH}
