v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each latch state is preset by its burst and then held through the ramp ladder on VSSH} -300 -300 0 0 0.4 0.4 {}
T {the schedule of the sources and the transient comes from ortolan.hold} -300 -260 0 0 0.3 0.3 {}
C {ccls_rx.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -90 -30 0 0 {name=l1 sig_type=std_logic lab=VPS}
C {lab_pin.sym} -90 -10 0 0 {name=l2 sig_type=std_logic lab=VPR}
C {lab_pin.sym} -90 10 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -90 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 90 -30 0 1 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 90 -10 0 1 {name=l6 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 90 10 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {vsource.sym} 300 -100 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 300 -130 0 0 {name=l8 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 300 -70 0 0 {name=l9 sig_type=std_logic lab=VSSH}
C {vsource.sym} 400 -100 0 0 {name=vssh value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold source vssh])" savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=l10 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 400 -70 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 300 100 0 0 {name=vcc value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 130 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} 400 100 0 0 {name=vps value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold source vps])" savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l14 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 400 130 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} 500 100 0 0 {name=vpr value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold source vpr])" savecurrent=false}
C {lab_pin.sym} 500 70 0 0 {name=l16 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 500 130 0 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} -300 120 0 0 {name=defaults only_toplevel=false value="
.param vddl = \{vdd\}
"}
C {code_shown.sym} -300 200 0 0 {name=control only_toplevel=false value="tcleval(
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssh) v(vddh) v(xdut.xset) v(xdut.xrst) v(xdut.xcm) i(vdd)
tran 10p [exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold stop]n 0 20p
wrdata hold_waves.txt v(out) v(vssh) v(vddh) v(xdut.xset) v(xdut.xrst) v(xdut.xcm) i(vdd)
.endc
)"}
