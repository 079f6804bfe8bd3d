import argparse
import json
import os
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from ortolan import search, size, sizing, space, target

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "specs" / "ccls_rx.yaml"
BASE = ROOT / "design" / "ccls_rx.base.yaml"
CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0},
           {"name": "ss_1v60_m40c", "process": "ss", "vdd": 1.6, "temp": -40.0}]
PASSIVES = {"tt": {"mim_unit_ff": 49.005}, "ss_1v60_m40c": {"mim_unit_ff": 49.9}}


def inputs(base_path=BASE):
    return size.Inputs(target.load(TARGET), size.load_base(base_path), None, PASSIVES, None, CORNERS, base_path)


def figures(iq_ua=(230.0, 210.0), rise=(90.0, 80.0), fall=(85.0, 95.0), residual_rise=(75.0, 70.0), residual_fall=(72.0, 78.0)):
    return {"iq_ua": np.array(iq_ua), "threshold_set1_pct": np.array([62.0, 66.0]), "threshold_set2_pct": np.array([35.0, 31.0]),
            "quasi_rise_vns": np.array(rise), "quasi_fall_vns": np.array(fall),
            "residual_3sigma_rise_vns": np.array(residual_rise), "residual_3sigma_fall_vns": np.array(residual_fall)}


def checks(passed=True):
    return [{"corner": "ss_1v60_m40c", "case": "ramp_rise", "sample": -1, "slew_vns": 65.0, "passed": passed,
             "det_high_ns": 0.0, "delay_ns": None},
            {"corner": "ss_1v60_m40c", "case": "edge_fall", "sample": -1, "slew_vns": 0.0, "passed": True,
             "det_high_ns": 1.25, "delay_ns": 0.812}]


def stub_row(index, candidate, passed=True, **values):
    row = search.Rows(candidate, index, iq_ua=230.0, area_um2=6400.0, figures=figures(**values),
                      checks=checks(passed), checked=True)
    size.screen_margins(row, target.load(TARGET))
    row.margins["delay_to_det"] = 2.5 / 0.812
    return row


def stub_rows(passed=True):
    reference = search.reference_candidate(size.load_base(BASE))
    unchecked = search.Rows(replace(reference, ccm_m=4), 0, iq_ua=260.0, area_um2=7000.0, figures=figures(iq_ua=(260.0, 250.0)))
    size.screen_margins(unchecked, target.load(TARGET))
    shown = stub_row(1, reference, passed)
    return [unchecked, shown], shown if passed else None


def run(monkeypatch, tmp_path, passed=True, **extra):
    rows, chosen = stub_rows(passed)
    monkeypatch.setattr(size, "read_inputs", lambda target_path, base_path, *rest: inputs(base_path))
    monkeypatch.setattr(size, "run_search", lambda given: (rows, chosen, None))
    arguments = argparse.Namespace(target="specs/ccls_rx.yaml", base=str(BASE), tables="build/tables",
                                   limits="signoff/ccls_rx.limits.toml", sizing_out=str(tmp_path / "ccls_rx.sizing.yaml"),
                                   report=str(tmp_path / "reports" / "sizing.md"), second_table=None, json=None, best=None)
    vars(arguments).update(extra)
    return size.main(arguments)


# screen margins
def test_screen_margins_by_hand():
    row = search.Rows(space.candidates()[0], 0, iq_ua=230.0, figures=figures(rise=(90.0, 80.0), fall=(66.0, 95.0)))
    size.screen_margins(row, target.load(TARGET))
    assert row.margins["iq"] == pytest.approx(300 / 230)
    assert row.margins["iq"] == pytest.approx(1.3043, abs=1e-4)
    assert row.margins["cmti_quasi_static"] == pytest.approx(66 / 50)
    assert row.margins["cmti_residual_3sigma"] == pytest.approx(70 / 50)


@pytest.mark.parametrize("rise, fall", [((90.0, 61.0), (70.0, 95.0)), ((70.0, 95.0), (90.0, 61.0))])
def test_least_quasi_slew_over_polarities_and_corners(rise, fall):
    row = search.Rows(space.candidates()[0], 0, iq_ua=300.0, figures=figures(rise=rise, fall=fall, residual_rise=rise,
                                                                             residual_fall=fall))
    size.screen_margins(row, target.load(TARGET))
    assert row.margins["cmti_quasi_static"] == pytest.approx(61 / 50)
    assert row.margins["cmti_residual_3sigma"] == pytest.approx(61 / 50)
    assert row.least_margin == pytest.approx(1.0)


# search walk
class StubScreen:
    rows = []

    def __init__(self, *arguments):
        self.bias = {}

    def evaluate(self, grid):
        return StubScreen.rows


