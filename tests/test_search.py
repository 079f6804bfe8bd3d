import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from ortolan import search, space

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "design" / "ccls_rx.base.yaml"
SLEWS = (10.0, 20.0, 40.0)


def base_data():
    return yaml.safe_load(BASE.read_text())


def reference():
    return search.reference_candidate(base_data())


def row(index=0, iq_ua=200.0, area_um2=5000.0, margin=1.5, checked=True, checks=()):
    found = search.Rows(reference(), index, iq_ua=iq_ua, area_um2=area_um2, checked=checked, checks=list(checks))
    found.margins = {"iq": 2.0, "cmti_quasi_static": margin, "cmti_residual_3sigma": 1.8}
    return found


def check(case, passed=False, corner="tt"):
    return {"corner": corner, "case": case, "passed": passed, "det_high_ns": 0.0, "delay_ns": None}


# limited slew
def test_crossing_between_two_slews():
    assert search.limited_slew(SLEWS, [2.0, 1.0, -1.0]) == pytest.approx(math.exp(math.log(20) + 0.5 * math.log(2)))
    assert search.limited_slew(SLEWS, [2.0, 1.0, -1.0]) == pytest.approx(28.2843, abs=1e-4)


def test_crossing_on_the_first_interval():
    assert search.limited_slew(SLEWS, [3.0, -1.0, -2.0]) == pytest.approx(math.exp(math.log(10) + 0.75 * math.log(2)))


def test_run_out_at_the_first_slew():
    assert search.limited_slew(SLEWS, [0.0, 1.0, 2.0]) == 10.0
    assert search.limited_slew(SLEWS, [-1.0, -2.0, -3.0]) == 10.0


def test_never_run_out():
    assert search.limited_slew(SLEWS, [3.0, 2.0, 1.0]) == 40.0


def test_just_past_zero_on_each_side():
    assert search.limited_slew(SLEWS, [1e-9, -1.0, -2.0]) == pytest.approx(10.0, rel=1e-6)
    assert search.limited_slew(SLEWS, [1e-9, 1.0, 2.0]) == 40.0
    assert search.limited_slew(SLEWS, [-1e-9, 1.0, 2.0]) == 10.0
    assert search.limited_slew(SLEWS, [2.0, 1e-9, -1.0]) == pytest.approx(20.0, rel=1e-6)
    assert search.limited_slew(SLEWS, [2.0, -1e-9, -1.0]) == pytest.approx(20.0, rel=1e-6)
    assert search.limited_slew(SLEWS, [2.0, 1.0, 1e-9]) == 40.0
    assert search.limited_slew(SLEWS, [2.0, 1.0, -1e-9]) == pytest.approx(40.0, rel=1e-6)


def test_first_crossing_counts():
    assert search.limited_slew(SLEWS, [1.0, -1.0, 1.0]) == pytest.approx(math.exp(math.log(10) + 0.5 * math.log(2)))


def test_rows_of_spare_each_have_their_slew():
    found = search.limited_slew(SLEWS, np.array([[[2.0, 1.0, -1.0], [0.0, 1.0, 1.0]], [[3.0, 2.0, 1.0], [1.0, 0.0, -1.0]]]))
    assert found.shape == (2, 2)
    assert found == pytest.approx(np.array([[28.2843, 10.0], [40.0, 20.0]]), abs=1e-4)


# pick
def test_cheaper_iq_picked_in_both_orders():
    cheap, dear = row(0, iq_ua=250.0, area_um2=9000.0), row(1, iq_ua=260.0, area_um2=1000.0)
    assert search.pick([cheap, dear], 1.3) is cheap
    assert search.pick([dear, cheap], 1.3) is cheap


def test_equal_iq_picks_the_smaller_area():
    small, large = row(5, iq_ua=250.2, area_um2=4000.0), row(2, iq_ua=249.9, area_um2=4100.0)
    assert search.pick([small, large], 1.3) is small
    assert search.pick([large, small], 1.3) is small


def test_equal_cost_picks_the_lower_index():
    first, second = row(3), row(7)
    assert search.pick([first, second], 1.3) is first
    assert search.pick([second, first], 1.3) is first


def test_margin_limit():
    below, at = row(0, iq_ua=100.0, margin=1.2999), row(1, iq_ua=290.0, margin=1.3)
    assert search.pick([below, at], 1.3) is at
    assert search.pick([below], 1.3) is None
    assert search.pick([at], 1.3) is at


