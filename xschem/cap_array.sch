v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=XSET}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=XRST}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=XCM}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VPS}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VPR}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VCC}
C {iopin.sym} -300 20 0 0 {name=p7 lab=GND}
C {iopin.sym} -300 40 0 0 {name=p8 lab=VSSH}
T {top plate first; dummy units have both plates on GND} -60 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSET model=cap_mim_m3_1 W="tcleval($cap_array(CSET.w))" L="tcleval($cap_array(CSET.l))" MF="tcleval($cap_array(CSET.mf))" spiceprefix=X}
N 0 -30 0 -60 {lab=XSET}
C {lab_pin.sym} 0 -60 3 0 {name=l109 sig_type=std_logic lab=XSET}
N 0 30 0 60 {lab=VPS}
C {lab_pin.sym} 0 60 1 0 {name=l110 sig_type=std_logic lab=VPS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CRST model=cap_mim_m3_1 W="tcleval($cap_array(CRST.w))" L="tcleval($cap_array(CRST.l))" MF="tcleval($cap_array(CRST.mf))" spiceprefix=X}
N 200 -30 200 -60 {lab=XRST}
C {lab_pin.sym} 200 -60 3 0 {name=l111 sig_type=std_logic lab=XRST}
N 200 30 200 60 {lab=VPR}
C {lab_pin.sym} 200 60 1 0 {name=l112 sig_type=std_logic lab=VPR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CCM model=cap_mim_m3_1 W="tcleval($cap_array(CCM.w))" L="tcleval($cap_array(CCM.l))" MF="tcleval($cap_array(CCM.mf))" spiceprefix=X}
N 400 -30 400 -60 {lab=XCM}
C {lab_pin.sym} 400 -60 3 0 {name=l113 sig_type=std_logic lab=XCM}
N 400 30 400 60 {lab=VCC}
C {lab_pin.sym} 400 60 1 0 {name=l114 sig_type=std_logic lab=VCC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CDUM model=cap_mim_m3_1 W="tcleval($cap_array(CDUM.w))" L="tcleval($cap_array(CDUM.l))" MF="tcleval($cap_array(CDUM.mf))" spiceprefix=X}
N 600 -30 600 -60 {lab=GND}
C {lab_pin.sym} 600 -60 3 0 {name=l115 sig_type=std_logic lab=GND}
N 600 30 600 60 {lab=GND}
C {lab_pin.sym} 600 60 1 0 {name=l116 sig_type=std_logic lab=GND}
