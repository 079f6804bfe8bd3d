import bisect
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ortolan import transfer, waves
from tests import spice

CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
SUPPLY_V = 1.8
STEP_NS = 0.1
BLUR_NS = 1e-4
PULSE_WIDTH_NS = 0.5
NOMINAL = (0.15, 0.5)
DETECTOR_DELAY_NS = 0.1
DETECTOR_WIDTH_NS = 0.3
CASE_NAMES = [f"cmti_dynamic_{polarity}_{kind}_vns" for polarity in transfer.POLARITIES for kind in transfer.KINDS]


class Levels:
    """A logic level built from switching times, with a short linear blur around each change."""

    def __init__(self):
        self.events = []
        self.ordered = None

    def switch(self, time_ns, state):
        self.events.append((time_ns, state))
        self.ordered = None

    def pulse(self, start_ns, end_ns):
        self.events += [(start_ns, True), (end_ns, False)]
        self.ordered = None

    def at(self, time_ns):
        if self.ordered is None:
            self.ordered = sorted(self.events)
        ordered = self.ordered
        index = bisect.bisect_right(ordered, (time_ns - BLUR_NS, True))
        level = float(ordered[index - 1][1]) if index else 0.0
        if index < len(ordered) and ordered[index][0] - BLUR_NS < time_ns:
            event_ns, state = ordered[index]
            return level + (float(state) - level) * (time_ns - event_ns + BLUR_NS) / (2 * BLUR_NS)
        return level

    def marks(self):
        return {time + offset for time, _ in self.events for offset in (-BLUR_NS, BLUR_NS)}


def scheduled_vssh(time_ns):
    level_v = 0.0
    for ramp in transfer.schedule().ramps:
        low_v, high_v = ramp.levels_v
        if time_ns < ramp.start_ns:
            return level_v
        if time_ns <= ramp.end_ns:
            return low_v + (high_v - low_v) * (time_ns - ramp.start_ns) / (ramp.end_ns - ramp.start_ns)
        level_v = high_v
    return level_v


def following_vssh(out, stop_ns):
    """VSW of the half bridge: 5 ns after each OUT change it ramps at 5 V/ns towards the new level."""
    segments, level_v = [], 0.0
    for change_ns, state in sorted(out.events):
        start_ns = change_ns + transfer.FOLLOW_DELAY_NS
        target_v = transfer.SWING_V if state else 0.0
        if start_ns < stop_ns and target_v != level_v:
            segments.append((start_ns, level_v, target_v))
            level_v = target_v

    def at(time_ns):
        value = 0.0
        for start_ns, from_v, to_v in segments:
            if time_ns < start_ns:
                break
            span_ns = abs(to_v - from_v) / transfer.FOLLOW_SLEW_VNS
            share = min(1.0, (time_ns - start_ns) / span_ns)
            value = from_v + (to_v - from_v) * share
        return value
    return at, {start for start, _, _ in segments} | {start + transfer.SWING_V / transfer.FOLLOW_SLEW_VNS for start, _, _ in segments}


def simulate(behaviour, bursts, stop_ns, stop_on_checks):
    """OUT, SET, RESET and the path detectors of a receiver whose bursts act as behaviour says:
    when SET or RESET is asserted, when OUT changes, and which edges make a detector pulse."""
    out, detectors = Levels(), {kind: Levels() for kind in transfer.KINDS}
    paths = {(kind, node): Levels() for kind in transfer.KINDS for node in ("d1", "d2")}
    for burst in bursts:
        if burst.start_ns >= stop_ns:
            continue
        assert_ns, change_ns, *pulsing = behaviour(burst)
        pulsing = pulsing[0] if pulsing else range(2 * transfer.PULSES)
        if assert_ns is not None:
            detectors[burst.kind].pulse(burst.start_ns + assert_ns, burst.start_ns + assert_ns + PULSE_WIDTH_NS)
        if change_ns is not None:
            out.switch(burst.first_edge_ns + change_ns, burst.sets)
        for index in pulsing:
            start_ns = burst.edges[index][0] + DETECTOR_DELAY_NS
            paths[burst.kind, "d2" if index % 2 == 0 else "d1"].pulse(start_ns, start_ns + DETECTOR_WIDTH_NS)
    detectors |= paths
    end_ns = stop_ns
    if stop_on_checks:
        for time_ns, high in transfer.checks():
            if (out.at(time_ns) > 0.5) != high:
                end_ns = time_ns + 0.01
                break
    return out, detectors, end_ns


