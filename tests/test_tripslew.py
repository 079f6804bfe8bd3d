import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ortolan import hold, tripslew
from tests import spice

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY_V = 1.8
STEP_NS = 0.05
REST_SET1 = 0.05
REST_SET2 = 0.95
CASE_NAMES = [f"trip_{state}_{polarity}_vns" for state in tripslew.STATES for polarity in tripslew.POLARITIES]
TRIPS_VNS = {("high", "rise"): 97.0, ("high", "fall"): 140.0, ("low", "rise"): 60.0, ("low", "fall"): 250.0}
RISING_NS, FALLING_NS = (start_ns + tripslew.EDGE_NS / 2 for start_ns in tripslew.burst_edges_ns()[:2])


def write_run(folder, run, state=None, flip_ns=None, pulses=(), end_ns=None, preset=True):
    """A synthetic run that follows the schedule of its Run.

    The burst presets the state 1 ns after it starts, OUT changes at flip_ns, and each pulse
    (node, start_ns, end_ns, fraction) holds a decision node at a fraction of the supply."""
    last_ns = end_ns or run.stop_ns
    high, events = False, []
    if state is not None:
        events.append((hold.BURST_DELAY_NS + 1, (state == "high") == preset))
        if flip_ns is not None:
            events.append((flip_ns, state != "high"))
    marks = {index * STEP_NS for index in range(int(last_ns / STEP_NS) + 1)} | {last_ns}
    marks |= {tripslew.RAMP_START_NS, run.ramp_end_ns}
    marks |= {time_ns + offset for time_ns, _ in events for offset in (-1e-3, 1e-3)}
    marks |= {time_ns + offset for _, start_ns, end_ns, _ in pulses for time_ns, offset in
              ((start_ns, -1e-3), (start_ns, 0), (end_ns, 0), (end_ns, 1e-3))}

    rows = [" ".join(tripslew.COLUMNS)]
    for time_ns in sorted(time for time in marks if 0 <= time <= last_ns):
        for event_ns, after in events:
            high = after if event_ns <= time_ns else high
        levels = {tripslew.SET1: REST_SET1, tripslew.SET2: REST_SET2}
        for node, start_ns, end_ns, fraction in pulses:
            if start_ns <= time_ns <= end_ns:
                levels[node] = fraction
        vssh = run.vssh_v(time_ns)
        values = [time_ns * 1e-9, vssh + SUPPLY_V * high, vssh, vssh + SUPPLY_V, SUPPLY_V,
                  SUPPLY_V * run.drive("vps", time_ns), SUPPLY_V * run.drive("vpr", time_ns),
                  vssh + SUPPLY_V * levels[tripslew.SET1], vssh + SUPPLY_V * levels[tripslew.SET2]]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    (Path(folder) / run.file).write_text("\n".join(rows) + "\n")


def threshold(trip_vns):
    return lambda slew_vns: slew_vns > trip_vns


def band(lower_vns, upper_vns):
    return lambda slew_vns: lower_vns <= slew_vns <= upper_vns


def write_search(folder, state, polarity, flips_at, after_ns=1.0):
    """The files of one search as the deck writes them: a ramp for which flips_at(slew_vns) is true changes OUT after_ns after its end."""
    def flips(trial, slew_vns):
        run = tripslew.trial_run(state, polarity, trial, slew_vns)
        flip_ns = run.ramp_end_ns + after_ns if flips_at(slew_vns) else None
        write_run(folder, run, state, flip_ns, end_ns=None if flip_ns is None else max(run.stop_ns, flip_ns + 0.2))
        return flip_ns is not None and after_ns <= tripslew.WINDOW_NS

    return tripslew.search(flips)


def write_bench(folder, trips=None, pulses=None, after_ns=None, bands=None):
    """Every file of a run; a case of bands flips only inside its band, any other one above its trip."""
    trips, pulses, after_ns = TRIPS_VNS | (trips or {}), pulses or {}, after_ns or {}
    cases = {case: threshold(trip_vns) for case, trip_vns in trips.items()} | (bands or {})
    for name, run in tripslew.FIXED.items():
        write_run(folder, run, pulses=pulses.get(name, ()))
    return {case: write_search(folder, *case, flips_at, after_ns.get(case, 1.0)) for case, flips_at in cases.items()}