def test_row_not_checked_is_never_picked():
    unchecked, checked = row(0, iq_ua=100.0, checked=False), row(1, iq_ua=290.0)
    assert search.pick([unchecked, checked], 1.3) is checked
    assert search.pick([unchecked], 1.3) is None


def test_failed_check_is_never_picked():
    failed = row(0, iq_ua=100.0, checks=[check("ramp_rise"), check("edge_fall", passed=True)])
    assert search.pick([failed], 1.3) is None


def test_nothing_to_pick():
    assert search.pick([], 1.3) is None


# best missing
def test_best_missing_prefers_a_checked_row():
    unchecked, checked = row(0, margin=2.0, checked=False), row(1, margin=1.0, checks=[check("ramp_fall")])
    assert search.best_missing([unchecked, checked], 1.3) is checked
    assert search.best_missing([checked, unchecked], 1.3) is checked


def test_best_missing_prefers_fewer_misses():
    one = row(4, margin=1.0)
    two = row(0, margin=1.2, checks=[check("ramp_rise")])
    assert search.best_missing([one, two], 1.3) is one
    assert search.best_missing([two, one], 1.3) is one


def test_best_missing_then_the_greater_least_margin():
    near, far = row(4, margin=1.25), row(0, margin=1.1)
    assert search.best_missing([near, far], 1.3) is near
    assert search.best_missing([far, near], 1.3) is near


def test_best_missing_of_nothing_fails():
    with pytest.raises(search.SearchError, match="no candidate"):
        search.best_missing([], 1.3)


# misses
def test_misses_name_the_case():
    found = row(margin=1.2, checks=[check("ramp_rise", corner="ss_1v60_m40c"), check("edge_fall_in_rise", corner="ff_1v98_m40c"),
                                    check("edge_rise", passed=True)])
    assert found.misses(1.3) == ["cmti_quasi_static: margin 1.20, below 1.3",
                                 "ss_1v60_m40c ramp_rise: false detection",
                                 "ff_1v98_m40c edge_fall_in_rise: no detection"]


@pytest.mark.parametrize("case, word", [("ramp_rise", "false detection"), ("ramp_fall", "false detection"),
                                        ("edge_fall", "no detection"), ("edge_rise", "no detection"),
                                        ("edge_fall_in_rise", "no detection"), ("edge_rise_in_fall", "no detection")])
def test_every_case_has_its_word(case, word):
    assert row(checks=[check(case)]).misses(1.3) == [f"tt {case}: {word}"]


def test_unchecked_row_misses_the_check():
    assert row(checked=False).misses(1.3) == ["transient check not run"]
    assert not row(checked=False).holds(1.3)


# dominated
def test_weaker_on_every_helping_axis_is_dominated():
    failed = replace(reference(), idwn_fingers=8, set1_pull_up_um=4.0, mirror_k=0.375)
    weaker = replace(failed, idwn_fingers=6, set1_pull_up_um=2.0, mirror_k=0.5)
    assert search.dominated(weaker, failed, "ramp_rise")
    assert search.dominated(failed, failed, "ramp_rise")
    assert not search.dominated(failed, weaker, "ramp_rise")


@pytest.mark.parametrize("axis, value", [("idwn_fingers", 10), ("set1_pull_up_um", 6.0), ("mirror_k", 0.25)])
def test_stronger_on_one_helping_axis_is_not_dominated(axis, value):
    failed = replace(reference(), idwn_fingers=8, set1_pull_up_um=4.0, mirror_k=0.375)
    weaker = replace(failed, idwn_fingers=6, set1_pull_up_um=2.0, mirror_k=0.5)
    assert not search.dominated(replace(weaker, **{axis: value}), failed, "ramp_rise")


def test_other_decision_node_is_ignored():
    failed = replace(reference(), iup_fingers=4, set2_pull_down_um=1.5)
    assert search.dominated(replace(failed, iup_fingers=5, set2_pull_down_um=2.0), failed, "ramp_rise")
    assert search.dominated(replace(failed, iup_fingers=2, set2_pull_down_um=1.0), failed, "ramp_rise")
    assert not search.dominated(replace(failed, iup_fingers=5), failed, "ramp_fall")


@pytest.mark.parametrize("value", [2, 4])
def test_axis_that_matters_either_way(value):
    failed = replace(reference(), ccm_m=6 - value)
    assert not search.dominated(replace(failed, ccm_m=value), failed, "ramp_rise")
    assert not search.dominated(replace(failed, ccm_m=value), failed, "edge_rise")


