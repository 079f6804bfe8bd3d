v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one search for each latch state and ramp polarity: its burst presets the latch and one ramp of VSSH follows, a scan from 5 to 400 V/ns climbs to the first slew that flips, and geometric halvings narrow the last step} -300 -300 0 0 0.4 0.4 {}
T {fixed runs with the set path's decision nodes: ramp glitches at 20 V/ns, the edges of a set burst at rest, and one VPS edge 0.1 ns into a ramp} -300 -260 0 0 0.3 0.3 {}
T {the sources and the schedule come from ortolan.tripslew} -300 -230 0 0 0.3 0.3 {}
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
C {bsource.sym} 400 -100 0 0 {name=bvssh VAR=V FUNC="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.tripslew source vssh])" m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l10 sig_type=std_logic lab=VSSH}
C {lab_pin.sym} 400 -70 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 300 100 0 0 {name=vcc value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 130 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} 400 100 0 0 {name=vps value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.tripslew source vps])" savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l14 sig_type=std_logic lab=VPS}
C {lab_pin.sym} 400 130 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} 500 100 0 0 {name=vpr value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.tripslew source vpr])" savecurrent=false}
C {lab_pin.sym} 500 70 0 0 {name=l16 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 500 130 0 0 {name=l17 sig_type=std_logic lab=0}
C {code_shown.sym} -300 120 0 0 {name=defaults only_toplevel=false value="
.param vddl = \{vdd\}
.param set_burst = 0 reset_burst = 0 ramp_on = 1 ramp_rise = 1 slew_vns = 20 edge_from = 0 edge_to = 0 edge_ns = 1000
"}
C {code_shown.sym} -300 200 0 0 {name=schedule only_toplevel=false value="tcleval([exec env PYTHONPATH=[file dirname [xschem get current_dirname]] python3 -m ortolan.tripslew schedule])"}
C {code_shown.sym} -300 420 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set columns = ( v(out) v(vssh) v(vddh) v(vcc) v(vps) v(vpr) v(xdut.xset.set1) v(xdut.xset.set2) )
save $columns

alterparam slew_vns = $&glitch_vns
let stop_s = ramp_start_s + swing_v / glitch_vns * 1e-9 + window_s

alterparam ramp_rise = 1
reset
tran 10p $&stop_s 0 $&step_max_s
wrdata tripslew_glitch_rise.txt $columns
destroy all

alterparam ramp_rise = 0
reset
tran 10p $&stop_s 0 $&step_max_s
wrdata tripslew_glitch_fall.txt $columns
destroy all

alterparam edge_to = 1
alterparam edge_ns = $&edge_at_ns
reset
tran 10p $&stop_s 0 $&step_max_s
wrdata tripslew_edge_fall.txt $columns
destroy all

alterparam ramp_rise = 1
alterparam edge_from = 1
alterparam edge_to = 0
reset
tran 10p $&stop_s 0 $&step_max_s
wrdata tripslew_edge_rise.txt $columns
destroy all

alterparam edge_from = 0
alterparam edge_ns = $&no_edge_ns
alterparam ramp_on = 0
alterparam set_burst = 1
reset
tran 10p $&rest_stop_s 0 $&step_max_s
wrdata tripslew_edge_rest.txt $columns
destroy all

alterparam ramp_on = 1
foreach high 1 0
  foreach rise 1 0
    set state = low
    if $high eq 1
      set state = high
    end
    set polarity = fall
    if $rise eq 1
      set polarity = rise
    end
    let other = 1 - $high
    alterparam set_burst = $high
    alterparam reset_burst = $&other
    alterparam ramp_rise = $rise
    let held = 0
    let flipped = 0
    let trial = 0
    let last = trials
    let searching = 1
    repeat $&trials
      if searching
        if flipped eq 0
          let slew = scan_\{$&trial\}
        else
          let slew = sqrt(held * flipped)
        end
        alterparam slew_vns = $&slew
        reset
        let stop_s = ramp_start_s + swing_v / slew * 1e-9 + window_s
        tran 10p $&stop_s 0 $&step_max_s
        wrdata tripslew_\{$state\}_\{$polarity\}_\{$&trial\}.txt $columns
        let kept = ((v(out) - v(vssh)) / (v(vddh) - v(vssh)) - 0.5) * (2 * $high - 1) + (time lt ramp_start_s)
        if vecmin(kept) lt 0
          if flipped eq 0
            let last = trial + halvings
          end
          let flipped = slew
          echo the $state $polarity case flipped at $&slew V/ns
        else
          let held = slew
          echo the $state $polarity case held at $&slew V/ns
        end
        if held eq 0
          let searching = 0
          echo note: the $state $polarity case flipped at the least slew of the search
        end
        if held eq slew_high_vns
          let searching = 0
          echo note: the $state $polarity case held at the highest slew and the search ran out
        end
        if trial eq last
          let searching = 0
        end
        let trial = trial + 1
        destroy all
      end
    end
  end
end
.endc
"}