def measure(folder):
    done = subprocess.run([sys.executable, "-m", "ortolan.tripslew", "measure", str(folder)],
                          cwd=spice.ROOT, capture_output=True, text=True, timeout=120)
    notes = [line for line in done.stdout.splitlines() if line.startswith("note: ")]
    return done.returncode, spice.figures(done.stdout), notes, done.stderr


def scripted(outcomes):
    """flips() of a search that answers from a list, and the slews it was asked about."""
    tried = []

    def flips(trial, slew_vns):
        assert trial == len(tried)
        tried.append(slew_vns)
        return outcomes[trial]

    return flips, tried


def test_halvings_bring_the_widest_step_within_the_ratio():
    scan = tripslew.SCAN_VNS
    widest = max(upper / lower for lower, upper in zip(scan, scan[1:]))
    halvings = tripslew.halvings()
    assert widest ** (0.5 ** halvings) <= tripslew.RATIO < widest ** (0.5 ** (halvings - 1))
    assert tripslew.trials() == len(scan) + halvings


def test_search_bisects_after_the_third_step():
    tried = []
    held_vns, flipped_vns, runs = tripslew.search(lambda trial, slew_vns: tried.append(slew_vns) or slew_vns > 14.0)
    assert tried[:3] == [5.0, 10.0, 20.0]
    assert runs == len(tried) == 3 + tripslew.halvings()
    assert all(10.0 < slew_vns < 20.0 for slew_vns in tried[3:])
    assert held_vns <= 14.0 < flipped_vns
    assert flipped_vns / held_vns <= tripslew.RATIO


@pytest.mark.parametrize("trip_vns", [5.0, 10.1, 47.0, 100.0, 133.0, 299.0, 399.0])
def test_search_climbs_the_scan_then_bisects(trip_vns):
    tried = []
    held_vns, flipped_vns, runs = tripslew.search(lambda trial, slew_vns: tried.append(slew_vns) or slew_vns > trip_vns)
    first = next(index for index, slew_vns in enumerate(tripslew.SCAN_VNS) if slew_vns > trip_vns)
    assert tried[:first + 1] == list(tripslew.SCAN_VNS[:first + 1])
    assert runs == len(tried) == first + 1 + tripslew.halvings()
    assert tripslew.SCAN_VNS[first - 1] <= held_vns <= trip_vns < flipped_vns <= tripslew.SCAN_VNS[first]
    assert flipped_vns / held_vns <= tripslew.RATIO


def test_search_gives_the_lower_edge_of_a_band():
    tried = []
    held_vns, flipped_vns, runs = tripslew.search(lambda trial, slew_vns: tried.append(slew_vns) or 110.0 <= slew_vns <= 300.0)
    assert tried[:8] == [5.0, 10.0, 20.0, 30.0, 50.0, 75.0, 100.0, 150.0]
    assert runs == 8 + tripslew.halvings()
    assert max(tried) == 150.0
    assert 110.0 / tripslew.RATIO <= held_vns < 110.0 <= flipped_vns <= 110.0 * tripslew.RATIO


@pytest.mark.parametrize("flips_at, expected_vns, runs", [
    (lambda slew_vns: True, 0.0, 1),
    (lambda slew_vns: False, 400.0, 11),
    (lambda slew_vns: slew_vns < 5.5, 0.0, 1),
])
def test_search_stops_at_either_end(flips_at, expected_vns, runs):
    tried = []
    held_vns, flipped_vns, used = tripslew.search(lambda trial, slew_vns: tried.append(slew_vns) or flips_at(slew_vns))
    assert (held_vns, used) == (expected_vns, runs)
    assert tried == list(tripslew.SCAN_VNS[:runs])
    assert flipped_vns == (None if expected_vns else 5.0)


