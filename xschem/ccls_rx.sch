v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=VPS}
C {ipin.sym} -700 -280 0 0 {name=p2 lab=VPR}
C {iopin.sym} -700 -260 0 0 {name=p3 lab=VCC}
C {iopin.sym} -700 -240 0 0 {name=p4 lab=GND}
C {iopin.sym} -700 -220 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=VSSH}
C {opin.sym} -700 -180 0 0 {name=p7 lab=OUT}
T {low side: capacitor array; floating domain: everything else, in one deep n-well} -560 -460 0 0 0.4 0.4 {}
C {cap_array.sym} -300 0 0 0 {name=xcap}
C {lab_pin.sym} -390 -30 0 0 {name=l81 sig_type=std_logic lab=VPS}
C {lab_pin.sym} -390 -10 0 0 {name=l82 sig_type=std_logic lab=VPR}
C {lab_pin.sym} -390 10 0 0 {name=l83 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -390 30 0 0 {name=l84 sig_type=std_logic lab=GND}
C {lab_pin.sym} -210 -30 0 1 {name=l85 sig_type=std_logic lab=XSET}
C {lab_pin.sym} -210 -10 0 1 {name=l86 sig_type=std_logic lab=XRST}
C {lab_pin.sym} -210 10 0 1 {name=l87 sig_type=std_logic lab=XCM}
C {lab_pin.sym} -210 30 0 1 {name=l180 sig_type=std_logic lab=VSSH}
C {rx_path.sym} 200 -250 0 0 {name=xset}
C {lab_pin.sym} 110 -290 0 0 {name=l88 sig_type=std_logic lab=XSET}
C {lab_pin.sym} 110 -270 0 0 {name=l89 sig_type=std_logic lab=ASET1}
C {lab_pin.sym} 110 -250 0 0 {name=l90 sig_type=std_logic lab=ASET2}
C {lab_pin.sym} 110 -230 0 0 {name=l91 sig_type=std_logic lab=NB}
C {lab_pin.sym} 110 -210 0 0 {name=l92 sig_type=std_logic lab=PB}
C {lab_pin.sym} 290 -290 0 1 {name=l93 sig_type=std_logic lab=SET}
C {lab_pin.sym} 290 -270 0 1 {name=l94 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 290 -250 0 1 {name=l95 sig_type=std_logic lab=VSSH}
C {rx_path.sym} 200 250 0 0 {name=xrst}
C {lab_pin.sym} 110 210 0 0 {name=l96 sig_type=std_logic lab=XRST}
C {lab_pin.sym} 110 230 0 0 {name=l97 sig_type=std_logic lab=ARST1}
C {lab_pin.sym} 110 250 0 0 {name=l98 sig_type=std_logic lab=ARST2}
C {lab_pin.sym} 110 270 0 0 {name=l99 sig_type=std_logic lab=NB}
C {lab_pin.sym} 110 290 0 0 {name=l100 sig_type=std_logic lab=PB}
C {lab_pin.sym} 290 210 0 1 {name=l101 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 290 230 0 1 {name=l102 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 290 250 0 1 {name=l103 sig_type=std_logic lab=VSSH}
C {comp_input.sym} 200 0 0 0 {name=xcomp}
C {lab_pin.sym} 110 -40 0 0 {name=l104 sig_type=std_logic lab=XCM}
C {lab_pin.sym} 110 -20 0 0 {name=l105 sig_type=std_logic lab=NB}
C {lab_pin.sym} 110 0 0 0 {name=l106 sig_type=std_logic lab=PB}
C {lab_pin.sym} 110 20 0 0 {name=l107 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 110 40 0 0 {name=l108 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 290 -40 0 1 {name=l109 sig_type=std_logic lab=ASET1}
C {lab_pin.sym} 290 -20 0 1 {name=l110 sig_type=std_logic lab=ARST1}
C {lab_pin.sym} 290 0 0 1 {name=l111 sig_type=std_logic lab=ASET2}
C {lab_pin.sym} 290 20 0 1 {name=l112 sig_type=std_logic lab=ARST2}
C {bias.sym} 600 250 0 0 {name=xbias}
C {lab_pin.sym} 510 240 0 0 {name=l113 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 510 260 0 0 {name=l114 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 690 240 0 1 {name=l115 sig_type=std_logic lab=NB}
C {lab_pin.sym} 690 260 0 1 {name=l116 sig_type=std_logic lab=PB}
C {por.sym} 600 450 0 0 {name=xpor}
C {lab_pin.sym} 510 430 0 0 {name=l117 sig_type=std_logic lab=NB}
C {lab_pin.sym} 510 450 0 0 {name=l118 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 510 470 0 0 {name=l119 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 690 430 0 1 {name=l120 sig_type=std_logic lab=POR}
C {latch.sym} 700 -100 0 0 {name=xlatch}
C {lab_pin.sym} 610 -140 0 0 {name=l121 sig_type=std_logic lab=SET}
C {lab_pin.sym} 610 -120 0 0 {name=l122 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 610 -100 0 0 {name=l123 sig_type=std_logic lab=POR}
C {lab_pin.sym} 610 -80 0 0 {name=l124 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 610 -60 0 0 {name=l125 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 790 -140 0 1 {name=l126 sig_type=std_logic lab=OUT}
