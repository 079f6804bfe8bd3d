v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two runs: the main run holds the PWM pattern at rest, the recovery cases and the dynamic ladder, the follow run the PWM pattern with VSW following OUT} -300 -380 0 0 0.4 0.4 {}
T {the sources and the run times come from ortolan.transfer} -300 -340 0 0 0.3 0.3 {}
T {half bridge: VSW follows OUT 5 ns after each OUT edge at 5 V/ns while follow = 1} 300 -340 0 0 0.3 0.3 {}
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
C {vsource.sym} 400 -100 0 0 {name=vssh value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.transfer source vssh])" savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=l10 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 400 -70 0 0 {name=l11 sig_type=std_logic lab=VSW}
C {vcvs.sym} 400 0 0 0 {name=efollow value=1}
C {lab_pin.sym} 400 -30 0 0 {name=l12 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 400 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {lab_pin.sym} 360 -20 0 0 {name=l14 sig_type=std_logic lab=SLEW}
C {lab_pin.sym} 360 20 0 0 {name=l15 sig_type=std_logic lab=0}
C {bsource.sym} 550 -100 0 0 {name=bstate VAR=V FUNC="follow * 0.5 * (1 + tanh(40 * (v(OUT,VSSH) / v(VDDH,VSSH) - 0.5)))" m=1}
C {lab_pin.sym} 550 -130 0 0 {name=l16 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 550 -70 0 0 {name=l17 sig_type=std_logic lab=0}
C {res.sym} 650 -130 1 0 {name=rsend value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 620 -130 0 0 {name=l18 sig_type=std_logic lab=STATE}
C {lab_pin.sym} 680 -130 0 1 {name=l19 sig_type=std_logic lab=SENT}
C {delay_line.sym} 800 -100 0 0 {name=tdelay z0=50 td=5n}
C {lab_pin.sym} 720 -110 0 0 {name=l20 sig_type=std_logic lab=SENT}
C {lab_pin.sym} 720 -90 0 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} 880 -110 0 1 {name=l22 sig_type=std_logic lab=DELAYED}
C {lab_pin.sym} 880 -90 0 1 {name=l23 sig_type=std_logic lab=0}
C {res.sym} 950 -70 0 0 {name=rload value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 950 -100 0 0 {name=l24 sig_type=std_logic lab=DELAYED}
C {lab_pin.sym} 950 -40 0 0 {name=l25 sig_type=std_logic lab=0}
C {bsource.sym} 550 50 0 0 {name=bslew VAR=I FUNC="5m * tanh((18 * v(DELAYED) - v(SLEW)) / 0.02)" m=1}
C {lab_pin.sym} 550 20 0 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 550 80 0 0 {name=l27 sig_type=std_logic lab=SLEW}
C {capa.sym} 650 50 0 0 {name=cslew m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 650 20 0 0 {name=l28 sig_type=std_logic lab=SLEW}
C {lab_pin.sym} 650 80 0 0 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} 300 100 0 0 {name=vcc value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l30 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 130 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 300 200 0 0 {name=vps value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.transfer source vps])" savecurrent=false}
C {lab_pin.sym} 300 170 0 0 {name=l32 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 300 230 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} 400 200 0 0 {name=vpr value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.transfer source vpr])" savecurrent=false}
C {lab_pin.sym} 400 170 0 0 {name=l34 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 400 230 0 0 {name=l35 sig_type=std_logic lab=0}
C {vsource.sym} 550 200 0 0 {name=vcheck value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.transfer source check])" savecurrent=false}
C {lab_pin.sym} 550 170 0 0 {name=l36 sig_type=std_logic lab=CHECK}
C {lab_pin.sym} 550 230 0 0 {name=l37 sig_type=std_logic lab=0}
C {bsource.sym} 650 200 0 0 {name=bmiss VAR=V FUNC="v(CHECK) * (v(OUT,VSSH) / v(VDDH,VSSH) - 0.5)" m=1}
C {lab_pin.sym} 650 170 0 0 {name=l38 sig_type=std_logic lab=MISS}
C {lab_pin.sym} 650 230 0 0 {name=l39 sig_type=std_logic lab=0}
C {code_shown.sym} -300 120 0 0 {name=defaults only_toplevel=false value="
.param vddl = \{vdd\}
.param follow = 0
"}
C {code_shown.sym} -300 220 0 0 {name=control only_toplevel=false value="tcleval(
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssh) v(vddh) v(xdut.set) v(xdut.reset) v(xdut.xset.set1) v(xdut.xset.set2) v(xdut.xset.d1) v(xdut.xset.d2) v(xdut.xrst.set1) v(xdut.xrst.set2) v(xdut.xrst.d1) v(xdut.xrst.d2) v(miss)

alterparam follow = 1
reset
tran 10p [exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.transfer stop follow]n 0 100p
wrdata transfer_follow.txt v(out) v(vssh) v(vddh) v(xdut.set) v(xdut.reset) v(xdut.xset.set1) v(xdut.xset.set2) v(xdut.xset.d1) v(xdut.xset.d2) v(xdut.xrst.set1) v(xdut.xrst.set2) v(xdut.xrst.d1) v(xdut.xrst.d2)

alterparam follow = 0
reset
stop when v(miss) < -0.25
tran 10p [exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.transfer stop main]n 0 100p
wrdata transfer_main.txt v(out) v(vssh) v(vddh) v(xdut.set) v(xdut.reset) v(xdut.xset.set1) v(xdut.xset.set2) v(xdut.xset.d1) v(xdut.xset.d2) v(xdut.xrst.set1) v(xdut.xrst.set2) v(xdut.xrst.d1) v(xdut.xrst.d2)
.endc
)"}
