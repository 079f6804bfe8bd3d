v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=NB}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VDDH}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VSSH}
C {opin.sym} -400 -240 0 0 {name=p4 lab=POR}
T {reference, cut off once POR falls} -80 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MRP L="tcleval($currents(unit_pfet.l))" W="tcleval($currents(unit_pfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -330 20 -360 {lab=VDDH}
C {lab_pin.sym} 20 -360 3 0 {name=l1 sig_type=std_logic lab=VDDH}
N -20 -300 -40 -300 {lab=PL}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=PL}
N 20 -270 20 -240 {lab=PL}
C {lab_pin.sym} 20 -240 1 0 {name=l3 sig_type=std_logic lab=PL}
N 20 -300 40 -300 {lab=VDDH}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MRE L="tcleval($por(MRE.l))" W="tcleval($por(MRE.w))" nf="tcleval($por(MRE.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -160 {lab=PL}
C {lab_pin.sym} 20 -160 3 0 {name=l5 sig_type=std_logic lab=PL}
N -20 -100 -40 -100 {lab=A}
C {lab_pin.sym} -40 -100 0 0 {name=l6 sig_type=std_logic lab=A}
N 20 -70 20 -40 {lab=D}
C {lab_pin.sym} 20 -40 1 0 {name=l7 sig_type=std_logic lab=D}
N 20 -100 40 -100 {lab=VSSH}
C {lab_pin.sym} 40 -100 2 0 {name=l8 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MRN L="tcleval($currents(unit_nfet.l))" W="tcleval($currents(unit_nfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 70 20 40 {lab=D}
C {lab_pin.sym} 20 40 3 0 {name=l9 sig_type=std_logic lab=D}
N -20 100 -40 100 {lab=NB}
C {lab_pin.sym} -40 100 0 0 {name=l10 sig_type=std_logic lab=NB}
N 20 130 20 160 {lab=VSSH}
C {lab_pin.sym} 20 160 1 0 {name=l11 sig_type=std_logic lab=VSSH}
N 20 100 40 100 {lab=VSSH}
C {lab_pin.sym} 40 100 2 0 {name=l12 sig_type=std_logic lab=VSSH}
T {timing node} 220 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MTP L="tcleval($por(MTP.l))" W="tcleval($por(MTP.w))" nf="tcleval($por(MTP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -330 320 -360 {lab=VDDH}
C {lab_pin.sym} 320 -360 3 0 {name=l13 sig_type=std_logic lab=VDDH}
N 280 -300 260 -300 {lab=PL}
C {lab_pin.sym} 260 -300 0 0 {name=l14 sig_type=std_logic lab=PL}
N 320 -270 320 -240 {lab=T}
C {lab_pin.sym} 320 -240 1 0 {name=l15 sig_type=std_logic lab=T}
N 320 -300 340 -300 {lab=VDDH}
C {lab_pin.sym} 340 -300 2 0 {name=l16 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MKP L="tcleval($por(MKP.l))" W="tcleval($por(MKP.w))" nf="tcleval($por(MKP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 520 -330 520 -360 {lab=VDDH}
C {lab_pin.sym} 520 -360 3 0 {name=l17 sig_type=std_logic lab=VDDH}
N 480 -300 460 -300 {lab=A}
C {lab_pin.sym} 460 -300 0 0 {name=l18 sig_type=std_logic lab=A}
N 520 -270 520 -240 {lab=T}
C {lab_pin.sym} 520 -240 1 0 {name=l19 sig_type=std_logic lab=T}
N 520 -300 540 -300 {lab=VDDH}
C {lab_pin.sym} 540 -300 2 0 {name=l20 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MCT L="tcleval($por(MCT.l))" W="tcleval($por(MCT.w))" nf="tcleval($por(MCT.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -130 320 -160 {lab=VSSH}
C {lab_pin.sym} 320 -160 3 0 {name=l21 sig_type=std_logic lab=VSSH}
N 280 -100 260 -100 {lab=T}
C {lab_pin.sym} 260 -100 0 0 {name=l22 sig_type=std_logic lab=T}
N 320 -70 320 -40 {lab=VSSH}
C {lab_pin.sym} 320 -40 1 0 {name=l23 sig_type=std_logic lab=VSSH}
N 320 -100 340 -100 {lab=VSSH}
C {lab_pin.sym} 340 -100 2 0 {name=l24 sig_type=std_logic lab=VSSH}
T {output inverters} 720 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MI1P L="tcleval($por(MI1P.l))" W="tcleval($por(MI1P.w))" nf="tcleval($por(MI1P.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -330 820 -360 {lab=VDDH}
C {lab_pin.sym} 820 -360 3 0 {name=l25 sig_type=std_logic lab=VDDH}
N 780 -300 760 -300 {lab=T}
C {lab_pin.sym} 760 -300 0 0 {name=l26 sig_type=std_logic lab=T}
N 820 -270 820 -240 {lab=A}
C {lab_pin.sym} 820 -240 1 0 {name=l27 sig_type=std_logic lab=A}
N 820 -300 840 -300 {lab=VDDH}
C {lab_pin.sym} 840 -300 2 0 {name=l28 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MI1N L="tcleval($por(MI1N.l))" W="tcleval($por(MI1N.w))" nf="tcleval($por(MI1N.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -130 820 -160 {lab=A}
C {lab_pin.sym} 820 -160 3 0 {name=l29 sig_type=std_logic lab=A}
N 780 -100 760 -100 {lab=T}
C {lab_pin.sym} 760 -100 0 0 {name=l30 sig_type=std_logic lab=T}
N 820 -70 820 -40 {lab=VSSH}
C {lab_pin.sym} 820 -40 1 0 {name=l31 sig_type=std_logic lab=VSSH}
N 820 -100 840 -100 {lab=VSSH}
C {lab_pin.sym} 840 -100 2 0 {name=l32 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MI2P L="tcleval($por(MI2P.l))" W="tcleval($por(MI2P.w))" nf="tcleval($por(MI2P.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -330 1020 -360 {lab=VDDH}
C {lab_pin.sym} 1020 -360 3 0 {name=l33 sig_type=std_logic lab=VDDH}
N 980 -300 960 -300 {lab=A}
C {lab_pin.sym} 960 -300 0 0 {name=l34 sig_type=std_logic lab=A}
N 1020 -270 1020 -240 {lab=B}
C {lab_pin.sym} 1020 -240 1 0 {name=l35 sig_type=std_logic lab=B}
N 1020 -300 1040 -300 {lab=VDDH}
C {lab_pin.sym} 1040 -300 2 0 {name=l36 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MI2N L="tcleval($por(MI2N.l))" W="tcleval($por(MI2N.w))" nf="tcleval($por(MI2N.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1020 -130 1020 -160 {lab=B}
C {lab_pin.sym} 1020 -160 3 0 {name=l37 sig_type=std_logic lab=B}
N 980 -100 960 -100 {lab=A}
C {lab_pin.sym} 960 -100 0 0 {name=l38 sig_type=std_logic lab=A}
N 1020 -70 1020 -40 {lab=VSSH}
C {lab_pin.sym} 1020 -40 1 0 {name=l39 sig_type=std_logic lab=VSSH}
N 1020 -100 1040 -100 {lab=VSSH}
C {lab_pin.sym} 1040 -100 2 0 {name=l40 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MI3P L="tcleval($por(MI3P.l))" W="tcleval($por(MI3P.w))" nf="tcleval($por(MI3P.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -330 1220 -360 {lab=VDDH}
C {lab_pin.sym} 1220 -360 3 0 {name=l41 sig_type=std_logic lab=VDDH}
N 1180 -300 1160 -300 {lab=B}
C {lab_pin.sym} 1160 -300 0 0 {name=l42 sig_type=std_logic lab=B}
N 1220 -270 1220 -240 {lab=POR}
C {lab_pin.sym} 1220 -240 1 0 {name=l43 sig_type=std_logic lab=POR}
N 1220 -300 1240 -300 {lab=VDDH}
C {lab_pin.sym} 1240 -300 2 0 {name=l44 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MI3N L="tcleval($por(MI3N.l))" W="tcleval($por(MI3N.w))" nf="tcleval($por(MI3N.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -130 1220 -160 {lab=POR}
C {lab_pin.sym} 1220 -160 3 0 {name=l45 sig_type=std_logic lab=POR}
N 1180 -100 1160 -100 {lab=B}
C {lab_pin.sym} 1160 -100 0 0 {name=l46 sig_type=std_logic lab=B}
N 1220 -70 1220 -40 {lab=VSSH}
C {lab_pin.sym} 1220 -40 1 0 {name=l47 sig_type=std_logic lab=VSSH}
N 1220 -100 1240 -100 {lab=VSSH}
C {lab_pin.sym} 1240 -100 2 0 {name=l48 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MCA L="tcleval($por(MCA.l))" W="tcleval($por(MCA.w))" nf="tcleval($por(MCA.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 70 820 40 {lab=VDDH}
C {lab_pin.sym} 820 40 3 0 {name=l49 sig_type=std_logic lab=VDDH}
N 780 100 760 100 {lab=A}
C {lab_pin.sym} 760 100 0 0 {name=l50 sig_type=std_logic lab=A}
N 820 130 820 160 {lab=VDDH}
C {lab_pin.sym} 820 160 1 0 {name=l51 sig_type=std_logic lab=VDDH}
N 820 100 840 100 {lab=VDDH}
C {lab_pin.sym} 840 100 2 0 {name=l52 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MCB L="tcleval($por(MCB.l))" W="tcleval($por(MCB.w))" nf="tcleval($por(MCB.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 70 1020 40 {lab=VSSH}
C {lab_pin.sym} 1020 40 3 0 {name=l53 sig_type=std_logic lab=VSSH}
N 980 100 960 100 {lab=B}
C {lab_pin.sym} 960 100 0 0 {name=l54 sig_type=std_logic lab=B}
N 1020 130 1020 160 {lab=VSSH}
C {lab_pin.sym} 1020 160 1 0 {name=l55 sig_type=std_logic lab=VSSH}
N 1020 100 1040 100 {lab=VSSH}
C {lab_pin.sym} 1040 100 2 0 {name=l56 sig_type=std_logic lab=VSSH}