class StubCheck:
    failing = {}
    runs = []

    def __init__(self, *arguments):
        pass

    def all_cases(self, row):
        return ["all"]

    def known_cases(self, keys):
        return list(keys)

    def run(self, candidate, cases):
        StubCheck.runs.append((candidate, "known" if cases != ["all"] else "all"))
        return [{"corner": "ss_1v60_m40c", "case": case, "sample": -1, "slew_vns": 65.0, "passed": False, "det_high_ns": 0.0,
                 "delay_ns": None} for case in StubCheck.failing.get(candidate, [])] + checks()[1:]


def walk(monkeypatch, checked=search.CHECKED_CANDIDATES):
    reference = search.reference_candidate(size.load_base(BASE))
    failed = replace(reference, idwn_fingers=6)
    weaker = replace(reference, idwn_fingers=4)
    stronger = replace(reference, idwn_fingers=10)
    cheapest = replace(reference, ccm_m=4)
    rows = [search.Rows(candidate, index, iq_ua=iq_ua, figures=figures(rise=(rise, 80.0)))
            for index, (candidate, iq_ua, rise) in enumerate([(stronger, 220.0, 90.0), (weaker, 210.0, 90.0),
                                                              (failed, 200.0, 90.0), (cheapest, 100.0, 64.0)])]
    StubScreen.rows, StubCheck.failing, StubCheck.runs = rows, {failed: ["ramp_rise"]}, []
    monkeypatch.setattr(search, "Screen", StubScreen)
    monkeypatch.setattr(search, "Check", StubCheck)
    _, chosen, _ = size.run_search(inputs(), checked=checked)
    return rows, chosen


def test_search_checks_in_order_of_cost_and_skips_the_dominated(monkeypatch):
    rows, chosen = walk(monkeypatch)
    stronger, weaker, failed, cheapest = rows
    assert chosen is stronger
    # the case that failed runs first, alone, for the next candidate
    assert StubCheck.runs == [(failed.candidate, "all"), (stronger.candidate, "known"), (stronger.candidate, "all")]
    assert weaker.skipped and not weaker.checked
    assert not cheapest.checked
    assert cheapest.margins["cmti_quasi_static"] == pytest.approx(64 / 50)
    assert stronger.margins["delay_to_det"] == pytest.approx(2.5 / 0.812)


def test_search_stops_at_the_count(monkeypatch):
    rows, chosen = walk(monkeypatch, checked=1)
    assert chosen is None
    assert StubCheck.runs == [(rows[2].candidate, "all")]
    assert search.best_missing(rows, 1.3) is rows[2]


# generated sizing
def test_generated_sizing_text():
    given = inputs()
    _, chosen = stub_rows()
    text = size.generated_sizing(given, chosen, "python3 -m ortolan size specs/ccls_rx.yaml")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by python3 -m ortolan size specs/ccls_rx.yaml; do not edit.")
    assert str(TARGET) in lines[0]
    assert "design/ccls_rx.base.yaml" in lines[1]
    parsed = sizing.parse(yaml.safe_load(text), "generated")
    assert parsed.device("rx_path", "M2").w_um == 15
    assert parsed.capacitors.cset_units == given.cset_units == 2
    assert text == size.generated_sizing(inputs(), stub_rows()[1], "python3 -m ortolan size specs/ccls_rx.yaml")


# the command
def test_main_writes_the_same_files_twice(monkeypatch, tmp_path, capsys):
    # the report names the CPU seconds of the run, which differ from run to run, so its
    # lines that carry them are left out of the comparison
    def volatile(line):
        return "of CPU" in line or "s for the search" in line

    found = []
    for _ in range(2):
        assert run(monkeypatch, tmp_path, json=str(tmp_path / "size.json")) == 0
        sizing_text = (tmp_path / "ccls_rx.sizing.yaml").read_bytes()
        report = (tmp_path / "reports" / "sizing.md").read_text()
        found.append((sizing_text, [line for line in report.splitlines() if not volatile(line)],
                      (tmp_path / "size.json").read_bytes()))
    assert found[0] == found[1]

    sizing_text, report, summary = found[0]
    sizing.parse(yaml.safe_load(sizing_text), "written")
    assert "| cmti_quasi_static | 1.60 | 1.3 |" in report
    assert "| iq | 1.30 | 1.05 |" in report
    assert "| ss_1v60_m40c | edge_fall | - | held | 1.25 | 0.812 |" in report
    assert json.loads(summary)["held"] is True
    assert "chosen: k 0.375" in capsys.readouterr().out


def test_main_appends_the_second_table(monkeypatch, tmp_path):
    table = tmp_path / "second_target.md"
    table.write_text("## Second target\n\nA table.\n")
    assert run(monkeypatch, tmp_path, second_table=str(table)) == 0
    assert (tmp_path / "reports" / "sizing.md").read_text().endswith("\n## Second target\n\nA table.\n")


def test_main_refuses_a_missing_second_table(monkeypatch, tmp_path):
    with pytest.raises(size.SizeError, match="absent.md: table of the second target not found"):
        run(monkeypatch, tmp_path, second_table=str(tmp_path / "absent.md"))
    assert not (tmp_path / "ccls_rx.sizing.yaml").exists()


