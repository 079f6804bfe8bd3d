v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one run for each latch state: its burst presets the latch, and the ramp ladder on VSSH runs until the latch leaves that state} -300 -300 0 0 0.4 0.4 {}
T {the sources and the run times come from ortolan.hold} -300 -260 0 0 0.3 0.3 {}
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
C {bsource.sym} 400 -100 0 0 {name=bvssh VAR=V FUNC="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold source vssh])" m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l10 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 400 -70 0 0 {name=l11 sig_type=std_logic lab=0}
C {bsource.sym} 550 -100 0 0 {name=bheld VAR=V FUNC="(v(OUT,VSSH) / v(VDDH,VSSH) - 0.5) * (2 * hold_high - 1)" m=1}
C {lab_pin.sym} 550 -130 0 0 {name=l18 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 550 -70 0 0 {name=l19 sig_type=std_logic lab=0}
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
.param hold_high = 1
"}
C {code_shown.sym} -300 220 0 0 {name=control only_toplevel=false value="tcleval(
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssh) v(vddh) v(xdut.xset) v(xdut.xrst) v(xdut.xcm) i(vdd) v(held) v(xdut.xset.set1) v(xdut.xrst.set1) v(xdut.xset.set2) v(xdut.xrst.set2)

stop when time > [exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold start]n when v(held) < 0
tran 10p [exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold stop]n 0 20p
wrdata hold_high.txt v(out) v(vssh) v(vddh) v(xdut.xset) v(xdut.xrst) v(xdut.xcm) i(vdd) v(xdut.xset.set1) v(xdut.xrst.set1) v(xdut.xset.set2) v(xdut.xrst.set2)

alterparam hold_high = 0
reset
stop when time > [exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold start]n when v(held) < 0
tran 10p [exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.hold stop]n 0 20p
wrdata hold_low.txt v(out) v(vssh) v(vddh) v(xdut.xset) v(xdut.xrst) v(xdut.xcm) i(vdd) v(xdut.xset.set1) v(xdut.xrst.set1) v(xdut.xset.set2) v(xdut.xrst.set2)
.endc
)"}