@pytest.mark.parametrize("bisection", [(False, True, False, True), (True, False, True, False)])
def test_search_keeps_the_highest_held_and_least_flipped(bisection):
    outcomes = (False, False, True) + bisection
    flips, tried = scripted(outcomes)
    held_vns, flipped_vns, runs = tripslew.search(flips)
    assert runs == len(tried) == 3 + tripslew.halvings()
    assert held_vns == max(slew_vns for slew_vns, flipped in zip(tried, outcomes) if not flipped)
    assert flipped_vns == min(slew_vns for slew_vns, flipped in zip(tried, outcomes) if flipped)
    assert 10.0 < held_vns < flipped_vns < 20.0


def test_figures_follow_each_search(tmp_path):
    results = write_bench(tmp_path)
    code, figures, notes, _ = measure(tmp_path)
    assert code == 0
    for (state, polarity), trip_vns in TRIPS_VNS.items():
        held_vns, flipped_vns, _ = results[(state, polarity)]
        assert figures[f"trip_{state}_{polarity}_vns"] == pytest.approx(held_vns, rel=1e-5)
        assert trip_vns / tripslew.RATIO <= held_vns <= trip_vns < flipped_vns
        assert any(note.startswith(f"note: the {state} {polarity} case held at {held_vns:.4g} V/ns and flipped") for note in notes)
    assert figures[f"glitch_set1_rise{tripslew.GLITCH}_pct"] == pytest.approx(100 * REST_SET1)
    assert figures["edge_set1_rest_width_ns"] == 0


def test_band_gives_its_lower_edge(tmp_path):
    results = write_bench(tmp_path, bands={("high", "rise"): band(110.0, 300.0)})
    held_vns, flipped_vns, runs = results[("high", "rise")]
    code, figures, notes, _ = measure(tmp_path)
    assert code == 0
    assert figures["trip_high_rise_vns"] == pytest.approx(held_vns, rel=1e-5)
    assert 110.0 / tripslew.RATIO <= held_vns < 110.0 <= flipped_vns
    assert len(list(tmp_path.glob("tripslew_high_rise_*.txt"))) == runs == 8 + tripslew.halvings()
    assert f"note: the high rise case held at {held_vns:.4g} V/ns and flipped at {flipped_vns:.4g} V/ns" in notes


def test_run_past_the_count_fails(tmp_path):
    results = write_bench(tmp_path)
    runs = results[("low", "rise")][2]
    write_run(tmp_path, tripslew.trial_run("low", "rise", runs, 50.0), "low")
    code, figures, _, error = measure(tmp_path)
    assert code != 0
    assert figures == {}
    assert f"beyond the {runs} runs of the low rise search" in error


@pytest.mark.parametrize("after_ns, flipped", [(4.9, True), (5.1, False)])
def test_flip_just_inside_and_outside_window(tmp_path, after_ns, flipped):
    write_bench(tmp_path, after_ns={("high", "rise"): after_ns})
    code, figures, notes, _ = measure(tmp_path)
    assert code == 0
    if flipped:
        assert TRIPS_VNS[("high", "rise")] / tripslew.RATIO <= figures["trip_high_rise_vns"] <= TRIPS_VNS[("high", "rise")]
    else:
        assert figures["trip_high_rise_vns"] == tripslew.SLEW_HIGH_VNS
        assert "note: the high rise case held at 400 V/ns, so the search ran out" in notes


def test_ends_of_the_search(tmp_path):
    write_bench(tmp_path, trips={("high", "fall"): 4.0, ("low", "rise"): 1000.0})
    code, figures, notes, _ = measure(tmp_path)
    assert code == 0
    assert figures["trip_high_fall_vns"] == 0
    assert figures["trip_low_rise_vns"] == 400
    assert "note: the high fall case flipped at 5 V/ns, the least slew of the search" in notes
    assert "note: the low rise case held at 400 V/ns, so the search ran out" in notes


