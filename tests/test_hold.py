import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ortolan import hold
from tests import spice

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY_V = 1.8
CASE_NAMES = [f"cmti_{state}_{polarity}_vns" for state in hold.STATES for polarity in hold.POLARITIES]


def ramp(polarity, slew_vns):
    return next(each for each in hold.ramps() if (each.polarity, each.slew_vns) == (polarity, slew_vns))


def vssh_at(time_ns):
    level_v = 0.0
    for each in hold.ramps():
        low_v, high_v = each.levels_v
        if time_ns < each.start_ns:
            return level_v
        if time_ns <= each.end_ns:
            return low_v + (high_v - low_v) * (time_ns - each.start_ns) / (each.end_ns - each.start_ns)
        level_v = high_v
    return level_v


@pytest.mark.parametrize("time_ns", [0.0, 20.0, 20.45, 20.9, 27.35, 108.2225, 130.0])
def test_schedule_level_matches_the_ramps(time_ns):
    assert hold.vssh_v(time_ns) == pytest.approx(vssh_at(time_ns))


def write_waves(folder, flips=None, iq_ua=None, plates=(), end_ns=None, preset=True):
    """Synthetic runs: the burst sets each state 1 ns after it starts, and a run ends just after its flip, as the deck stops it."""
    flips, iq_ua = flips or {}, iq_ua or {"high": 100, "low": 100}
    for state in hold.STATES:
        held = state == "high"
        events = [(hold.BURST_DELAY_NS + 1, held if preset else not held)]
        last_ns = end_ns or hold.stop_ns()
        if state in flips:
            events.append((flips[state], not held))
            last_ns = min(last_ns, flips[state] + 1e-3)
        marks = {time for each in hold.ramps() for time in (each.start_ns, each.end_ns)}
        marks |= {time + offset for time, _ in events for offset in (-1e-3, 1e-3)}
        marks |= {time for run, time, _, _ in plates if run == state}
        marks |= {last_ns, *(index * 0.05 for index in range(int(last_ns / 0.05) + 1))}
        rows = [" ".join(hold.COLUMNS)]
        for time_ns in sorted(time for time in marks if 0 <= time <= last_ns):
            vssh = vssh_at(time_ns)
            high = not held
            for event_ns, after in events:
                high = after if event_ns <= time_ns else high
            levels = {name: vssh + SUPPLY_V / 2 for name in hold.TOP_PLATES}
            levels |= {name: vssh + SUPPLY_V * 0.05 for name in hold.SOURCE_NODES}
            levels |= {name: vssh + SUPPLY_V * 0.95 for name in hold.SINK_NODES}
            levels |= {name: vssh + volts for run, time, name, volts in plates if (run, time) == (state, time_ns)}
            values = [time_ns * 1e-9, vssh + SUPPLY_V * high, vssh, vssh + SUPPLY_V,
                      *(levels[name] for name in hold.TOP_PLATES), -1e-6 * iq_ua[state],
                      *(levels[name] for name in hold.SOURCE_NODES + hold.SINK_NODES)]
            rows.append(" ".join(f"{value:.9e}" for value in values))
        (Path(folder) / hold.waves_file(state)).write_text("\n".join(rows) + "\n")


def measure(folder):
    done = subprocess.run([sys.executable, "-m", "ortolan.hold", "measure", str(folder)],
                          cwd=spice.ROOT, capture_output=True, text=True, timeout=120)
    notes = [line for line in done.stdout.splitlines() if line.startswith("note: ")]
    return done.returncode, spice.figures(done.stdout), notes


def test_ladder_runs_out(tmp_path):
    write_waves(tmp_path)
    code, figures, notes = measure(tmp_path)
    assert code == 0
    top = hold.LADDER_VNS[-1]
    assert [figures[name] for name in CASE_NAMES] == [top] * 4
    assert figures["cmti_static_vns"] == top
    assert sum("ladder ran out" in note for note in notes) == 2


def test_first_step_fails(tmp_path):
    first = ramp("rise", 10)
    write_waves(tmp_path, flips={"high": (first.start_ns + first.end_ns) / 2})
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert figures["cmti_high_rise_vns"] == 0
    assert figures["cmti_high_fall_vns"] == 0
    assert figures["cmti_low_rise_vns"] == hold.LADDER_VNS[-1]
    assert figures["cmti_static_vns"] == 0
    assert any("fall case of the high state was not tested past 0 V/ns" in note for note in notes)


def test_failed_preset_tests_no_case(tmp_path):
    write_waves(tmp_path, preset=False, flips={"high": hold.start_ns() + 1e-3, "low": hold.start_ns() + 1e-3})
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert [figures[name] for name in CASE_NAMES] == [0] * 4
    assert sum("burst left the latch out" in note for note in notes) == 2


@pytest.mark.parametrize("after_ns, expected_vns", [(4.9, 20), (5.1, 30)])
def test_flip_just_inside_and_outside_window(tmp_path, after_ns, expected_vns):
    write_waves(tmp_path, flips={"high": ramp("rise", 30).end_ns + after_ns})
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert figures["cmti_high_rise_vns"] == expected_vns
    assert figures["cmti_high_fall_vns"] == 20
    assert any("outside the 5 ns window" in note for note in notes) == (after_ns > hold.WINDOW_NS)


@pytest.mark.parametrize("high_fail_vns, low_fail_vns, least_vns", [(50, 100, 30), (100, 30, 20)])
def test_least_of_four(tmp_path, high_fail_vns, low_fail_vns, least_vns):
    write_waves(tmp_path, flips={"high": ramp("rise", high_fail_vns).end_ns, "low": ramp("fall", low_fail_vns).end_ns})
    code, figures, _ = measure(tmp_path)
    steps = hold.LADDER_VNS
    assert code == 0
    assert figures["cmti_high_rise_vns"] == steps[steps.index(high_fail_vns) - 1]
    assert figures["cmti_low_fall_vns"] == steps[steps.index(low_fail_vns) - 1]
    assert figures["cmti_low_rise_vns"] == low_fail_vns
    assert figures["cmti_static_vns"] == least_vns == min(figures[name] for name in CASE_NAMES)