def test_every_case_has_its_directions():
    assert set(search.ROBUST) == set(search.CASE_DETECTS)
    for directions in search.ROBUST.values():
        assert set(directions) <= set(search.AXES)


# worst corners
def corner_checker(order):
    # built without its constructor, which reads the device tables
    checker = object.__new__(search.Check)
    corners = [{"name": "tt", "vdd": 1.8, "temp": 27.0}, {"name": "ss_1v60_m40c", "vdd": 1.6, "temp": -40.0},
               {"name": "ff_1v98_m40c", "vdd": 1.98, "temp": -40.0}, {"name": "sf_1v98_125c", "vdd": 1.98, "temp": 125.0},
               {"name": "fs_1v98_125c", "vdd": 1.98, "temp": 125.0}]
    checker.corners = [corners[lane] for lane in order]
    return checker


FIGURES = {"quasi_rise_vns": [90.0, 70.0, 80.0, 95.0, 99.0], "quasi_fall_vns": [95.0, 85.0, 75.0, 99.0, 97.0],
           "edge_ratio_rise": [3.1, 2.9, 3.5, 3.0, 3.2], "edge_ratio_fall": [5.0, 5.2, 4.8, 5.1, 4.9]}


def ordered_row(order):
    return search.Rows(reference(), 0, figures={name: np.array([values[lane] for lane in order]) for name, values in FIGURES.items()})


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0)])
def test_ramp_and_edge_corners_in_both_orders(order):
    checker = corner_checker(order)
    row = ordered_row(order)
    ramps = {checker.corners[lane]["name"] for lane in checker.ramp_corners(row, count=1)}
    edges = {checker.corners[lane]["name"] for lane in checker.edge_corners(row, count=1)}
    assert ramps == {"ss_1v60_m40c", "ff_1v98_m40c"}
    assert edges == {"ss_1v60_m40c", "ff_1v98_m40c"}


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0)])
def test_samples_run_at_the_top_of_both_spans(order):
    checker = corner_checker(order)
    chosen = {checker.corners[lane]["name"] for lane in checker.sample_corners(ordered_row(order))}
    assert chosen == {"sf_1v98_125c", "fs_1v98_125c"}


# mismatch samples
MISMATCH = {"densities_ua_per_um": [1.0, 20.0], "flavours": {"nfet_01v8": {"geometries": [
    {"l_um": 1.0, "w_um": 10.0, "nf": 1, "sigma_vgs_v": [0.006, 0.004]},
    {"l_um": 1.0, "w_um": 1.0, "nf": 1, "sigma_vgs_v": [0.02, 0.012]}]}}}


def test_sigma_scales_with_the_root_of_the_width():
    from ortolan import devices
    assert devices.spread_v(MISMATCH, "nfet_01v8", 1.0, 40.0, 4, 20.0) == pytest.approx(0.004 / 2)
    assert devices.spread_v(MISMATCH, "nfet_01v8", 1.0, 1.0, 1, 20.0) == pytest.approx(0.012)
    assert devices.spread_v(MISMATCH, "nfet_01v8", 1.0, 1.0, 1, 1.0) == pytest.approx(0.02)


def test_sigma_of_another_length_fails():
    from ortolan import devices
    with pytest.raises(devices.TableError, match="l=4 um"):
        devices.spread_v(MISMATCH, "nfet_01v8", 4.0, 10.0, 1, 20.0)


def test_sigma_of_a_flavour_without_table_fails():
    from ortolan import devices
    with pytest.raises(devices.TableError, match="pfet_01v8"):
        devices.spread_v(MISMATCH, "pfet_01v8", 1.0, 1.0, 1, 20.0)


def sample_checker():
    checker = object.__new__(search.Check)
    checker.mismatch = MISMATCH
    checker.target = type("Target", (), {"seed": 1})()
    return checker