def write_run(folder, run, behaviour=None, vssh=None, end_ns=None, columns=transfer.COLUMNS):
    behaviour = behaviour or (lambda burst: NOMINAL)
    plan = transfer.schedule()
    if run == "main":
        out, detectors, stop_ns = simulate(behaviour, plan.bursts, plan.main_stop_ns, True)
        vssh_at, vssh_marks = vssh or scheduled_vssh, {time for ramp in plan.ramps for time in (ramp.start_ns, ramp.end_ns)}
    else:
        out, detectors, stop_ns = simulate(behaviour, plan.bursts, plan.follow_stop_ns, False)
        vssh_at, vssh_marks = vssh or following_vssh(out, plan.follow_stop_ns)[0], following_vssh(out, plan.follow_stop_ns)[1]
    stop_ns = min(stop_ns, end_ns or stop_ns)
    marks = out.marks() | vssh_marks
    for levels in detectors.values():
        marks |= levels.marks()
    marks |= {time for time, _ in transfer.checks()} | {index * STEP_NS for index in range(int(stop_ns / STEP_NS) + 1)}
    rows = [" ".join(columns)]
    for time_ns in sorted(time for time in marks if 0 <= time <= stop_ns) + ([stop_ns] if stop_ns not in marks else []):
        base = vssh_at(time_ns)
        values = {"time": time_ns * 1e-9, "v(out)": base + SUPPLY_V * out.at(time_ns), "v(vssh)": base,
                  "v(vddh)": base + SUPPLY_V, "v(xdut.set)": base + SUPPLY_V * detectors["set"].at(time_ns),
                  "v(xdut.reset)": base + SUPPLY_V * detectors["reset"].at(time_ns)}
        for kind, path in transfer.PATHS.items():
            d1, d2 = (detectors[kind, node].at(time_ns) for node in ("d1", "d2"))
            values |= {f"v(xdut.{path}.d1)": base + SUPPLY_V * d1, f"v(xdut.{path}.d2)": base + SUPPLY_V * d2,
                       f"v(xdut.{path}.set1)": base + SUPPLY_V * (0.05 + 0.9 * d1),
                       f"v(xdut.{path}.set2)": base + SUPPLY_V * (0.95 - 0.9 * d2)}
        rows.append(" ".join(f"{values[name]:.12e}" for name in columns))
    (Path(folder) / transfer.waves_file(run)).write_text("\n".join(rows) + "\n")


def write_waves(folder, behaviour=None, follow=None):
    write_run(folder, "main", behaviour)
    write_run(folder, "follow", follow or behaviour)


def measure(folder):
    done = subprocess.run([sys.executable, "-m", "ortolan.transfer", "measure", str(folder)],
                          cwd=spice.ROOT, capture_output=True, text=True, timeout=120)
    notes = [line for line in done.stdout.splitlines() if line.startswith("note: ")]
    return done.returncode, spice.figures(done.stdout), notes


def pwm_bursts():
    return [case.burst for case in transfer.schedule().pwm]


def dynamic_case(polarity, kind, slew_vns):
    return next(case for case in transfer.schedule().dynamic
                if (case.ramp.polarity, case.burst.kind, case.ramp.slew_vns) == (polarity, kind, slew_vns))


def test_schedule_is_consistent():
    plan = transfer.schedule()
    level_v = 0.0
    for ramp in plan.ramps:
        assert ramp.levels_v[0] == level_v
        level_v = ramp.levels_v[1]
    assert level_v == 0.0
    starts = [burst.start_ns for burst in plan.bursts]
    assert starts == sorted(starts)
    assert all(later.start_ns >= earlier.end_ns for earlier, later in zip(plan.bursts, plan.bursts[1:]))
    assert len(plan.pwm) == transfer.PWM_EDGES and plan.pwm[1].burst.start_ns - plan.pwm[0].burst.start_ns == 20
    assert all(case.burst.start_ns - case.ramp.start_ns == pytest.approx(0.1) for case in plan.dynamic)
    assert len(plan.dynamic) == 4 * len(transfer.LADDER_VNS) and len(plan.recovery) == 16