@pytest.mark.parametrize("first, second", [(0.7, 0.4), (0.4, 0.7)])
def test_extremes_in_both_orders(tmp_path, first, second):
    set1, set2 = tripslew.SET1, tripslew.SET2
    edge_ns = tripslew.EDGE_AT_NS
    glitch_end_ns = tripslew.FIXED["glitch_rise"].stop_ns
    pulses = {
        "glitch_rise": [(set1, 20.1, 20.15, first), (set1, glitch_end_ns - 0.2, glitch_end_ns - 0.15, second),
                        (set1, 19.5, 19.55, 0.99)],
        "glitch_fall": [(set2, 20.1, 20.15, 1 - first), (set2, 24.0, 24.05, 1 - second)],
        "edge_rest": [(set1, FALLING_NS + 0.1, FALLING_NS + 0.15, first), (set1, FALLING_NS + 0.45, FALLING_NS + 0.5, second),
                      (set2, RISING_NS + 0.1, RISING_NS + 0.15, 1 - first), (set2, RISING_NS + 0.45, RISING_NS + 0.5, 1 - second),
                      (set1, FALLING_NS + 0.65, FALLING_NS + 0.7, 0.99)],
        "edge_rise": [(set1, edge_ns + 0.05, edge_ns + 0.1, first), (set1, edge_ns + 0.5, edge_ns + 0.55, second),
                      (set1, edge_ns + 0.65, edge_ns + 0.7, 0.99)],
        "edge_fall": [(set2, edge_ns + 0.05, edge_ns + 0.1, 1 - first), (set2, edge_ns + 0.5, edge_ns + 0.55, 1 - second),
                      (set2, edge_ns + 0.65, edge_ns + 0.7, 0.01)],
    }
    write_bench(tmp_path, pulses=pulses)
    code, figures, _, _ = measure(tmp_path)
    assert code == 0
    glitch = tripslew.GLITCH
    assert figures[f"glitch_set1_rise{glitch}_pct"] == pytest.approx(70)
    assert figures[f"glitch_set2_fall{glitch}_pct"] == pytest.approx(30)
    assert figures["edge_set1_rest_pct"] == pytest.approx(70)
    assert figures["edge_set2_rest_pct"] == pytest.approx(30)
    assert figures[f"edge_set1_rise{glitch}_pct"] == pytest.approx(70)
    assert figures[f"edge_set2_fall{glitch}_pct"] == pytest.approx(30)


