v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SET}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=RESET}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=POR}
C {opin.sym} -400 -240 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSSH}
T {set masked by POR} -80 -460 0 0 0.4 0.4 {}
T {NOR latch, reset side also taken by POR} 520 -460 0 0 0.4 0.4 {}
T {output buffer} 1320 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MSIP L="tcleval($latch(MSIP.l))" W="tcleval($latch(MSIP.w))" nf="tcleval($latch(MSIP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -270 20 -240 {lab=SETB}
C {lab_pin.sym} 20 -240 1 0 {name=l1 sig_type=std_logic lab=SETB}
N 20 -330 20 -360 {lab=VDDH}
C {lab_pin.sym} 20 -360 3 0 {name=l2 sig_type=std_logic lab=VDDH}
N -20 -300 -40 -300 {lab=SET}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=SET}
N 20 -300 40 -300 {lab=VDDH}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MSIN L="tcleval($latch(MSIN.l))" W="tcleval($latch(MSIN.w))" nf="tcleval($latch(MSIN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -160 {lab=SETB}
C {lab_pin.sym} 20 -160 3 0 {name=l5 sig_type=std_logic lab=SETB}
N 20 -70 20 -40 {lab=VSSH}
C {lab_pin.sym} 20 -40 1 0 {name=l6 sig_type=std_logic lab=VSSH}
N -20 -100 -40 -100 {lab=SET}
C {lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=SET}
N 20 -100 40 -100 {lab=VSSH}
C {lab_pin.sym} 40 -100 2 0 {name=l8 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MSMP1 L="tcleval($latch(MSMP1.l))" W="tcleval($latch(MSMP1.w))" nf="tcleval($latch(MSMP1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -270 320 -240 {lab=SM1}
C {lab_pin.sym} 320 -240 1 0 {name=l9 sig_type=std_logic lab=SM1}
N 320 -330 320 -360 {lab=VDDH}
C {lab_pin.sym} 320 -360 3 0 {name=l10 sig_type=std_logic lab=VDDH}
N 280 -300 260 -300 {lab=SETB}
C {lab_pin.sym} 260 -300 0 0 {name=l11 sig_type=std_logic lab=SETB}
N 320 -300 340 -300 {lab=VDDH}
C {lab_pin.sym} 340 -300 2 0 {name=l12 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MSMP2 L="tcleval($latch(MSMP2.l))" W="tcleval($latch(MSMP2.w))" nf="tcleval($latch(MSMP2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -70 320 -40 {lab=SETM}
C {lab_pin.sym} 320 -40 1 0 {name=l13 sig_type=std_logic lab=SETM}
N 320 -130 320 -160 {lab=SM1}
C {lab_pin.sym} 320 -160 3 0 {name=l14 sig_type=std_logic lab=SM1}
N 280 -100 260 -100 {lab=POR}
C {lab_pin.sym} 260 -100 0 0 {name=l15 sig_type=std_logic lab=POR}
N 320 -100 340 -100 {lab=VDDH}
C {lab_pin.sym} 340 -100 2 0 {name=l16 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MSMN1 L="tcleval($latch(MSMN1.l))" W="tcleval($latch(MSMN1.w))" nf="tcleval($latch(MSMN1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 70 320 40 {lab=SETM}
C {lab_pin.sym} 320 40 3 0 {name=l17 sig_type=std_logic lab=SETM}
N 320 130 320 160 {lab=VSSH}
C {lab_pin.sym} 320 160 1 0 {name=l18 sig_type=std_logic lab=VSSH}
N 280 100 260 100 {lab=SETB}
C {lab_pin.sym} 260 100 0 0 {name=l19 sig_type=std_logic lab=SETB}
N 320 100 340 100 {lab=VSSH}
C {lab_pin.sym} 340 100 2 0 {name=l20 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSMN2 L="tcleval($latch(MSMN2.l))" W="tcleval($latch(MSMN2.w))" nf="tcleval($latch(MSMN2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 270 320 240 {lab=SETM}
C {lab_pin.sym} 320 240 3 0 {name=l21 sig_type=std_logic lab=SETM}
N 320 330 320 360 {lab=VSSH}
C {lab_pin.sym} 320 360 1 0 {name=l22 sig_type=std_logic lab=VSSH}
N 280 300 260 300 {lab=POR}
C {lab_pin.sym} 260 300 0 0 {name=l23 sig_type=std_logic lab=POR}
N 320 300 340 300 {lab=VSSH}
C {lab_pin.sym} 340 300 2 0 {name=l24 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MQP1 L="tcleval($latch(MQP1.l))" W="tcleval($latch(MQP1.w))" nf="tcleval($latch(MQP1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -270 620 -240 {lab=Q1}
C {lab_pin.sym} 620 -240 1 0 {name=l25 sig_type=std_logic lab=Q1}
N 620 -330 620 -360 {lab=VDDH}
C {lab_pin.sym} 620 -360 3 0 {name=l26 sig_type=std_logic lab=VDDH}
N 580 -300 560 -300 {lab=RESET}
C {lab_pin.sym} 560 -300 0 0 {name=l27 sig_type=std_logic lab=RESET}
N 620 -300 640 -300 {lab=VDDH}
C {lab_pin.sym} 640 -300 2 0 {name=l28 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MQP2 L="tcleval($latch(MQP2.l))" W="tcleval($latch(MQP2.w))" nf="tcleval($latch(MQP2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -70 620 -40 {lab=Q2}
C {lab_pin.sym} 620 -40 1 0 {name=l29 sig_type=std_logic lab=Q2}
N 620 -130 620 -160 {lab=Q1}
C {lab_pin.sym} 620 -160 3 0 {name=l30 sig_type=std_logic lab=Q1}
N 580 -100 560 -100 {lab=POR}
C {lab_pin.sym} 560 -100 0 0 {name=l31 sig_type=std_logic lab=POR}
N 620 -100 640 -100 {lab=VDDH}
C {lab_pin.sym} 640 -100 2 0 {name=l32 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MQP3 L="tcleval($latch(MQP3.l))" W="tcleval($latch(MQP3.w))" nf="tcleval($latch(MQP3.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 130 620 160 {lab=Q}
C {lab_pin.sym} 620 160 1 0 {name=l33 sig_type=std_logic lab=Q}
N 620 70 620 40 {lab=Q2}
C {lab_pin.sym} 620 40 3 0 {name=l34 sig_type=std_logic lab=Q2}
N 580 100 560 100 {lab=QB}
C {lab_pin.sym} 560 100 0 0 {name=l35 sig_type=std_logic lab=QB}
N 620 100 640 100 {lab=VDDH}
C {lab_pin.sym} 640 100 2 0 {name=l36 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MQN1 L="tcleval($latch(MQN1.l))" W="tcleval($latch(MQN1.w))" nf="tcleval($latch(MQN1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -130 820 -160 {lab=Q}
C {lab_pin.sym} 820 -160 3 0 {name=l37 sig_type=std_logic lab=Q}
N 820 -70 820 -40 {lab=VSSH}
C {lab_pin.sym} 820 -40 1 0 {name=l38 sig_type=std_logic lab=VSSH}
N 780 -100 760 -100 {lab=RESET}
C {lab_pin.sym} 760 -100 0 0 {name=l39 sig_type=std_logic lab=RESET}
N 820 -100 840 -100 {lab=VSSH}
C {lab_pin.sym} 840 -100 2 0 {name=l40 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MQN2 L="tcleval($latch(MQN2.l))" W="tcleval($latch(MQN2.w))" nf="tcleval($latch(MQN2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 70 820 40 {lab=Q}
C {lab_pin.sym} 820 40 3 0 {name=l41 sig_type=std_logic lab=Q}
N 820 130 820 160 {lab=VSSH}
C {lab_pin.sym} 820 160 1 0 {name=l42 sig_type=std_logic lab=VSSH}
N 780 100 760 100 {lab=POR}
C {lab_pin.sym} 760 100 0 0 {name=l43 sig_type=std_logic lab=POR}
N 820 100 840 100 {lab=VSSH}
C {lab_pin.sym} 840 100 2 0 {name=l44 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MQN3 L="tcleval($latch(MQN3.l))" W="tcleval($latch(MQN3.w))" nf="tcleval($latch(MQN3.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 270 820 240 {lab=Q}
C {lab_pin.sym} 820 240 3 0 {name=l45 sig_type=std_logic lab=Q}
N 820 330 820 360 {lab=VSSH}
C {lab_pin.sym} 820 360 1 0 {name=l46 sig_type=std_logic lab=VSSH}
N 780 300 760 300 {lab=QB}
C {lab_pin.sym} 760 300 0 0 {name=l47 sig_type=std_logic lab=QB}
N 820 300 840 300 {lab=VSSH}
C {lab_pin.sym} 840 300 2 0 {name=l48 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MBP1 L="tcleval($latch(MBP1.l))" W="tcleval($latch(MBP1.w))" nf="tcleval($latch(MBP1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -270 1120 -240 {lab=B1}
C {lab_pin.sym} 1120 -240 1 0 {name=l49 sig_type=std_logic lab=B1}
N 1120 -330 1120 -360 {lab=VDDH}
C {lab_pin.sym} 1120 -360 3 0 {name=l50 sig_type=std_logic lab=VDDH}
N 1080 -300 1060 -300 {lab=SETM}
C {lab_pin.sym} 1060 -300 0 0 {name=l51 sig_type=std_logic lab=SETM}
N 1120 -300 1140 -300 {lab=VDDH}
C {lab_pin.sym} 1140 -300 2 0 {name=l52 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MBP2 L="tcleval($latch(MBP2.l))" W="tcleval($latch(MBP2.w))" nf="tcleval($latch(MBP2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -70 1120 -40 {lab=QB}
C {lab_pin.sym} 1120 -40 1 0 {name=l53 sig_type=std_logic lab=QB}
N 1120 -130 1120 -160 {lab=B1}
C {lab_pin.sym} 1120 -160 3 0 {name=l54 sig_type=std_logic lab=B1}
N 1080 -100 1060 -100 {lab=Q}
C {lab_pin.sym} 1060 -100 0 0 {name=l55 sig_type=std_logic lab=Q}
N 1120 -100 1140 -100 {lab=VDDH}
C {lab_pin.sym} 1140 -100 2 0 {name=l56 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MBN1 L="tcleval($latch(MBN1.l))" W="tcleval($latch(MBN1.w))" nf="tcleval($latch(MBN1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 70 1120 40 {lab=QB}
C {lab_pin.sym} 1120 40 3 0 {name=l57 sig_type=std_logic lab=QB}
N 1120 130 1120 160 {lab=VSSH}
C {lab_pin.sym} 1120 160 1 0 {name=l58 sig_type=std_logic lab=VSSH}
N 1080 100 1060 100 {lab=SETM}
C {lab_pin.sym} 1060 100 0 0 {name=l59 sig_type=std_logic lab=SETM}
N 1120 100 1140 100 {lab=VSSH}
C {lab_pin.sym} 1140 100 2 0 {name=l60 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MBN2 L="tcleval($latch(MBN2.l))" W="tcleval($latch(MBN2.w))" nf="tcleval($latch(MBN2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 270 1120 240 {lab=QB}
C {lab_pin.sym} 1120 240 3 0 {name=l61 sig_type=std_logic lab=QB}
N 1120 330 1120 360 {lab=VSSH}
C {lab_pin.sym} 1120 360 1 0 {name=l62 sig_type=std_logic lab=VSSH}
N 1080 300 1060 300 {lab=Q}
C {lab_pin.sym} 1060 300 0 0 {name=l63 sig_type=std_logic lab=Q}
N 1120 300 1140 300 {lab=VSSH}
C {lab_pin.sym} 1140 300 2 0 {name=l64 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MO1P L="tcleval($latch(MO1P.l))" W="tcleval($latch(MO1P.w))" nf="tcleval($latch(MO1P.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -70 1420 -40 {lab=OUTB}
C {lab_pin.sym} 1420 -40 1 0 {name=l65 sig_type=std_logic lab=OUTB}
N 1420 -130 1420 -160 {lab=VDDH}
C {lab_pin.sym} 1420 -160 3 0 {name=l66 sig_type=std_logic lab=VDDH}
N 1380 -100 1360 -100 {lab=Q}
C {lab_pin.sym} 1360 -100 0 0 {name=l67 sig_type=std_logic lab=Q}
N 1420 -100 1440 -100 {lab=VDDH}
C {lab_pin.sym} 1440 -100 2 0 {name=l68 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MO1N L="tcleval($latch(MO1N.l))" W="tcleval($latch(MO1N.w))" nf="tcleval($latch(MO1N.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 70 1420 40 {lab=OUTB}
C {lab_pin.sym} 1420 40 3 0 {name=l69 sig_type=std_logic lab=OUTB}
N 1420 130 1420 160 {lab=VSSH}
C {lab_pin.sym} 1420 160 1 0 {name=l70 sig_type=std_logic lab=VSSH}
N 1380 100 1360 100 {lab=Q}
C {lab_pin.sym} 1360 100 0 0 {name=l71 sig_type=std_logic lab=Q}
N 1420 100 1440 100 {lab=VSSH}
C {lab_pin.sym} 1440 100 2 0 {name=l72 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MO2P L="tcleval($latch(MO2P.l))" W="tcleval($latch(MO2P.w))" nf="tcleval($latch(MO2P.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -70 1720 -40 {lab=OUT}
C {lab_pin.sym} 1720 -40 1 0 {name=l73 sig_type=std_logic lab=OUT}
N 1720 -130 1720 -160 {lab=VDDH}
C {lab_pin.sym} 1720 -160 3 0 {name=l74 sig_type=std_logic lab=VDDH}
N 1680 -100 1660 -100 {lab=OUTB}
C {lab_pin.sym} 1660 -100 0 0 {name=l75 sig_type=std_logic lab=OUTB}
N 1720 -100 1740 -100 {lab=VDDH}
C {lab_pin.sym} 1740 -100 2 0 {name=l76 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MO2N L="tcleval($latch(MO2N.l))" W="tcleval($latch(MO2N.w))" nf="tcleval($latch(MO2N.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 70 1720 40 {lab=OUT}
C {lab_pin.sym} 1720 40 3 0 {name=l77 sig_type=std_logic lab=OUT}
N 1720 130 1720 160 {lab=VSSH}
C {lab_pin.sym} 1720 160 1 0 {name=l78 sig_type=std_logic lab=VSSH}
N 1680 100 1660 100 {lab=OUTB}
C {lab_pin.sym} 1660 100 0 0 {name=l79 sig_type=std_logic lab=OUTB}
N 1720 100 1740 100 {lab=VSSH}
C {lab_pin.sym} 1740 100 2 0 {name=l80 sig_type=std_logic lab=VSSH}