def test_burst_shape():
    burst = transfer.Burst("set", 10.0)
    assert burst.edges[0] == (10.0, 10.125)
    assert burst.edges[-1] == pytest.approx((14.375, 14.5))
    assert burst.first_edge_ns == pytest.approx(10.0625)
    assert burst.deadline_ns == pytest.approx(12.5625)


def test_nominal_receiver(tmp_path):
    write_waves(tmp_path)
    code, figures, notes = measure(tmp_path)
    assert code == 0, notes
    assert figures["delay_set_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["delay_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["pwm_missed_edges"] == 0
    assert [figures[name] for name in CASE_NAMES] == [30] * 4
    assert figures["cmti_dynamic_vns"] == 30
    assert figures["recovery_missed_cases"] == 0
    assert figures["recovery_fall_20vns_7p5ns_delay_ns"] == pytest.approx(0.5, abs=1e-3)
    assert sum("ramp at 50 V/ns failed: SET was not asserted before the ramp ended" in note for note in notes) == 2


@pytest.mark.parametrize("set_ns, reset_ns", [(0.7, 0.5), (0.5, 0.7)])
def test_delay_is_the_worse_kind(tmp_path, set_ns, reset_ns):
    write_waves(tmp_path, lambda burst: (0.15, set_ns if burst.sets else reset_ns))
    code, figures, _ = measure(tmp_path)
    assert code == 0
    assert figures["delay_set_ns"] == pytest.approx(set_ns, abs=1e-3)
    assert figures["delay_reset_ns"] == pytest.approx(reset_ns, abs=1e-3)
    assert figures["delay_ns"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("slow", [0, -1])
def test_delay_is_the_worst_burst(tmp_path, slow):
    late = pwm_bursts()[::2][slow]
    write_waves(tmp_path, lambda burst: (0.15, 2.51 if burst == late else 0.5))
    code, figures, _ = measure(tmp_path)
    assert code == 0
    assert figures["delay_set_ns"] == pytest.approx(2.51, abs=1e-3)
    assert figures["delay_ns"] == pytest.approx(2.51, abs=1e-3)


@pytest.mark.parametrize("pulsing, expected", [((1, 3, 5, 7), (4, 0)), ((0, 7), (1, 1)), ((0, 2, 4, 6, 5), (1, 4))])
def test_edges_that_each_detector_turned_into_a_pulse(tmp_path, pulsing, expected):
    weak = pwm_bursts()[3]
    write_waves(tmp_path, lambda burst: (*NOMINAL, pulsing) if burst == weak else NOMINAL)
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert (figures["detector1_edges"], figures["detector2_edges"]) == expected
    assert any("on the SET2 side" in note for note in notes) == (expected[1] == 0)


def test_edge_extremes_of_the_first_step(tmp_path):
    write_waves(tmp_path)
    code, _, notes = measure(tmp_path)
    assert code == 0
    logged = [note for note in notes if "SET1 highest on the falling edges" in note]
    assert len(logged) == 4
    assert "in the rise ramp at 5 V/ns: SET2 lowest on the rising edges 5, 5, 5, 5 %, SET1 highest on the falling edges 95, 95, 95, 95 %" in logged[0]


def test_missed_edge_in_each_run(tmp_path):
    missed = pwm_bursts()[5]
    write_run(tmp_path, "main", lambda burst: (None, None) if burst == missed else NOMINAL)
    write_run(tmp_path, "follow", lambda burst: (None, None) if burst in pwm_bursts()[8:11:2] else NOMINAL)
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert figures["pwm_missed_rest_edges"] == 1
    assert figures["pwm_missed_follow_edges"] == 2
    assert figures["pwm_missed_edges"] == 3
    assert any("OUT did not change within the half period" in note for note in notes)


@pytest.mark.parametrize("change_ns, passed_vns", [(2.49, 30), (2.51, 0)])
def test_dynamic_deadline(tmp_path, change_ns, passed_vns):
    case = dynamic_case("rise", "set", 5)
    write_waves(tmp_path, lambda burst: (0.15, change_ns) if burst == case.burst else NOMINAL)
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert figures["cmti_dynamic_rise_set_vns"] == passed_vns
    assert figures["cmti_dynamic_vns"] == passed_vns
    assert any("did not change within 2.5 ns" in note for note in notes) == (passed_vns == 0)


@pytest.mark.parametrize("assert_ns, passed_vns", [(0.79, 30), (0.81, 5)])
def test_assertion_just_inside_and_after_the_ramp(tmp_path, assert_ns, passed_vns):
    case = dynamic_case("fall", "reset", 10)
    write_waves(tmp_path, lambda burst: (assert_ns, 1.0) if burst == case.burst else NOMINAL)
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert figures["cmti_dynamic_fall_reset_vns"] == passed_vns
    assert figures["cmti_dynamic_rise_set_vns"] == 30
    assert any("ramp at 10 V/ns failed: RESET was not asserted before the ramp ended" in note for note in notes) == (passed_vns == 5)


@pytest.mark.parametrize("lead_ns, passed_vns", [(0.05, 50), (0.06, 30)])
def test_edge_just_inside_and_outside_the_ramp(tmp_path, monkeypatch, lead_ns, passed_vns):
    monkeypatch.setattr(transfer, "RAMP_LEAD_NS", lead_ns)
    transfer.schedule.cache_clear()
    try:
        write_waves(tmp_path, lambda burst: (0.11, 0.5))
        figures, notes = transfer.measure(tmp_path)
    finally:
        transfer.schedule.cache_clear()
    assert figures["cmti_dynamic_vns"] == passed_vns
    assert any("ends 0.005 ns after the ramp" in note for note in notes) == (passed_vns == 30)


@pytest.mark.parametrize("weak", ["rise", "fall"])
def test_dynamic_is_the_least_case(tmp_path, weak):
    strong = "rise" if weak == "fall" else "fall"
    late = {dynamic_case(weak, "set", 20).burst, dynamic_case(strong, "reset", 30).burst}
    write_waves(tmp_path, lambda burst: (1.0, 1.2) if burst in late else NOMINAL)
    code, figures, _ = measure(tmp_path)
    assert code == 0
    assert figures[f"cmti_dynamic_{weak}_set_vns"] == 10
    assert figures[f"cmti_dynamic_{strong}_reset_vns"] == 20
    assert figures["cmti_dynamic_vns"] == 10


def test_ladder_stops_at_first_failure(tmp_path):
    case = dynamic_case("fall", "set", 10)
    write_waves(tmp_path, lambda burst: (0.15, None) if burst == case.burst else NOMINAL)
    lines = (tmp_path / transfer.waves_file("main")).read_text().splitlines()
    assert float(lines[-1].split()[0]) * 1e9 == pytest.approx(case.burst.deadline_ns + 0.01)
    code, figures, _ = measure(tmp_path)
    assert code == 0
    assert figures["cmti_dynamic_rise_reset_vns"] == 10
    assert figures["cmti_dynamic_fall_set_vns"] == 5
    assert figures["cmti_dynamic_rise_set_vns"] == 5
    assert figures["cmti_dynamic_vns"] == 5


def test_recovery_case_not_delivered(tmp_path):
    case = transfer.schedule().recovery[3]
    write_waves(tmp_path, lambda burst: (0.15, None) if burst == case.burst else NOMINAL)
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert f"{transfer.recovery_name(case)}_delay_ns" not in figures
    assert figures["recovery_missed_cases"] == 2
    assert any("was not delivered within 2.5 ns" in note for note in notes)
    assert any("was not tested, because OUT was already" in note for note in notes)


@pytest.mark.parametrize("damage", ["missing", "garbled", "cut", "stale", "columns", "unfollowed"])
def test_damaged_waveform_fails(tmp_path, damage):
    write_waves(tmp_path)
    main = tmp_path / transfer.waves_file("main")
    if damage == "missing":
        (tmp_path / transfer.waves_file("follow")).unlink()
    elif damage == "garbled":
        lines = main.read_text().splitlines()
        lines[200] = lines[200][:30] + " nan garbage"
        main.write_text("\n".join(lines) + "\n")
    elif damage == "cut":
        write_run(tmp_path, "main", end_ns=transfer.schedule().main_stop_ns / 2)
    elif damage == "stale":
        write_run(tmp_path, "main", vssh=lambda time_ns: 1.1 * scheduled_vssh(time_ns))
    elif damage == "columns":
        write_run(tmp_path, "main", columns=transfer.COLUMNS[:-1])
    elif damage == "unfollowed":
        write_run(tmp_path, "follow", vssh=lambda time_ns: 0.0)
    code, figures, _ = measure(tmp_path)
    assert code != 0
    assert figures == {}


def bench():
    return spice.netlist("transfer_tb").read_text()


def test_netlist_follows_schedule():
    lines = bench().replace("\n+ ", " ").splitlines()
    for instance, nodes, name in (("vssh", "VSSH VSW", "vssh"), ("vps", "VPS 0", "vps"), ("vpr", "VPR 0", "vpr"),
                                  ("vcheck", "CHECK 0", "check")):
        assert f"{instance} {nodes} {transfer.source(name)}" in lines
    plan = transfer.schedule()
    assert sum(line.startswith(f"tran 10p {plan.follow_stop_ns:.10g}n ") for line in lines) == 1
    assert sum(line.startswith(f"tran 10p {plan.main_stop_ns:.10g}n ") for line in lines) == 1
    assert "tdelay SENT 0 DELAYED 0 z0=50 td=5n" in lines
    slew = next(line for line in lines if line.startswith("bslew "))
    assert "5m *" in slew and "18 * v(DELAYED)" in slew and "cslew SLEW 0 1p m=1" in lines


def standin_deck(folder, netlist):
    top = Path(netlist).read_text().split("**.ends")[0]
    deck = Path(folder) / "bench.spice"
    deck.write_text(f"{top}\n.param vdd={SUPPLY_V}\n.include {CASES / 'ccls_rx_standin.spice'}\n.end\n")
    return deck


def test_standin_end_to_end(tmp_path):
    deck = standin_deck(tmp_path, spice.netlist("transfer_tb"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    code, figures, notes = measure(tmp_path)
    assert code == 0, notes
    # the stand-in switches about 12 ps into the edge: 0.144 V across 100 ohm settles past 0.05 V in 4 ps,
    # and the state node then needs about 5 ps to pass half at 0.1 V/ps, so OUT leads the edge's midpoint
    assert figures["delay_ns"] == pytest.approx(-0.05, abs=0.01)
    assert figures["pwm_missed_edges"] == 0
    assert figures["cmti_dynamic_vns"] == 30
    assert figures["recovery_missed_cases"] == 0
    assert any("RESET was already asserted at the first edge" in note for note in notes)


def project_copy(folder):
    for name in ("xschem", "ortolan", "design", "tests", "Makefile", "pyproject.toml"):
        source = spice.ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    return folder


def kit_run(folder, netlist):
    deck = spice.with_models(netlist, folder, extra=f".param vdd={SUPPLY_V}")
    deck.write_text(deck.read_text().replace("{models}", str(spice.MODELS)))
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def test_gated_receiver_fails_the_ladder(tmp_path):
    """A receiver that holds SET and RESET low while VSW moves must fall below 5 V/ns, where the product holds it."""
    copy = project_copy(tmp_path / "copy")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "gate_while_moving.patch")], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout
    env = dict(os.environ, HOME=str(tmp_path))
    (tmp_path / ".xschem").mkdir()
    built = subprocess.run(["make", "build/netlist/transfer_tb.spice"], cwd=copy, env=env, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]

    folders = {name: tmp_path / name for name in ("product", "gated")}
    runs = {}
    for name, folder in folders.items():
        folder.mkdir()
        netlist = spice.netlist("transfer_tb") if name == "product" else copy / "build/netlist/transfer_tb.spice"
        runs[name] = kit_run(folder, netlist)
    for run in runs.values():
        assert run.wait(timeout=900) == 0

    figures = {name: transfer.measure(folder)[0] for name, folder in folders.items()}
    assert figures["product"]["cmti_dynamic_vns"] >= 5
    assert figures["gated"]["cmti_dynamic_vns"] < 5