def test_pulse_widths_after_the_rest_edges(tmp_path):
    pulses = {"edge_rest": [(tripslew.SET1, FALLING_NS + 0.1, FALLING_NS + 0.9, 0.9),
                            (tripslew.SET2, RISING_NS + 0.05, RISING_NS + 0.55, 0.1)]}
    write_bench(tmp_path, pulses=pulses)
    code, figures, _, _ = measure(tmp_path)
    assert code == 0
    assert figures["edge_set1_rest_width_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["edge_set2_rest_width_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["edge_set1_rest_pct"] == pytest.approx(90)


def test_pulse_that_does_not_return_fails(tmp_path):
    stop_ns = tripslew.FIXED["edge_rest"].stop_ns
    write_bench(tmp_path, pulses={"edge_rest": [(tripslew.SET1, FALLING_NS + 0.1, stop_ns + 1, 0.9)]})
    code, figures, _, error = measure(tmp_path)
    assert code != 0
    assert figures == {}
    assert "still above half the supply" in error


@pytest.mark.parametrize("damage, message", [
    ("missing", "is missing"),
    ("garbled", "unparsed line"),
    ("missing_search", "is missing"),
    ("garbled_search", "unparsed line"),
    ("cut", "before the end of its window"),
    ("stale", "the netlist does not follow this schedule"),
    ("preset", "was not tested"),
])
def test_damaged_waveform_fails(tmp_path, damage, message):
    results = write_bench(tmp_path)
    if damage == "missing":
        (tmp_path / tripslew.FIXED["edge_rise"].file).unlink()
    elif damage == "garbled":
        shutil.copy(CASES / "tripslew_waves_garbled.txt", tmp_path / tripslew.FIXED["glitch_fall"].file)
    elif damage == "missing_search":
        last = results[("high", "rise")][2] - 1
        (tmp_path / tripslew.trial_run("high", "rise", last, 0.0).file).unlink()
    elif damage == "garbled_search":
        shutil.copy(CASES / "tripslew_waves_garbled.txt", tmp_path / tripslew.trial_run("high", "fall", 2, 0.0).file)
    elif damage == "cut":
        run = tripslew.FIXED["glitch_fall"]
        write_run(tmp_path, run, end_ns=run.stop_ns - 0.5)
    elif damage == "stale":
        write_run(tmp_path, tripslew.trial_run("low", "fall", 3, 120.0), "low", end_ns=30.0)
    else:
        write_run(tmp_path, tripslew.trial_run("high", "rise", 0, tripslew.SLEW_LOW_VNS), "high", preset=False)
    code, figures, _, error = measure(tmp_path)
    assert code != 0
    assert figures == {}
    assert message in error


def test_run_without_the_init_file_fails(tmp_path, monkeypatch):
    missing = tmp_path / "signoff" / ".spiceinit"
    monkeypatch.setattr(tripslew, "SPICEINIT", missing)
    with pytest.raises(tripslew.TripError, match=str(missing) + " is missing"):
        tripslew.run("tt", tmp_path / "bench.spice", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def bench():
    return spice.netlist("tripslew_tb").read_text()


def test_netlist_follows_schedule():
    lines = bench().replace("\n+ ", " ").splitlines()
    for name, node in (("vps", "VPS"), ("vpr", "VPR")):
        assert f"{name} {node} 0 {tripslew.source(name)}" in lines
    assert f"bvssh VSSH 0 V = {tripslew.source('vssh')} m=1" in lines
    for line in tripslew.schedule().splitlines():
        assert line in lines
    columns = next(line for line in lines if line.startswith("set columns = "))
    assert columns.partition("= (")[2].rpartition(")")[0].split() == list(tripslew.COLUMNS[1:])
    written = {line.split()[1] for line in lines if line.strip().startswith("wrdata ")}
    assert written == {run.file for run in tripslew.FIXED.values()} | {"tripslew_{$state}_{$polarity}_{$&trial}.txt"}
    transients = [line.split() for line in lines if line.strip().startswith("tran ")]
    assert len(transients) == len(tripslew.FIXED) + 1
    assert all(words[-2:] == ["0", "$&step_max_s"] for words in transients)
    assert "let slew = scan_{$&trial}" in [line.strip() for line in lines]


def test_standin_end_to_end(tmp_path):
    top = bench().split("**.ends")[0]
    deck = tmp_path / "bench.spice"
    deck.write_text(f"{top}\n.param vdd={SUPPLY_V}\n.include {CASES / 'ccls_rx_standin.spice'}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "note: the high fall case held at the highest slew and the search ran out" in done.stdout
    code, figures, notes, _ = measure(tmp_path)
    assert code == 0
    assert 40 / tripslew.RATIO <= figures["trip_high_rise_vns"] <= 40
    assert 60 / tripslew.RATIO <= figures["trip_low_fall_vns"] <= 60
    assert figures["trip_high_fall_vns"] == figures["trip_low_rise_vns"] == 400
    runs = {case: len(list(tmp_path.glob(f"tripslew_{case}_*.txt"))) for case in ("high_rise", "high_fall", "low_fall")}
    assert runs == {"high_rise": 5 + tripslew.halvings(), "high_fall": len(tripslew.SCAN_VNS), "low_fall": 6 + tripslew.halvings()}
    assert figures[f"glitch_set1_rise{tripslew.GLITCH}_pct"] == pytest.approx(100 * REST_SET1)
    assert figures["edge_set1_rest_pct"] == pytest.approx(100 * (1 - REST_SET1))
    assert figures[f"edge_set2_fall{tripslew.GLITCH}_pct"] == pytest.approx(100 * REST_SET1)
    assert len(notes) == 4
