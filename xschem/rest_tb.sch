v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one receiver path at rest, with a stand-in bias of one unit of each polarity} -300 -300 0 0 0.4 0.4 {}
C {rx_path.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -90 -40 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -90 -20 0 0 {name=l2 sig_type=std_logic lab=A1}
C {lab_pin.sym} -90 0 0 0 {name=l3 sig_type=std_logic lab=A2}
C {lab_pin.sym} -90 20 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} -90 40 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 90 -40 0 1 {name=l6 sig_type=std_logic lab=DET}
C {lab_pin.sym} 90 -20 0 1 {name=l7 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 90 0 0 1 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 300 -100 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 300 -130 0 0 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 300 -70 0 0 {name=l10 sig_type=std_logic lab=0}
C {isource.sym} 400 -100 0 0 {name=ibn value="tcleval($currents(unit_ua)u)"}
C {lab_pin.sym} 400 -130 0 0 {name=l11 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 400 -70 0 0 {name=l12 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=MBN L="tcleval($currents(unit_nfet.l))" W="tcleval($currents(unit_nfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -70 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 460 -40 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 -10 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 -40 0 1 {name=l16 sig_type=std_logic lab=0}
C {isource.sym} 600 -100 0 0 {name=ibp value="tcleval($currents(unit_ua)u)"}
C {lab_pin.sym} 600 -130 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 -70 0 0 {name=l18 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -40 0 0 {name=MBP L="tcleval($currents(unit_pfet.l))" W="tcleval($currents(unit_pfet.w))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -10 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 660 -40 0 0 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} 700 -70 0 0 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 700 -40 0 1 {name=l22 sig_type=std_logic lab=VDDH}
C {code_shown.sym} -300 120 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let supply = v(vddh)
let det = 100 * v(det) / supply
let set1 = 100 * v(xdut.set1) / supply
let set2 = 100 * v(xdut.set2) / supply
echo \\"det_rest_pct = $&det\\"
echo \\"set1_rest_pct = $&set1\\"
echo \\"set2_rest_pct = $&set2\\"
.endc
"}
