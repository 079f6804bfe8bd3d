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
@pytest.mark.parametrize("order, expected", [((0, 1, 2), ["ss_1v60_m40c", "ff_1v98_m40c"]),
                                             ((2, 1, 0), ["ff_1v98_m40c", "ss_1v60_m40c"])])
def test_worst_corners_in_both_orders(order, expected):
    figures = {"quasi_rise_vns": [90.0, 70.0, 80.0], "quasi_fall_vns": [95.0, 85.0, 75.0],
               "threshold_set1_pct": [60.0, 66.0, 63.0], "threshold_set2_pct": [33.0, 30.0, 36.0]}
    # built without its constructor, which reads the device tables
    checker = object.__new__(search.Check)
    checker.corners = [{"name": name} for name in ("tt", "ss_1v60_m40c", "ff_1v98_m40c")]
    checker.corners = [checker.corners[lane] for lane in order]
    found = search.Rows(reference(), 0, figures={name: np.array([values[lane] for lane in order])
                                                   for name, values in figures.items()})
    chosen = [checker.corners[lane]["name"] for lane in checker.worst_corners(found, count=1)]
    assert chosen == expected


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