def test_a_sample_is_the_same_die_at_every_corner():
    from ortolan.engine import Circuit, Transistor
    circuit = Circuit(["A"], ["B"], [Transistor("one", "nfet_01v8", 10.0, 1.0, 1, "A", "A", "B", "B"),
                                     Transistor("two", "nfet_01v8", 1.0, 1.0, 1, "A", "A", "B", "B")])
    corner = {"name": "tt", "vdd": 1.8}
    hot = {"name": "sf_1v98_125c", "vdd": 1.98}
    cases = [(0, search.CheckCase("ramp_rise", model_case(corner), False)),
             (0, search.CheckCase("ramp_rise", model_case(corner), False, 0)),
             (1, search.CheckCase("ramp_fall", model_case(hot), False, 0)),
             (1, search.CheckCase("ramp_fall", model_case(hot), False, 1))]
    shifts = sample_checker().threshold_shifts(circuit, cases)
    assert np.all(shifts[0] == 0)
    assert np.array_equal(shifts[1], shifts[2])
    assert not np.array_equal(shifts[2], shifts[3])

    # each draw is the device's sigma times a standard normal of the seed and sample
    draw = np.random.default_rng([1, 0]).standard_normal(2)
    assert shifts[1] == pytest.approx(np.array([0.004, 0.012]) * draw)


def model_case(corner):
    from ortolan import model
    return model.Case(corner, corner["vdd"], 1, 10.0)


def test_a_threshold_shift_acts_as_a_gate_offset(tmp_path):
    from tests.test_margins import CORNER, GAIN_A_PER_V2_UM, THRESHOLD_V, write_square_law
    from ortolan.engine import Circuit, Lanes, Resistor, Transistor
    tables = write_square_law(tmp_path)
    circuit = Circuit(
        ["A"], ["VDDH", "VSSH", "OUT"],
        [Transistor("diode", "nfet_01v8", 8.0, 1.0, 1, "A", "A", "VSSH", "VSSH"),
         Transistor("output", "nfet_01v8", 8.0, 1.0, 1, "OUT", "A", "VSSH", "VSSH")],
        [Resistor("feed", "VDDH", "A")])
    lanes = Lanes(circuit, tables, [CORNER, CORNER], [[1.8, 0.0, 1.8]] * 2, {"feed": [20e3, 20e3]})
    lanes.threshold_shift_v = np.array([[0.0, 0.0], [0.0, 0.05]])
    solved = lanes.settle(np.array([[0.7], [0.7]]))
    gate = solved[1, 0]
    output = lanes.transistor_current(solved, "output")

    # the shifted output runs as if its gate were 50 mV lower
    expected = GAIN_A_PER_V2_UM["nfet_01v8"] / 2 * 8.0 * (gate - 0.05 - THRESHOLD_V["nfet_01v8"]) ** 2
    assert output[1] == pytest.approx(expected, rel=0.02)
    assert output[1] < output[0]


# area
def test_area_grows_with_ccm_m():
    base = base_data()
    two, four = replace(reference(), ccm_m=2), replace(reference(), ccm_m=4)
    small = search.area_um2(space.searched_devices(base, two), two, 2)
    large = search.area_um2(space.searched_devices(base, four), four, 2)
    assert large > small > 0


def test_area_of_the_reference_by_hand():
    base = base_data()
    candidate = reference()
    sized = space.searched_devices(base, candidate)
    devices = sum(entry["w_um"] * (entry["l_um"] + search.DIFFUSION_UM) for cell in sized.values() for entry in cell.values())
    # 8 units in a 2 x 4 core inside a ring of 16 dummies
    assert search.area_um2(sized, candidate, 2) == pytest.approx(24 * 49.0 + devices)


# rows with their own requirement
def test_a_row_is_held_to_its_own_requirement():
    found = row()
    found.margins["iq"] = 1.1
    assert [miss[0] for miss in found.screen_misses(1.3)] == ["iq"]
    found.required = {"iq": 1.05}
    assert found.screen_misses(1.3) == []
    found.margins["iq"] = 1.049
    assert [miss[0] for miss in found.screen_misses(1.3)] == ["iq"]


# cases that failed before
def test_known_cases_are_the_cases_named():
    from ortolan import target
    checker = corner_checker((0, 1, 2, 3, 4))
    checker.target = target.load(ROOT / "specs" / "ccls_rx.yaml")
    found = checker.known_cases([(3, "ramp_rise", 2), (1, "edge_fall_in_rise", -1)])
    assert [(lane, check.name, check.sample) for lane, check in found] == [(3, "ramp_rise", 2), (1, "edge_fall_in_rise", -1)]
    assert found[0][1].case.slew_vns == search.SAMPLE_LEAST_VNS
    assert found[1][1].node == "D1"
    assert found[1][1].case.vcc_v == 1.6