@pytest.mark.parametrize("iq_ua", [{"high": 150, "low": 90}, {"high": 90, "low": 150}])
def test_iq_is_the_larger_state(tmp_path, iq_ua):
    write_waves(tmp_path, iq_ua=iq_ua)
    code, figures, _ = measure(tmp_path)
    assert code == 0
    assert figures["iq_high_ua"] == pytest.approx(iq_ua["high"])
    assert figures["iq_low_ua"] == pytest.approx(iq_ua["low"])
    assert figures["iq_ua"] == pytest.approx(150)


@pytest.mark.parametrize("plate, volts, expected_v", [("v(xdut.xrst)", SUPPLY_V + 0.4, 0.4), ("v(xdut.xcm)", -0.3, 0.3)])
def test_excursion_beyond_either_rail(tmp_path, plate, volts, expected_v):
    burst_ns = hold.BURST_DELAY_NS + 0.5
    write_waves(tmp_path, plates=[("low", ramp("fall", 75).end_ns, plate, volts), ("high", burst_ns, plate, 3 * volts)])
    code, figures, _ = measure(tmp_path)
    assert code == 0
    assert figures["x_excursion_v"] == pytest.approx(expected_v)


@pytest.mark.parametrize("peak, expected_pct", [([70.0, 40.0], 70.0), ([40.0, 70.0], 70.0)])
def test_decision_peak_is_the_higher_path(tmp_path, peak, expected_pct):
    burst_ns = hold.BURST_DELAY_NS + 0.5
    plates = [("high", burst_ns, name, SUPPLY_V * pct / 100) for name, pct in zip(hold.SOURCE_NODES, peak)]
    plates += [("low", ramp("rise", 20).start_ns + 0.1, hold.SOURCE_NODES[0], SUPPLY_V * 0.45),
               ("low", ramp("fall", 30).start_ns + 0.1, hold.SINK_NODES[1], SUPPLY_V * 0.62),
               ("high", burst_ns + 0.625, hold.SINK_NODES[0], SUPPLY_V * 0.21)]
    write_waves(tmp_path, plates=plates)
    code, figures, _ = measure(tmp_path)
    assert code == 0
    assert figures["set1_burst_peak_pct"] == pytest.approx(expected_pct)
    assert figures["set1_ramp_peak_pct"] == pytest.approx(45.0)
    assert figures["set2_ramp_low_pct"] == pytest.approx(62.0)
    assert figures["set2_burst_low_pct"] == pytest.approx(21.0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "cut", "stale"])
def test_damaged_waveform_fails(tmp_path, damage):
    write_waves(tmp_path, end_ns=hold.stop_ns() / 2 if damage == "cut" else None)
    path = tmp_path / hold.waves_file("low")
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        shutil.copy(CASES / "hold_waves_garbled.txt", path)
    elif damage == "stale":
        lines = path.read_text().splitlines()
        later = [" ".join([line.split()[0], *(f"{float(word) * 1.1:.9e}" for word in line.split()[1:])]) for line in lines[1:]]
        path.write_text("\n".join([lines[0], *later]) + "\n")
    code, figures, _ = measure(tmp_path)
    assert code != 0
    assert figures == {}


def bench():
    return spice.netlist("hold_tb").read_text()


def test_netlist_follows_schedule():
    lines = bench().replace("\n+ ", " ").splitlines()
    for name, node in (("vps", "VPS"), ("vpr", "VPR")):
        assert f"{name} {node} 0 {hold.source(name)}" in lines
    assert f"bvssh VSSH 0 V = {hold.source('vssh')} m=1" in lines
    assert sum(line.startswith(f"tran 10p {hold.stop_ns():.10g}n ") for line in lines) == 2
    assert sum(line.startswith(f"stop when time > {hold.start_ns():.10g}n ") for line in lines) == 2


def test_standin_end_to_end(tmp_path):
    top = bench().split("**.ends")[0]
    deck = tmp_path / "bench.spice"
    deck.write_text(f"{top}\n.param vdd={SUPPLY_V}\n.include {CASES / 'ccls_rx_standin.spice'}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    code, figures, notes = measure(tmp_path)
    assert code == 0
    assert [figures[name] for name in CASE_NAMES] == [30, 30, 75, 50]
    assert figures["cmti_static_vns"] == 30
    assert figures["iq_ua"] == pytest.approx(120, rel=0.01)
    assert figures["iq_low_ua"] == pytest.approx(80, rel=0.01)
    assert figures["x_excursion_v"] == pytest.approx(0.75, rel=0.03)
    assert len(notes) == 4


@pytest.mark.parametrize("header, accepted", [
    ("v(xdut.xset_set1)", True),
    ("v(xdut.xset.set1)", True),
    ("v(xdut.xrst_set1)", False),
    ("v(xdut_xset_set1)", False),
])
def test_flattened_probe_names(tmp_path, header, accepted):
    write_waves(tmp_path)
    for state in hold.STATES:
        path = tmp_path / hold.waves_file(state)
        lines = path.read_text().splitlines()
        names = lines[0].split()
        names[names.index("v(xdut.xset.set1)")] = header
        path.write_text("\n".join([" ".join(names), *lines[1:]]) + "\n")
    code, figures, _ = measure(tmp_path)
    assert (code == 0) == accepted
    assert (figures.get("cmti_static_vns") == hold.LADDER_VNS[-1]) == accepted
