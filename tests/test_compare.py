import json
import shutil
from pathlib import Path

import pytest

from ortolan import compare

CASES = Path(__file__).resolve().parent / "cases" / "compare"


def copy_cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def test_both_printouts_are_read(tmp_path):
    found = compare.read_figures(CASES / "tt" / "transfer.txt")
    assert found["delay_ns"] == [("vddl=1.6", 0.58674), ("vddl=1.98", 0.54652)]
    assert compare.read_figures(CASES / "tt" / "tripslew.txt")["trip_high_rise_vns"] == [("", 133.748)]


def test_a_figure_is_picked_by_its_supply():
    assert compare.simulated(CASES / "tt", "delay_ns@vddl=1.98", "transfer") == 0.54652
    assert compare.simulated(CASES / "tt", "delay_ns@vddl=1.6", "transfer") == 0.58674


def test_conditions_set_beside_a_corner_are_kept_together(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(
        "transfer ss_1v60_m40c temp=-20.0 vdd=1.65 vddl=1.65: delay_ns=0.91, cmti_dynamic_vns=5\n"
        "transfer ss_1v60_m40c temp=-20.0 vdd=1.65 vddl=1.95: delay_ns=0.87, cmti_dynamic_vns=10\n"
        "row delay, met on the schematic: 0.91 ns (at most 2.5) at ss_1v60_m40c temp=-20.0 vdd=1.65 vddl=1.65\n")
    found = compare.read_figures(path)
    assert found["delay_ns"] == [("temp=-20.0,vdd=1.65,vddl=1.65", 0.91), ("temp=-20.0,vdd=1.65,vddl=1.95", 0.87)]
    assert compare.simulated(tmp_path, "cmti_dynamic_vns@temp=-20.0,vdd=1.65,vddl=1.95", "transfer") == 10


def test_a_figure_printed_twice_without_a_condition_fails(tmp_path):
    folder = copy_cases(tmp_path) / "tt"
    (folder / "hold.txt").write_text("iq_ua = 120\niq_ua = 130\n")
    with pytest.raises(compare.CompareError, match="2 times"):
        compare.simulated(folder, "iq_ua", "hold")


def test_a_garbled_number_fails(tmp_path):
    folder = copy_cases(tmp_path) / "tt"
    (folder / "hold.txt").write_text("hold tt: iq_ua=12x7\n")
    with pytest.raises(compare.CompareError, match="unparsed"):
        compare.read_figures(folder / "hold.txt")


def test_a_missing_or_empty_printout_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="missing"):
        compare.read_figures(tmp_path / "hold.txt")
    (tmp_path / "hold.txt").write_text("ngspice said nothing of use\n")
    with pytest.raises(compare.CompareError, match="no figure"):
        compare.read_figures(tmp_path / "hold.txt")


def test_thirty_percent_either_way():
    assert compare.agree(129.0, 100.0) == (pytest.approx(1.29), True)
    assert compare.agree(131.0, 100.0)[1] is False
    assert compare.agree(71.0, 100.0)[1] is True
    assert compare.agree(69.0, 100.0)[1] is False
    assert compare.agree(100.0, 71.0)[1] is False
    assert compare.agree(100.0, 131.0)[1] is True


def test_a_missing_model_figure_is_a_miss():
    assert compare.agree(None, 1.0) == (None, False)


def test_the_table_of_one_corner():
    rows = compare.compare(CASES / "model.json", CASES, ["tt"])
    by_figure = {row["figure"]: row for row in rows}
    assert by_figure["trip_high_rise_vns"]["within"]
    assert not by_figure["trip_high_fall_vns"]["within"]
    assert by_figure["iq_ua"]["ratio"] == pytest.approx(130.0 / 127.064)
    below = by_figure["glitch_set2_fall20_pct below the supply"]
    assert (below["model"], below["simulated"]) == (pytest.approx(33.0), pytest.approx(39.7))
    assert by_figure["delay_ns@vddl=1.6"]["simulated"] == 0.58674
    assert by_figure["detector2_edges (an edge sets the latch)"]["within"]
    assert "miss" in compare.table(rows)


def test_a_corner_without_a_printout_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "tt" / "hold.txt").unlink()
    with pytest.raises(compare.CompareError, match="missing"):
        compare.compare(folder / "model.json", folder, ["tt"])


def test_a_corner_the_model_did_not_run_fails():
    with pytest.raises(compare.CompareError, match="no corner"):
        compare.compare(CASES / "model.json", CASES, ["sf_1v98_125c"])


def test_an_edge_that_sets_nothing_disagrees_with_a_counted_edge(tmp_path):
    folder = copy_cases(tmp_path)
    document = json.loads((folder / "model.json").read_text())
    document["corners"][0]["edge_sets"]["edge_fall"] = False
    (folder / "model.json").write_text(json.dumps(document))
    rows = compare.compare(folder / "model.json", folder, ["tt"])
    assert not {row["figure"]: row for row in rows}["detector1_edges (an edge sets the latch)"]["within"]
