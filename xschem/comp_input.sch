v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=XC}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=NB}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSSH}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ASET1}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=ARST1}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=ASET2}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=ARST2}
T {replica and decoupling} -80 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MRA L="tcleval($comp_input(MRA.l))" W="tcleval($comp_input(MRA.w))" nf="tcleval($comp_input(MRA.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -330 20 -360 {lab=VDDH}
C {lab_pin.sym} 20 -360 3 0 {name=l1 sig_type=std_logic lab=VDDH}
N 20 -270 20 -240 {lab=VBN}
C {lab_pin.sym} 20 -240 1 0 {name=l2 sig_type=std_logic lab=VBN}
N -20 -300 -40 -300 {lab=PB}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=PB}
N 20 -300 40 -300 {lab=VDDH}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MRN L="tcleval($comp_input(MRN.l))" W="tcleval($comp_input(MRN.w))" nf="tcleval($comp_input(MRN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -130 20 -160 {lab=VBN}
C {lab_pin.sym} 20 -160 3 0 {name=l5 sig_type=std_logic lab=VBN}
N 20 -70 20 -40 {lab=XR}
C {lab_pin.sym} 20 -40 1 0 {name=l6 sig_type=std_logic lab=XR}
N -20 -100 -40 -100 {lab=VBN}
C {lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=VBN}
N 20 -100 40 -100 {lab=VSSH}
C {lab_pin.sym} 40 -100 2 0 {name=l8 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MRP L="tcleval($comp_input(MRP.l))" W="tcleval($comp_input(MRP.w))" nf="tcleval($comp_input(MRP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 70 20 40 {lab=XR}
C {lab_pin.sym} 20 40 3 0 {name=l9 sig_type=std_logic lab=XR}
N 20 130 20 160 {lab=VBP}
C {lab_pin.sym} 20 160 1 0 {name=l10 sig_type=std_logic lab=VBP}
N -20 100 -40 100 {lab=VBP}
C {lab_pin.sym} -40 100 0 0 {name=l11 sig_type=std_logic lab=VBP}
N 20 100 40 100 {lab=VDDH}
C {lab_pin.sym} 40 100 2 0 {name=l12 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRB L="tcleval($comp_input(MRB.l))" W="tcleval($comp_input(MRB.w))" nf="tcleval($comp_input(MRB.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 270 20 240 {lab=VBP}
C {lab_pin.sym} 20 240 3 0 {name=l13 sig_type=std_logic lab=VBP}
N 20 330 20 360 {lab=VSSH}
C {lab_pin.sym} 20 360 1 0 {name=l14 sig_type=std_logic lab=VSSH}
N -20 300 -40 300 {lab=NB}
C {lab_pin.sym} -40 300 0 0 {name=l15 sig_type=std_logic lab=NB}
N 20 300 40 300 {lab=VSSH}
C {lab_pin.sym} 40 300 2 0 {name=l16 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MRX L="tcleval($comp_input(MRX.l))" W="tcleval($comp_input(MRX.w))" nf="tcleval($comp_input(MRX.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 70 220 40 {lab=XR}
C {lab_pin.sym} 220 40 3 0 {name=l17 sig_type=std_logic lab=XR}
N 220 130 220 160 {lab=VSSH}
C {lab_pin.sym} 220 160 1 0 {name=l18 sig_type=std_logic lab=VSSH}
N 180 100 160 100 {lab=XR}
C {lab_pin.sym} 160 100 0 0 {name=l19 sig_type=std_logic lab=XR}
N 220 100 240 100 {lab=VSSH}
C {lab_pin.sym} 240 100 2 0 {name=l20 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MCN L="tcleval($comp_input(MCN.l))" W="tcleval($comp_input(MCN.w))" nf="tcleval($comp_input(MCN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -130 220 -160 {lab=VSSH}
C {lab_pin.sym} 220 -160 3 0 {name=l21 sig_type=std_logic lab=VSSH}
N 220 -70 220 -40 {lab=VSSH}
C {lab_pin.sym} 220 -40 1 0 {name=l22 sig_type=std_logic lab=VSSH}
N 180 -100 160 -100 {lab=VBN}
C {lab_pin.sym} 160 -100 0 0 {name=l23 sig_type=std_logic lab=VBN}
N 220 -100 240 -100 {lab=VSSH}
C {lab_pin.sym} 240 -100 2 0 {name=l24 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MCP L="tcleval($comp_input(MCP.l))" W="tcleval($comp_input(MCP.w))" nf="tcleval($comp_input(MCP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 270 220 240 {lab=VDDH}
C {lab_pin.sym} 220 240 3 0 {name=l25 sig_type=std_logic lab=VDDH}
N 220 330 220 360 {lab=VDDH}
C {lab_pin.sym} 220 360 1 0 {name=l26 sig_type=std_logic lab=VDDH}
N 180 300 160 300 {lab=VBP}
C {lab_pin.sym} 160 300 0 0 {name=l27 sig_type=std_logic lab=VBP}
N 220 300 240 300 {lab=VDDH}
C {lab_pin.sym} 240 300 2 0 {name=l28 sig_type=std_logic lab=VDDH}
T {input stage at XC} 420 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MNI L="tcleval($comp_input(MNI.l))" W="tcleval($comp_input(MNI.w))" nf="tcleval($comp_input(MNI.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 520 -130 520 -160 {lab=PC}
C {lab_pin.sym} 520 -160 3 0 {name=l29 sig_type=std_logic lab=PC}
N 520 -70 520 -40 {lab=XC}
C {lab_pin.sym} 520 -40 1 0 {name=l30 sig_type=std_logic lab=XC}
N 480 -100 460 -100 {lab=VBN}
C {lab_pin.sym} 460 -100 0 0 {name=l31 sig_type=std_logic lab=VBN}
N 520 -100 540 -100 {lab=VSSH}
C {lab_pin.sym} 540 -100 2 0 {name=l32 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MPI L="tcleval($comp_input(MPI.l))" W="tcleval($comp_input(MPI.w))" nf="tcleval($comp_input(MPI.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 520 70 520 40 {lab=XC}
C {lab_pin.sym} 520 40 3 0 {name=l33 sig_type=std_logic lab=XC}
N 520 130 520 160 {lab=NC}
C {lab_pin.sym} 520 160 1 0 {name=l34 sig_type=std_logic lab=NC}
N 480 100 460 100 {lab=VBP}
C {lab_pin.sym} 460 100 0 0 {name=l35 sig_type=std_logic lab=VBP}
N 520 100 540 100 {lab=VDDH}
C {lab_pin.sym} 540 100 2 0 {name=l36 sig_type=std_logic lab=VDDH}
T {PMOS diode, cascode and copies} 720 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPD L="tcleval($comp_input(MPD.l))" W="tcleval($comp_input(MPD.w))" nf="tcleval($comp_input(MPD.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 -330 820 -360 {lab=VDDH}
C {lab_pin.sym} 820 -360 3 0 {name=l37 sig_type=std_logic lab=VDDH}
N 820 -270 820 -240 {lab=PD}
C {lab_pin.sym} 820 -240 1 0 {name=l38 sig_type=std_logic lab=PD}
N 780 -300 760 -300 {lab=PC}
C {lab_pin.sym} 760 -300 0 0 {name=l39 sig_type=std_logic lab=PC}
N 820 -300 840 -300 {lab=VDDH}
C {lab_pin.sym} 840 -300 2 0 {name=l40 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MPK L="tcleval($comp_input(MPK.l))" W="tcleval($comp_input(MPK.w))" nf="tcleval($comp_input(MPK.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 -130 820 -160 {lab=PD}
C {lab_pin.sym} 820 -160 3 0 {name=l41 sig_type=std_logic lab=PD}
N 820 -70 820 -40 {lab=PC}
C {lab_pin.sym} 820 -40 1 0 {name=l42 sig_type=std_logic lab=PC}
N 780 -100 760 -100 {lab=VKP}
C {lab_pin.sym} 760 -100 0 0 {name=l43 sig_type=std_logic lab=VKP}
N 820 -100 840 -100 {lab=VDDH}
C {lab_pin.sym} 840 -100 2 0 {name=l44 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPS L="tcleval($comp_input(MPS.l))" W="tcleval($comp_input(MPS.w))" nf="tcleval($comp_input(MPS.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -330 1020 -360 {lab=VDDH}
C {lab_pin.sym} 1020 -360 3 0 {name=l45 sig_type=std_logic lab=VDDH}
N 1020 -270 1020 -240 {lab=ASET1}
C {lab_pin.sym} 1020 -240 1 0 {name=l46 sig_type=std_logic lab=ASET1}
N 980 -300 960 -300 {lab=PC}
C {lab_pin.sym} 960 -300 0 0 {name=l47 sig_type=std_logic lab=PC}
N 1020 -300 1040 -300 {lab=VDDH}
C {lab_pin.sym} 1040 -300 2 0 {name=l48 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPR L="tcleval($comp_input(MPR.l))" W="tcleval($comp_input(MPR.w))" nf="tcleval($comp_input(MPR.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -330 1220 -360 {lab=VDDH}
C {lab_pin.sym} 1220 -360 3 0 {name=l49 sig_type=std_logic lab=VDDH}
N 1220 -270 1220 -240 {lab=ARST1}
C {lab_pin.sym} 1220 -240 1 0 {name=l50 sig_type=std_logic lab=ARST1}
N 1180 -300 1160 -300 {lab=PC}
C {lab_pin.sym} 1160 -300 0 0 {name=l51 sig_type=std_logic lab=PC}
N 1220 -300 1240 -300 {lab=VDDH}
C {lab_pin.sym} 1240 -300 2 0 {name=l52 sig_type=std_logic lab=VDDH}
T {NMOS diode, cascode and copies} 720 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MNK L="tcleval($comp_input(MNK.l))" W="tcleval($comp_input(MNK.w))" nf="tcleval($comp_input(MNK.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 820 70 820 40 {lab=NC}
C {lab_pin.sym} 820 40 3 0 {name=l53 sig_type=std_logic lab=NC}
N 820 130 820 160 {lab=ND}
C {lab_pin.sym} 820 160 1 0 {name=l54 sig_type=std_logic lab=ND}
N 780 100 760 100 {lab=VKN}
C {lab_pin.sym} 760 100 0 0 {name=l55 sig_type=std_logic lab=VKN}
N 820 100 840 100 {lab=VSSH}
C {lab_pin.sym} 840 100 2 0 {name=l56 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MND L="tcleval($comp_input(MND.l))" W="tcleval($comp_input(MND.w))" nf="tcleval($comp_input(MND.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 820 270 820 240 {lab=ND}
C {lab_pin.sym} 820 240 3 0 {name=l57 sig_type=std_logic lab=ND}
N 820 330 820 360 {lab=VSSH}
C {lab_pin.sym} 820 360 1 0 {name=l58 sig_type=std_logic lab=VSSH}
N 780 300 760 300 {lab=NC}
C {lab_pin.sym} 760 300 0 0 {name=l59 sig_type=std_logic lab=NC}
N 820 300 840 300 {lab=VSSH}
C {lab_pin.sym} 840 300 2 0 {name=l60 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNS L="tcleval($comp_input(MNS.l))" W="tcleval($comp_input(MNS.w))" nf="tcleval($comp_input(MNS.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1020 270 1020 240 {lab=ASET2}
C {lab_pin.sym} 1020 240 3 0 {name=l61 sig_type=std_logic lab=ASET2}
N 1020 330 1020 360 {lab=VSSH}
C {lab_pin.sym} 1020 360 1 0 {name=l62 sig_type=std_logic lab=VSSH}
N 980 300 960 300 {lab=NC}
C {lab_pin.sym} 960 300 0 0 {name=l63 sig_type=std_logic lab=NC}
N 1020 300 1040 300 {lab=VSSH}
C {lab_pin.sym} 1040 300 2 0 {name=l64 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MNR L="tcleval($comp_input(MNR.l))" W="tcleval($comp_input(MNR.w))" nf="tcleval($comp_input(MNR.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1220 270 1220 240 {lab=ARST2}
C {lab_pin.sym} 1220 240 3 0 {name=l65 sig_type=std_logic lab=ARST2}
N 1220 330 1220 360 {lab=VSSH}
C {lab_pin.sym} 1220 360 1 0 {name=l66 sig_type=std_logic lab=VSSH}
N 1180 300 1160 300 {lab=NC}
C {lab_pin.sym} 1160 300 0 0 {name=l67 sig_type=std_logic lab=NC}
N 1220 300 1240 300 {lab=VSSH}
C {lab_pin.sym} 1240 300 2 0 {name=l68 sig_type=std_logic lab=VSSH}
T {cascode bias from replicas of M1 and M5} 1420 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MPA L="tcleval($comp_input(MPA.l))" W="tcleval($comp_input(MPA.w))" nf="tcleval($comp_input(MPA.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -330 1520 -360 {lab=VDDH}
C {lab_pin.sym} 1520 -360 3 0 {name=l69 sig_type=std_logic lab=VDDH}
N 1520 -270 1520 -240 {lab=PA}
C {lab_pin.sym} 1520 -240 1 0 {name=l70 sig_type=std_logic lab=PA}
N 1480 -300 1460 -300 {lab=PA}
C {lab_pin.sym} 1460 -300 0 0 {name=l71 sig_type=std_logic lab=PA}
N 1520 -300 1540 -300 {lab=VDDH}
C {lab_pin.sym} 1540 -300 2 0 {name=l72 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MPB L="tcleval($comp_input(MPB.l))" W="tcleval($comp_input(MPB.w))" nf="tcleval($comp_input(MPB.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -130 1520 -160 {lab=PA}
C {lab_pin.sym} 1520 -160 3 0 {name=l73 sig_type=std_logic lab=PA}
N 1520 -70 1520 -40 {lab=VKP}
C {lab_pin.sym} 1520 -40 1 0 {name=l74 sig_type=std_logic lab=VKP}
N 1480 -100 1460 -100 {lab=VKP}
C {lab_pin.sym} 1460 -100 0 0 {name=l75 sig_type=std_logic lab=VKP}
N 1520 -100 1540 -100 {lab=VDDH}
C {lab_pin.sym} 1540 -100 2 0 {name=l76 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNU L="tcleval($comp_input(MNU.l))" W="tcleval($comp_input(MNU.w))" nf="tcleval($comp_input(MNU.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 70 1520 40 {lab=VKP}
C {lab_pin.sym} 1520 40 3 0 {name=l77 sig_type=std_logic lab=VKP}
N 1520 130 1520 160 {lab=VSSH}
C {lab_pin.sym} 1520 160 1 0 {name=l78 sig_type=std_logic lab=VSSH}
N 1480 100 1460 100 {lab=NB}
C {lab_pin.sym} 1460 100 0 0 {name=l79 sig_type=std_logic lab=NB}
N 1520 100 1540 100 {lab=VSSH}
C {lab_pin.sym} 1540 100 2 0 {name=l80 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -100 0 0 {name=MCKP L="tcleval($comp_input(MCKP.l))" W="tcleval($comp_input(MCKP.w))" nf="tcleval($comp_input(MCKP.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1720 -130 1720 -160 {lab=VDDH}
C {lab_pin.sym} 1720 -160 3 0 {name=l81 sig_type=std_logic lab=VDDH}
N 1720 -70 1720 -40 {lab=VDDH}
C {lab_pin.sym} 1720 -40 1 0 {name=l82 sig_type=std_logic lab=VDDH}
N 1680 -100 1660 -100 {lab=VKP}
C {lab_pin.sym} 1660 -100 0 0 {name=l83 sig_type=std_logic lab=VKP}
N 1720 -100 1740 -100 {lab=VDDH}
C {lab_pin.sym} 1740 -100 2 0 {name=l84 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=MPU L="tcleval($comp_input(MPU.l))" W="tcleval($comp_input(MPU.w))" nf="tcleval($comp_input(MPU.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -330 1920 -360 {lab=VDDH}
C {lab_pin.sym} 1920 -360 3 0 {name=l85 sig_type=std_logic lab=VDDH}
N 1920 -270 1920 -240 {lab=VKN}
C {lab_pin.sym} 1920 -240 1 0 {name=l86 sig_type=std_logic lab=VKN}
N 1880 -300 1860 -300 {lab=PB}
C {lab_pin.sym} 1860 -300 0 0 {name=l87 sig_type=std_logic lab=PB}
N 1920 -300 1940 -300 {lab=VDDH}
C {lab_pin.sym} 1940 -300 2 0 {name=l88 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=MNB L="tcleval($comp_input(MNB.l))" W="tcleval($comp_input(MNB.w))" nf="tcleval($comp_input(MNB.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1920 -130 1920 -160 {lab=VKN}
C {lab_pin.sym} 1920 -160 3 0 {name=l89 sig_type=std_logic lab=VKN}
N 1920 -70 1920 -40 {lab=NA}
C {lab_pin.sym} 1920 -40 1 0 {name=l90 sig_type=std_logic lab=NA}
N 1880 -100 1860 -100 {lab=VKN}
C {lab_pin.sym} 1860 -100 0 0 {name=l91 sig_type=std_logic lab=VKN}
N 1920 -100 1940 -100 {lab=VSSH}
C {lab_pin.sym} 1940 -100 2 0 {name=l92 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=MNA L="tcleval($comp_input(MNA.l))" W="tcleval($comp_input(MNA.w))" nf="tcleval($comp_input(MNA.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1920 70 1920 40 {lab=NA}
C {lab_pin.sym} 1920 40 3 0 {name=l93 sig_type=std_logic lab=NA}
N 1920 130 1920 160 {lab=VSSH}
C {lab_pin.sym} 1920 160 1 0 {name=l94 sig_type=std_logic lab=VSSH}
N 1880 100 1860 100 {lab=NA}
C {lab_pin.sym} 1860 100 0 0 {name=l95 sig_type=std_logic lab=NA}
N 1920 100 1940 100 {lab=VSSH}
C {lab_pin.sym} 1940 100 2 0 {name=l96 sig_type=std_logic lab=VSSH}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MCKN L="tcleval($comp_input(MCKN.l))" W="tcleval($comp_input(MCKN.w))" nf="tcleval($comp_input(MCKN.nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 -130 2120 -160 {lab=VSSH}
C {lab_pin.sym} 2120 -160 3 0 {name=l97 sig_type=std_logic lab=VSSH}
N 2120 -70 2120 -40 {lab=VSSH}
C {lab_pin.sym} 2120 -40 1 0 {name=l98 sig_type=std_logic lab=VSSH}
N 2080 -100 2060 -100 {lab=VKN}
C {lab_pin.sym} 2060 -100 0 0 {name=l99 sig_type=std_logic lab=VKN}
N 2120 -100 2140 -100 {lab=VSSH}
C {lab_pin.sym} 2140 -100 2 0 {name=l100 sig_type=std_logic lab=VSSH}