def test_no_row_holds(monkeypatch, tmp_path, capsys):
    kept = tmp_path / "ccls_rx.sizing.yaml"
    kept.write_text("# an earlier sizing\n")
    os.utime(kept, ns=(1_600_000_000_000_000_000, 1_600_000_000_000_000_000))
    assert run(monkeypatch, tmp_path, passed=False) == 2
    assert kept.read_text() == "# an earlier sizing\n"
    assert kept.stat().st_mtime_ns == 1_600_000_000_000_000_000
    out = capsys.readouterr().out
    assert "no sizing holds every row by 1.3" in out
    assert "miss: ss_1v60_m40c ramp_rise: false detection" in out
    report = (tmp_path / "reports" / "sizing.md").read_text()
    assert "the sizing file was left as it was" in report
    assert "- ss_1v60_m40c ramp_rise: false detection" in report


def test_header_names_the_base_read(monkeypatch, tmp_path):
    other = tmp_path / "other.base.yaml"
    shutil.copy(BASE, other)
    assert run(monkeypatch, tmp_path, base=str(other)) == 0
    assert "other.base.yaml" in (tmp_path / "ccls_rx.sizing.yaml").read_text().splitlines()[1]


# base file
def test_missing_base(tmp_path):
    with pytest.raises(size.SizeError, match="absent.yaml: base file not found"):
        size.load_base(tmp_path / "absent.yaml")


def test_garbled_base(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("cells: {rx_path: [M1\n")
    with pytest.raises(size.SizeError, match="garbled.yaml: not valid YAML"):
        size.load_base(path)


def test_base_not_a_mapping(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- M1\n- M2\n")
    with pytest.raises(size.SizeError, match="expected a mapping"):
        size.load_base(path)


def test_base_without_a_searched_device(tmp_path):
    data = yaml.safe_load(BASE.read_text())
    del data["cells"]["comp_input"]["MPK"]
    path = tmp_path / "short.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(size.SizeError, match="short.yaml: cell comp_input of the base file has no MPK"):
        size.load_base(path)


def test_passives_without_the_unit():
    with pytest.raises(size.SizeError, match="no MIM unit at tt"):
        size.Inputs(target.load(TARGET), size.load_base(BASE), None, {"ss_1v60_m40c": {"mim_unit_ff": 49.9}}, None, CORNERS)


def test_best_found_is_written_only_where_asked(monkeypatch, tmp_path):
    sizing_file = tmp_path / "ccls_rx.sizing.yaml"
    best = tmp_path / "best" / "ccls_rx.sizing.yaml"
    assert run(monkeypatch, tmp_path, passed=False, best=str(best)) == 2
    assert not sizing_file.exists()
    lines = best.read_text().splitlines()
    assert lines[2] == "# No candidate held every row; this is the best found, and it misses:"
    assert "false detection" in lines[3]
    sizing.parse(yaml.safe_load(best.read_text()), "best")


# the search itself, on the full tables of make tables, which CI does not build (make test-tables runs it)
TABLES = ROOT / "build" / "tables"


def search_once(tmp_path, target_path, name):
    arguments = argparse.Namespace(target=str(target_path), base=str(BASE), tables=str(TABLES),
                                   limits=str(ROOT / "signoff" / "ccls_rx.limits.toml"),
                                   sizing_out=str(tmp_path / name / "ccls_rx.sizing.yaml"),
                                   report=str(tmp_path / name / "sizing.md"), second_table=None,
                                   json=str(tmp_path / name / "size.json"), best=None)
    return size.main(arguments), tmp_path / name


@pytest.mark.tables
def test_two_searches_write_the_same_sizing(tmp_path):
    first = search_once(tmp_path, TARGET, "first")
    second = search_once(tmp_path, TARGET, "second")
    assert first[0] == second[0] == 0
    assert (first[1] / "ccls_rx.sizing.yaml").read_bytes() == (second[1] / "ccls_rx.sizing.yaml").read_bytes()
    assert (first[1] / "size.json").read_bytes() == (second[1] / "size.json").read_bytes()


@pytest.mark.tables
def test_a_target_just_past_what_the_grid_holds(tmp_path):
    # the chosen sizing's least quasi-static slew over the margin is the most that any
    # candidate of the grid can hold; a target a little above every candidate's is refused
    rows, _, _ = size.run_search(size.read_inputs(TARGET, BASE, TABLES))
    reach = max(min(row.figures["quasi_rise_vns"].min(), row.figures["quasi_fall_vns"].min()) for row in rows)
    data = yaml.safe_load(TARGET.read_text())
    data["cmti_vns"] = round(float(reach) / data["margin"] * 1.01, 3)
    path = tmp_path / "past.yaml"
    path.write_text(yaml.safe_dump(data))
    code, folder = search_once(tmp_path, path, "past")
    assert code == 2
    assert not (folder / "ccls_rx.sizing.yaml").exists()
