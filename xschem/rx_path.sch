v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=X}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=A1}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=A2}
C {opin.sym} -400 -240 0 0 {name=p4 lab=DET}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDDH}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSSH}
T {replica and decoupling} -80 -460 0 0 0.4 0.4 {}
T {input stage and mirrors} 420 -460 0 0 0.4 0.4 {}
T {hold sources} 720 -460 0 0 0.4 0.4 {}
T {detectors and or gate} 1020 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MRA L="tcleval($rx_path(MRA.l))" W="tcleval($rx_path(MRA.w))" nf="tcleval($rx_path(MRA.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -270 20 -240 {lab=VBN}
C {lab_pin.sym} 20 -240 1 0 {name=l1 sig_type=std_logic lab=VBN}
N 20 -330 20 -360 {lab=VDDH}
C {lab_pin.sym} 20 -360 3 0 {name=l2 sig_type=std_logic lab=VDDH}
N -20 -300 -40 -300 {lab=PB}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=PB}
N 20 -300 40 -300 {lab=VDDH}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MRN L="tcleval($rx_path(MRN.l))" W="tcleval($rx_path(MRN.w))" nf="tcleval($rx_path(MRN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -130 20 -160 {lab=VBN}
C {lab_pin.sym} 20 -160 3 0 {name=l5 sig_type=std_logic lab=VBN}
N 20 -70 20 -40 {lab=XR}
C {lab_pin.sym} 20 -40 1 0 {name=l6 sig_type=std_logic lab=XR}
N -20 -100 -40 -100 {lab=VBN}
C {lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=VBN}
N 20 -100 40 -100 {lab=VSSH}
C {lab_pin.sym} 40 -100 2 0 {name=l8 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MRP L="tcleval($rx_path(MRP.l))" W="tcleval($rx_path(MRP.w))" nf="tcleval($rx_path(MRP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 130 20 160 {lab=VBP}
C {lab_pin.sym} 20 160 1 0 {name=l9 sig_type=std_logic lab=VBP}
N 20 70 20 40 {lab=XR}
C {lab_pin.sym} 20 40 3 0 {name=l10 sig_type=std_logic lab=XR}
N -20 100 -40 100 {lab=VBP}
C {lab_pin.sym} -40 100 0 0 {name=l11 sig_type=std_logic lab=VBP}
N 20 100 40 100 {lab=VDDH}
C {lab_pin.sym} 40 100 2 0 {name=l12 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MRX L="tcleval($rx_path(MRX.l))" W="tcleval($rx_path(MRX.w))" nf="tcleval($rx_path(MRX.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 70 220 40 {lab=XR}
C {lab_pin.sym} 220 40 3 0 {name=l13 sig_type=std_logic lab=XR}
N 220 130 220 160 {lab=VSSH}
C {lab_pin.sym} 220 160 1 0 {name=l14 sig_type=std_logic lab=VSSH}
N 180 100 160 100 {lab=XR}
C {lab_pin.sym} 160 100 0 0 {name=l15 sig_type=std_logic lab=XR}
N 220 100 240 100 {lab=VSSH}
C {lab_pin.sym} 240 100 2 0 {name=l16 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRB L="tcleval($rx_path(MRB.l))" W="tcleval($rx_path(MRB.w))" nf="tcleval($rx_path(MRB.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 270 20 240 {lab=VBP}
C {lab_pin.sym} 20 240 3 0 {name=l17 sig_type=std_logic lab=VBP}
N 20 330 20 360 {lab=VSSH}
C {lab_pin.sym} 20 360 1 0 {name=l18 sig_type=std_logic lab=VSSH}
N -20 300 -40 300 {lab=NB}
C {lab_pin.sym} -40 300 0 0 {name=l19 sig_type=std_logic lab=NB}
N 20 300 40 300 {lab=VSSH}
C {lab_pin.sym} 40 300 2 0 {name=l20 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MCN L="tcleval($rx_path(MCN.l))" W="tcleval($rx_path(MCN.w))" nf="tcleval($rx_path(MCN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -130 220 -160 {lab=VSSH}
C {lab_pin.sym} 220 -160 3 0 {name=l21 sig_type=std_logic lab=VSSH}
N 220 -70 220 -40 {lab=VSSH}
C {lab_pin.sym} 220 -40 1 0 {name=l22 sig_type=std_logic lab=VSSH}
N 180 -100 160 -100 {lab=VBN}
C {lab_pin.sym} 160 -100 0 0 {name=l23 sig_type=std_logic lab=VBN}
N 220 -100 240 -100 {lab=VSSH}
C {lab_pin.sym} 240 -100 2 0 {name=l24 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MCP L="tcleval($rx_path(MCP.l))" W="tcleval($rx_path(MCP.w))" nf="tcleval($rx_path(MCP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 330 220 360 {lab=VDDH}
C {lab_pin.sym} 220 360 1 0 {name=l25 sig_type=std_logic lab=VDDH}
N 220 270 220 240 {lab=VDDH}
C {lab_pin.sym} 220 240 3 0 {name=l26 sig_type=std_logic lab=VDDH}
N 180 300 160 300 {lab=VBP}
C {lab_pin.sym} 160 300 0 0 {name=l27 sig_type=std_logic lab=VBP}
N 220 300 240 300 {lab=VDDH}
C {lab_pin.sym} 240 300 2 0 {name=l28 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M1 L="tcleval($rx_path(M1.l))" W="tcleval($rx_path(M1.w))" nf="tcleval($rx_path(M1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 520 -270 520 -240 {lab=A1}
C {lab_pin.sym} 520 -240 1 0 {name=l29 sig_type=std_logic lab=A1}
N 520 -330 520 -360 {lab=VDDH}
C {lab_pin.sym} 520 -360 3 0 {name=l30 sig_type=std_logic lab=VDDH}
N 480 -300 460 -300 {lab=A1}
C {lab_pin.sym} 460 -300 0 0 {name=l31 sig_type=std_logic lab=A1}
N 520 -300 540 -300 {lab=VDDH}
C {lab_pin.sym} 540 -300 2 0 {name=l32 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MNI L="tcleval($rx_path(MNI.l))" W="tcleval($rx_path(MNI.w))" nf="tcleval($rx_path(MNI.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 520 -130 520 -160 {lab=A1}
C {lab_pin.sym} 520 -160 3 0 {name=l33 sig_type=std_logic lab=A1}
N 520 -70 520 -40 {lab=X}
C {lab_pin.sym} 520 -40 1 0 {name=l34 sig_type=std_logic lab=X}
N 480 -100 460 -100 {lab=VBN}
C {lab_pin.sym} 460 -100 0 0 {name=l35 sig_type=std_logic lab=VBN}
N 520 -100 540 -100 {lab=VSSH}
C {lab_pin.sym} 540 -100 2 0 {name=l36 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MPI L="tcleval($rx_path(MPI.l))" W="tcleval($rx_path(MPI.w))" nf="tcleval($rx_path(MPI.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 520 130 520 160 {lab=A2}
C {lab_pin.sym} 520 160 1 0 {name=l37 sig_type=std_logic lab=A2}
N 520 70 520 40 {lab=X}
C {lab_pin.sym} 520 40 3 0 {name=l38 sig_type=std_logic lab=X}
N 480 100 460 100 {lab=VBP}
C {lab_pin.sym} 460 100 0 0 {name=l39 sig_type=std_logic lab=VBP}
N 520 100 540 100 {lab=VDDH}
C {lab_pin.sym} 540 100 2 0 {name=l40 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M5 L="tcleval($rx_path(M5.l))" W="tcleval($rx_path(M5.w))" nf="tcleval($rx_path(M5.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 520 270 520 240 {lab=A2}
C {lab_pin.sym} 520 240 3 0 {name=l41 sig_type=std_logic lab=A2}
N 520 330 520 360 {lab=VSSH}
C {lab_pin.sym} 520 360 1 0 {name=l42 sig_type=std_logic lab=VSSH}
N 480 300 460 300 {lab=A2}
C {lab_pin.sym} 460 300 0 0 {name=l43 sig_type=std_logic lab=A2}
N 520 300 540 300 {lab=VSSH}
C {lab_pin.sym} 540 300 2 0 {name=l44 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M2 L="tcleval($rx_path(M2.l))" W="tcleval($rx_path(M2.w))" nf="tcleval($rx_path(M2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -270 820 -240 {lab=SET1}
C {lab_pin.sym} 820 -240 1 0 {name=l45 sig_type=std_logic lab=SET1}
N 820 -330 820 -360 {lab=VDDH}
C {lab_pin.sym} 820 -360 3 0 {name=l46 sig_type=std_logic lab=VDDH}
N 780 -300 760 -300 {lab=A1}
C {lab_pin.sym} 760 -300 0 0 {name=l47 sig_type=std_logic lab=A1}
N 820 -300 840 -300 {lab=VDDH}
C {lab_pin.sym} 840 -300 2 0 {name=l48 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MDN L="tcleval($rx_path(MDN.l))" W="tcleval($rx_path(MDN.w))" nf="tcleval($rx_path(MDN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -130 820 -160 {lab=SET1}
C {lab_pin.sym} 820 -160 3 0 {name=l49 sig_type=std_logic lab=SET1}
N 820 -70 820 -40 {lab=VSSH}
C {lab_pin.sym} 820 -40 1 0 {name=l50 sig_type=std_logic lab=VSSH}
N 780 -100 760 -100 {lab=NB}
C {lab_pin.sym} 760 -100 0 0 {name=l51 sig_type=std_logic lab=NB}
N 820 -100 840 -100 {lab=VSSH}
C {lab_pin.sym} 840 -100 2 0 {name=l52 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MUP L="tcleval($rx_path(MUP.l))" W="tcleval($rx_path(MUP.w))" nf="tcleval($rx_path(MUP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 130 820 160 {lab=SET2}
C {lab_pin.sym} 820 160 1 0 {name=l53 sig_type=std_logic lab=SET2}
N 820 70 820 40 {lab=VDDH}
C {lab_pin.sym} 820 40 3 0 {name=l54 sig_type=std_logic lab=VDDH}
N 780 100 760 100 {lab=PB}
C {lab_pin.sym} 760 100 0 0 {name=l55 sig_type=std_logic lab=PB}
N 820 100 840 100 {lab=VDDH}
C {lab_pin.sym} 840 100 2 0 {name=l56 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M6 L="tcleval($rx_path(M6.l))" W="tcleval($rx_path(M6.w))" nf="tcleval($rx_path(M6.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 820 270 820 240 {lab=SET2}
C {lab_pin.sym} 820 240 3 0 {name=l57 sig_type=std_logic lab=SET2}
N 820 330 820 360 {lab=VSSH}
C {lab_pin.sym} 820 360 1 0 {name=l58 sig_type=std_logic lab=VSSH}
N 780 300 760 300 {lab=A2}
C {lab_pin.sym} 760 300 0 0 {name=l59 sig_type=std_logic lab=A2}
N 820 300 840 300 {lab=VSSH}
C {lab_pin.sym} 840 300 2 0 {name=l60 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MB1P L="tcleval($rx_path(MB1P.l))" W="tcleval($rx_path(MB1P.w))" nf="tcleval($rx_path(MB1P.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 -270 1120 -240 {lab=SET1B}
C {lab_pin.sym} 1120 -240 1 0 {name=l61 sig_type=std_logic lab=SET1B}
N 1120 -330 1120 -360 {lab=VDDH}
C {lab_pin.sym} 1120 -360 3 0 {name=l62 sig_type=std_logic lab=VDDH}
N 1080 -300 1060 -300 {lab=SET1}
C {lab_pin.sym} 1060 -300 0 0 {name=l63 sig_type=std_logic lab=SET1}
N 1120 -300 1140 -300 {lab=VDDH}
C {lab_pin.sym} 1140 -300 2 0 {name=l64 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MB1N L="tcleval($rx_path(MB1N.l))" W="tcleval($rx_path(MB1N.w))" nf="tcleval($rx_path(MB1N.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -130 1120 -160 {lab=SET1B}
C {lab_pin.sym} 1120 -160 3 0 {name=l65 sig_type=std_logic lab=SET1B}
N 1120 -70 1120 -40 {lab=VSSH}
C {lab_pin.sym} 1120 -40 1 0 {name=l66 sig_type=std_logic lab=VSSH}
N 1080 -100 1060 -100 {lab=SET1}
C {lab_pin.sym} 1060 -100 0 0 {name=l67 sig_type=std_logic lab=SET1}
N 1120 -100 1140 -100 {lab=VSSH}
C {lab_pin.sym} 1140 -100 2 0 {name=l68 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MB2P L="tcleval($rx_path(MB2P.l))" W="tcleval($rx_path(MB2P.w))" nf="tcleval($rx_path(MB2P.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -270 1320 -240 {lab=D1}
C {lab_pin.sym} 1320 -240 1 0 {name=l69 sig_type=std_logic lab=D1}
N 1320 -330 1320 -360 {lab=VDDH}
C {lab_pin.sym} 1320 -360 3 0 {name=l70 sig_type=std_logic lab=VDDH}
N 1280 -300 1260 -300 {lab=SET1B}
C {lab_pin.sym} 1260 -300 0 0 {name=l71 sig_type=std_logic lab=SET1B}
N 1320 -300 1340 -300 {lab=VDDH}
C {lab_pin.sym} 1340 -300 2 0 {name=l72 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MB2N L="tcleval($rx_path(MB2N.l))" W="tcleval($rx_path(MB2N.w))" nf="tcleval($rx_path(MB2N.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -130 1320 -160 {lab=D1}
C {lab_pin.sym} 1320 -160 3 0 {name=l73 sig_type=std_logic lab=D1}
N 1320 -70 1320 -40 {lab=VSSH}
C {lab_pin.sym} 1320 -40 1 0 {name=l74 sig_type=std_logic lab=VSSH}
N 1280 -100 1260 -100 {lab=SET1B}
C {lab_pin.sym} 1260 -100 0 0 {name=l75 sig_type=std_logic lab=SET1B}
N 1320 -100 1340 -100 {lab=VSSH}
C {lab_pin.sym} 1340 -100 2 0 {name=l76 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MIP L="tcleval($rx_path(MIP.l))" W="tcleval($rx_path(MIP.w))" nf="tcleval($rx_path(MIP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 130 1120 160 {lab=D2}
C {lab_pin.sym} 1120 160 1 0 {name=l77 sig_type=std_logic lab=D2}
N 1120 70 1120 40 {lab=VDDH}
C {lab_pin.sym} 1120 40 3 0 {name=l78 sig_type=std_logic lab=VDDH}
N 1080 100 1060 100 {lab=SET2}
C {lab_pin.sym} 1060 100 0 0 {name=l79 sig_type=std_logic lab=SET2}
N 1120 100 1140 100 {lab=VDDH}
C {lab_pin.sym} 1140 100 2 0 {name=l80 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MIN L="tcleval($rx_path(MIN.l))" W="tcleval($rx_path(MIN.w))" nf="tcleval($rx_path(MIN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 270 1120 240 {lab=D2}
C {lab_pin.sym} 1120 240 3 0 {name=l81 sig_type=std_logic lab=D2}
N 1120 330 1120 360 {lab=VSSH}
C {lab_pin.sym} 1120 360 1 0 {name=l82 sig_type=std_logic lab=VSSH}
N 1080 300 1060 300 {lab=SET2}
C {lab_pin.sym} 1060 300 0 0 {name=l83 sig_type=std_logic lab=SET2}
N 1120 300 1140 300 {lab=VSSH}
C {lab_pin.sym} 1140 300 2 0 {name=l84 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MOP1 L="tcleval($rx_path(MOP1.l))" W="tcleval($rx_path(MOP1.w))" nf="tcleval($rx_path(MOP1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 -270 1620 -240 {lab=O1}
C {lab_pin.sym} 1620 -240 1 0 {name=l85 sig_type=std_logic lab=O1}
N 1620 -330 1620 -360 {lab=VDDH}
C {lab_pin.sym} 1620 -360 3 0 {name=l86 sig_type=std_logic lab=VDDH}
N 1580 -300 1560 -300 {lab=D1}
C {lab_pin.sym} 1560 -300 0 0 {name=l87 sig_type=std_logic lab=D1}
N 1620 -300 1640 -300 {lab=VDDH}
C {lab_pin.sym} 1640 -300 2 0 {name=l88 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MOP2 L="tcleval($rx_path(MOP2.l))" W="tcleval($rx_path(MOP2.w))" nf="tcleval($rx_path(MOP2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 -70 1620 -40 {lab=DETB}
C {lab_pin.sym} 1620 -40 1 0 {name=l89 sig_type=std_logic lab=DETB}
N 1620 -130 1620 -160 {lab=O1}
C {lab_pin.sym} 1620 -160 3 0 {name=l90 sig_type=std_logic lab=O1}
N 1580 -100 1560 -100 {lab=D2}
C {lab_pin.sym} 1560 -100 0 0 {name=l91 sig_type=std_logic lab=D2}
N 1620 -100 1640 -100 {lab=VDDH}
C {lab_pin.sym} 1640 -100 2 0 {name=l92 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MON1 L="tcleval($rx_path(MON1.l))" W="tcleval($rx_path(MON1.w))" nf="tcleval($rx_path(MON1.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 70 1620 40 {lab=DETB}
C {lab_pin.sym} 1620 40 3 0 {name=l93 sig_type=std_logic lab=DETB}
N 1620 130 1620 160 {lab=VSSH}
C {lab_pin.sym} 1620 160 1 0 {name=l94 sig_type=std_logic lab=VSSH}
N 1580 100 1560 100 {lab=D1}
C {lab_pin.sym} 1560 100 0 0 {name=l95 sig_type=std_logic lab=D1}
N 1620 100 1640 100 {lab=VSSH}
C {lab_pin.sym} 1640 100 2 0 {name=l96 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MON2 L="tcleval($rx_path(MON2.l))" W="tcleval($rx_path(MON2.w))" nf="tcleval($rx_path(MON2.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 270 1620 240 {lab=DETB}
C {lab_pin.sym} 1620 240 3 0 {name=l97 sig_type=std_logic lab=DETB}
N 1620 330 1620 360 {lab=VSSH}
C {lab_pin.sym} 1620 360 1 0 {name=l98 sig_type=std_logic lab=VSSH}
N 1580 300 1560 300 {lab=D2}
C {lab_pin.sym} 1560 300 0 0 {name=l99 sig_type=std_logic lab=D2}
N 1620 300 1640 300 {lab=VSSH}
C {lab_pin.sym} 1640 300 2 0 {name=l100 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MOIP L="tcleval($rx_path(MOIP.l))" W="tcleval($rx_path(MOIP.w))" nf="tcleval($rx_path(MOIP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1920 -70 1920 -40 {lab=DET}
C {lab_pin.sym} 1920 -40 1 0 {name=l101 sig_type=std_logic lab=DET}
N 1920 -130 1920 -160 {lab=VDDH}
C {lab_pin.sym} 1920 -160 3 0 {name=l102 sig_type=std_logic lab=VDDH}
N 1880 -100 1860 -100 {lab=DETB}
C {lab_pin.sym} 1860 -100 0 0 {name=l103 sig_type=std_logic lab=DETB}
N 1920 -100 1940 -100 {lab=VDDH}
C {lab_pin.sym} 1940 -100 2 0 {name=l104 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MOIN L="tcleval($rx_path(MOIN.l))" W="tcleval($rx_path(MOIN.w))" nf="tcleval($rx_path(MOIN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 70 1920 40 {lab=DET}
C {lab_pin.sym} 1920 40 3 0 {name=l105 sig_type=std_logic lab=DET}
N 1920 130 1920 160 {lab=VSSH}
C {lab_pin.sym} 1920 160 1 0 {name=l106 sig_type=std_logic lab=VSSH}
N 1880 100 1860 100 {lab=DETB}
C {lab_pin.sym} 1860 100 0 0 {name=l107 sig_type=std_logic lab=DETB}
N 1920 100 1940 100 {lab=VSSH}
C {lab_pin.sym} 1940 100 2 0 {name=l108 sig_type=std_logic lab=VSSH}
