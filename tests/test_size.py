import argparse
import json
import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from ortolan import devices, search, size, sizing, space, tables, target
from tests.test_tables import PassiveRuns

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
    arguments = argparse.Namespace(target="specs/ccls_rx.yaml", base=str(BASE), tables="build/tables", jobs=1,
                                   sizing_out=str(tmp_path / "ccls_rx.sizing.yaml"),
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
    assert row.required == {"iq": 1.05, "cmti_quasi_static": 1.3, "cmti_residual_3sigma": 1.3}


def test_screen_margins_ask_the_defaults_of_a_target_without_margins(tmp_path):
    path = tmp_path / "plain.yaml"
    path.write_text("cmti_vns: 50\nsupply_v: [1.6, 1.98]\ntemperature_c: [-40, 125]\ncapacitor_ff: 100\ncmti_margin: 1.02\n")
    row = search.Rows(space.candidates()[0], 0, iq_ua=290.0, figures=figures(rise=(52.0, 80.0), fall=(66.0, 95.0),
                                                                             residual_rise=(75.0, 70.0)))
    size.screen_margins(row, target.load(path))
    assert row.required == {"iq": 1.05, "cmti_quasi_static": 1.02, "cmti_residual_3sigma": 1.02}
    # 300 / 290 is below the default of iq, 52 / 50 above the target's own cmti_margin
    assert [miss[0] for miss in row.screen_misses(1.06)] == ["iq"]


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
    grids = []

    def __init__(self, *arguments):
        self.bias = {}

    def evaluate(self, grid):
        StubScreen.grids.append(grid["input_scale"])
        return [row for row in StubScreen.rows if row.candidate.input_scale in grid["input_scale"]]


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
    StubScreen.rows, StubScreen.grids, StubCheck.failing, StubCheck.runs = rows, [], {failed: ["ramp_rise"]}, []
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
    assert stronger.required["delay_to_det"] == 1.3
    assert "delay_to_det" not in cheapest.required


def test_search_stops_at_the_count(monkeypatch):
    rows, chosen = walk(monkeypatch, checked=1)
    assert chosen is None
    assert StubCheck.runs == [(rows[2].candidate, "all")]
    assert search.best_missing(rows, 1.3) is rows[2]
    # the grid's wider stage is walked too, and holds no candidate of the stub
    assert StubScreen.grids == [(1,), (2,)]


def test_a_wider_stage_is_walked_only_where_the_narrower_holds_nothing(monkeypatch):
    reference = search.reference_candidate(size.load_base(BASE))
    narrow = replace(reference, idwn_fingers=6)
    wide = replace(reference, idwn_fingers=6, input_scale=2)
    cheaper_wide = replace(reference, ccm_m=4, input_scale=2)
    rows = [search.Rows(candidate, index, iq_ua=iq_ua, figures=figures(rise=(90.0, 80.0)))
            for index, (candidate, iq_ua) in enumerate([(narrow, 220.0), (wide, 220.0), (cheaper_wide, 100.0)])]
    monkeypatch.setattr(search, "Screen", StubScreen)
    monkeypatch.setattr(search, "Check", StubCheck)

    # the narrow stage holds: the cheaper candidate of the wide stage is never screened
    StubScreen.rows, StubScreen.grids, StubCheck.failing, StubCheck.runs = rows, [], {}, []
    walked, chosen, _ = size.run_search(inputs())
    assert chosen is rows[0]
    assert StubScreen.grids == [(1,)]
    assert walked == [rows[0]]

    # the narrow stage fails: the wide stage is walked in order of cost
    StubScreen.rows, StubScreen.grids, StubCheck.failing, StubCheck.runs = rows, [], {narrow: ["ramp_rise"]}, []
    for row in rows:
        row.checked, row.checks = False, []
    walked, chosen, _ = size.run_search(inputs())
    assert chosen is rows[2]
    assert StubScreen.grids == [(1,), (2,)]
    assert walked == rows
    assert [run[0] for run in StubCheck.runs] == [narrow, cheaper_wide]


def test_stages_run_narrowest_first():
    assert [grid["input_scale"] for grid in size.stages({**space.GRID, "input_scale": (2, 1)})] == [(1,), (2,)]
    assert all(grid["mirror_k"] == space.GRID["mirror_k"] for grid in size.stages(space.GRID))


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
    assert "| tt | tt | 1.8 | 27 | typical |" in report
    assert "| ss_1v60_m40c | ss | 1.6 | -40 | typical |" in report
    assert "| delay_to_det | delay against the transfer bench | 0.67 to 0.71 of the bench | 1.49 | 1.3 | target |" in " ".join(report)
    assert "| transient ramps | rising trip slew against the trip-slew bench | within 6 % | 1.06 | 1.3 | target |" in " ".join(report)
    assert "| 1.05 | 1.05 | target | hold bench at fs_1v98_125c, the corner of greatest iq" in " ".join(report)
    assert "| 1.06 | 1.3 | target | make margins-check at commit 57165f2" in " ".join(report)
    assert "| ss_1v60_m40c | edge_fall | - | held | 1.25 | 0.812 |" in report
    assert json.loads(summary)["held"] is True
    assert "chosen: k 0.375" in capsys.readouterr().out


def test_main_appends_the_second_table(monkeypatch, tmp_path):
    table = tmp_path / "second_target.md"
    table.write_text("## Second target\n\nA table.\n")
    other = tmp_path / "wide_target.md"
    other.write_text("## Wide target\n\nAnother table.\n")
    assert run(monkeypatch, tmp_path, second_table=[str(table), str(other)]) == 0
    assert (tmp_path / "reports" / "sizing.md").read_text().endswith(
        "\n## Second target\n\nA table.\n\n## Wide target\n\nAnother table.\n")


def test_main_refuses_a_missing_second_table(monkeypatch, tmp_path):
    with pytest.raises(size.SizeError, match="absent.md: table of the second target not found"):
        run(monkeypatch, tmp_path, second_table=[str(tmp_path / "absent.md")])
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


# device tables and passives on demand
NARROW = ROOT / "tests" / "cases" / "targets" / "narrow.yaml"
COLD = ROOT / "tests" / "cases" / "targets" / "cold.yaml"
LIMITS = ROOT / "signoff" / "ccls_rx.limits.toml"
OLD_NS = 1_000_000_000_000_000_000


# stands in for the interpreter of the Makefile's rule of the device tables: given
# -m ortolan.tables device BASE FLAVOUR POINT OUT ..., it logs the flavour and point and
# writes OUT, or fails at the points listed in FAILING
STAND_IN = """#!/bin/sh
echo "$5 $6" >> "$(dirname "$0")/built.log"
case " $(cat "$(dirname "$0")/failing") " in *" $6 "*) echo "ortolan.tables: ngspice failed at $6" >&2; exit 1;; esac
mkdir -p "$(dirname "$7")" && printf 'table\\n' > "$7"
"""


class Builder:
    """The stand-in interpreter, set as the one that the sizer gives make, and the tables
    that it was asked for."""

    def __init__(self, folder, monkeypatch, failing=()):
        folder.mkdir(parents=True, exist_ok=True)
        self.script = folder / "python"
        self.script.write_text(STAND_IN)
        self.script.chmod(0o755)
        (folder / "failing").write_text(" ".join(failing))
        self.log = folder / "built.log"
        monkeypatch.setattr(size, "PYTHON", str(self.script))

    @property
    def built(self):
        if not self.log.is_file():
            return []
        return [tuple(line.split()) for line in self.log.read_text().splitlines()]


@pytest.fixture()
def tabulated(tmp_path):
    """A tables folder that holds every table of the limits' corners, and a copy of the base."""
    base = tmp_path / "ccls_rx.base.yaml"
    shutil.copy(BASE, base)
    folder = tmp_path / "tables"
    for point in tables.process_points(tables.limits_corners(LIMITS)):
        for flavour in devices.FLAVOURS:
            (folder / flavour).mkdir(parents=True, exist_ok=True)
            (folder / flavour / f"{point}.npz").write_bytes(b"table\n")
    for name in ("passives.json", "mismatch.json"):
        shutil.copy(ROOT / "tests" / "cases" / "tables" / name, folder / name)
    return folder, base


def cold_points():
    return search_points(COLD)


def search_points(path):
    from ortolan import margins
    return margins.points(target.corners(target.load(path)))


def test_table_command_runs_the_makefile_rule(tabulated, monkeypatch):
    folder, base = tabulated
    command = size.table_command([("ss", -20.0)], base, folder, 3)
    assert command[:6] == ["make", "-C", str(ROOT), "--no-print-directory", "-j3", "tables-at"]
    dry = subprocess.run(command[:3] + ["-n"] + command[3:], capture_output=True, text=True, check=True).stdout.split("\n")
    assert [line.split()[1:] for line in dry if line.strip() and line != ":"] == [
        ["-m", "ortolan.tables", "device", str(base), flavour, "ss_m20", str(folder / flavour / "ss_m20.npz"),
         "--also", "tests/cases/ccls_rx_466f310.sizing.yaml", "--space", str(base)]
        for flavour in devices.FLAVOURS]


def test_a_temperature_not_tabulated_is_built_once(tabulated, monkeypatch, tmp_path):
    folder, base = tabulated
    builder = Builder(tmp_path / "stand_in", monkeypatch)
    size.build_tables(cold_points(), base, folder, 3)
    expected = sorted((flavour, f"{process}_m20") for process in ("ff", "fs", "sf", "ss", "tt") for flavour in devices.FLAVOURS)
    assert sorted(builder.built) == expected
    assert all((folder / flavour / f"{point}.npz").is_file() for flavour, point in expected)

    size.build_tables(cold_points(), base, folder, 3)
    assert len(builder.built) == 20


def test_a_stale_table_is_built_again(tabulated, monkeypatch, tmp_path):
    folder, base = tabulated
    builder = Builder(tmp_path / "stand_in", monkeypatch)
    old = folder / "pfet_01v8" / "sf_125.npz"
    os.utime(old, ns=(OLD_NS, OLD_NS))
    size.build_tables(search_points(TARGET), base, folder, 2)
    assert builder.built == [("pfet_01v8", "sf_125")]
    assert old.stat().st_mtime_ns > base.stat().st_mtime_ns

    later = max(path.stat().st_mtime_ns for path in folder.rglob("*.npz")) + 1_000_000_000
    os.utime(base, ns=(later, later))
    size.build_tables(search_points(TARGET), base, folder, 4)
    assert len(builder.built) == 1 + 44


def test_a_missing_base_fails(tabulated, monkeypatch, tmp_path):
    folder, base = tabulated
    builder = Builder(tmp_path / "stand_in", monkeypatch)
    with pytest.raises(size.SizeError, match=r"device tables not built .*absent\.yaml"):
        size.build_tables(cold_points(), tmp_path / "absent.yaml", folder, 2)
    assert builder.built == []


def test_a_failed_table_fails_with_its_point(tabulated, monkeypatch, tmp_path):
    folder, base = tabulated
    Builder(tmp_path / "stand_in", monkeypatch, failing={"ss_m20"})
    with pytest.raises(size.SizeError, match=r"(?s)device tables not built .*ngspice failed at ss_m20.*ss_m20\.npz"):
        size.build_tables(cold_points(), base, folder, 1)
    assert not list(folder.rglob("ss_m20.npz"))


def test_a_failed_table_writes_nothing_else(tabulated, monkeypatch, tmp_path):
    folder, base = tabulated
    Builder(tmp_path / "stand_in", monkeypatch, failing={"tt_m20"})
    arguments = argparse.Namespace(target=str(COLD), base=str(base), tables=str(folder), jobs=2,
                                   sizing_out=str(tmp_path / "out" / "ccls_rx.sizing.yaml"),
                                   report=str(tmp_path / "out" / "sizing.md"), second_table=None,
                                   json=str(tmp_path / "out" / "size.json"), best=str(tmp_path / "out" / "best.yaml"))
    with pytest.raises(size.SizeError, match="tt_m20"):
        size.main(arguments)
    assert not (tmp_path / "out").exists()
    assert not (folder / "passives").exists()


def test_inputs_of_a_target_off_the_limits(tabulated, monkeypatch, tmp_path):
    folder, base = tabulated
    builder = Builder(tmp_path / "stand_in", monkeypatch)
    runs = PassiveRuns()
    monkeypatch.setattr(tables, "simulate", runs)
    monkeypatch.setattr(devices, "load", lambda tables_folder, points: ("tables of", tuple(points)))
    given = size.read_inputs(NARROW, base, folder, 2, "python3 -m ortolan size narrow.yaml")
    names = [corner["name"] for corner in given.corners]
    assert list(given.passives) == names
    assert given.passives["tt"]["mim_unit_ff"] == 49.005
    assert given.passives["fs_1v95_100c"]["bias_resistor_ohm"] == 28000
    assert given.tables == ("tables of", tuple(search_points(NARROW)))
    assert len(builder.built) == 4 * 10
    assert len(runs.decks) == 6

    size.read_inputs(NARROW, base, folder, 2, "python3 -m ortolan size narrow.yaml")
    assert (len(builder.built), len(runs.decks)) == (40, 6)


def stub_report(path):
    """The sizing report of a target with a stub candidate that holds at every one of its corners."""
    made = target.corners(target.load(path))
    given = size.Inputs(target.load(path), size.load_base(BASE), None, {corner["name"]: {"mim_unit_ff": 49.0} for corner in made},
                        None, made)
    _, chosen = stub_rows()
    chosen.figures = {name: np.full(len(made), values[0]) for name, values in chosen.figures.items()}
    return size.report(given, [chosen], chosen, None, 1.0, f"python3 -m ortolan size {path.name}")


def test_report_names_the_corners_and_where_each_margin_comes_from(tmp_path):
    path = tmp_path / "plain.yaml"
    path.write_text(NARROW.read_text() + "delay_margin: 2\n")
    text = stub_report(path)
    assert "| tt_rclow_1v95_m20c | tt | 1.95 | -20 | low |" in text
    assert "reaches below" not in text
    assert "| ss_1v65_100c | ss | 1.65 | 100 | typical |" in text
    assert "| iq | iq against the hold bench | within 5 % | 1.05 | 1.05 | default |" in text
    assert "| cmti_quasi_static | rising trip slew against the trip-slew bench | within 6 % | 1.06 | 1.06 | default |" in text
    assert "| delay_to_det | delay against the transfer bench | 0.67 to 0.71 of the bench | 1.49 | 2 | target |" in text


def test_capacitor_units_of_a_typical_corner_off_the_nominal(tmp_path):
    path = tmp_path / "warm.yaml"
    path.write_text(NARROW.read_text().replace("[-20, 100]", "[50, 100]"))
    made = target.corners(target.load(path))
    given = size.Inputs(target.load(path), size.load_base(BASE), None, {"tt_1v80_50c": {"mim_unit_ff": 49.0}}, None, made)
    assert (given.typical, given.unit_ff) == ("tt_1v80_50c", 49.0)
    with pytest.raises(size.SizeError, match="no MIM unit at tt_1v80_50c"):
        size.Inputs(target.load(path), size.load_base(BASE), None, {"tt": {"mim_unit_ff": 49.0}}, None, made)


# the search itself, on the full tables of make tables, which CI does not build (make test-tables runs it)
TABLES = ROOT / "build" / "tables"


def search_once(tmp_path, target_path, name):
    arguments = argparse.Namespace(target=str(target_path), base=str(BASE), tables=str(TABLES), jobs=None,
                                   sizing_out=str(tmp_path / name / "ccls_rx.sizing.yaml"),
                                   report=str(tmp_path / name / "sizing.md"), second_table=None,
                                   json=str(tmp_path / name / "size.json"), best=None)
    return size.main(arguments), tmp_path / name


@pytest.mark.tables
def test_two_searches_write_the_same_sizing(tmp_path, monkeypatch):
    # the target is named as make size names it, so that the header matches the committed file
    monkeypatch.chdir(ROOT)
    first = search_once(tmp_path, Path("specs") / "ccls_rx.yaml", "first")
    second = search_once(tmp_path, Path("specs") / "ccls_rx.yaml", "second")
    assert first[0] == second[0] == 0
    assert (first[1] / "ccls_rx.sizing.yaml").read_bytes() == (second[1] / "ccls_rx.sizing.yaml").read_bytes()
    assert (first[1] / "size.json").read_bytes() == (second[1] / "size.json").read_bytes()
    assert (first[1] / "ccls_rx.sizing.yaml").read_bytes() == (ROOT / "design" / "ccls_rx.sizing.yaml").read_bytes()


@pytest.mark.tables
def test_a_target_without_margins_is_sized(tmp_path):
    code, folder = search_once(tmp_path, ROOT / "specs" / "fast_100ff.yaml", "fast")
    assert code == 0
    assert json.loads((folder / "size.json").read_text())["held"] is True


@pytest.mark.tables
def test_the_second_target_at_the_old_margins_needs_the_wider_stage(tmp_path):
    code, folder = search_once(tmp_path, ROOT / "tests" / "cases" / "targets" / "second_200ff_margin13.yaml", "tight")
    assert code == 0
    assert json.loads((folder / "size.json").read_text())["candidate"]["input_scale"] == 2


@pytest.mark.tables
def test_a_target_just_past_what_the_grid_holds(tmp_path):
    # the chosen sizing's least quasi-static slew over the margin is the most that any
    # candidate of the grid can hold; a target a little above every candidate's is refused
    rows, _, _ = size.run_search(size.read_inputs(TARGET, BASE, TABLES))
    reach = max(min(row.figures["quasi_rise_vns"].min(), row.figures["quasi_fall_vns"].min()) for row in rows)
    data = yaml.safe_load(TARGET.read_text())
    data["cmti_vns"] = round(float(reach) / data["cmti_margin"] * 1.01, 3)
    path = tmp_path / "past.yaml"
    path.write_text(yaml.safe_dump(data))
    code, folder = search_once(tmp_path, path, "past")
    assert code == 2
    assert not (folder / "ccls_rx.sizing.yaml").exists()


@pytest.mark.parametrize("supply, marked", [([1.59, 1.98], True), ([1.6, 1.98], False)])
def test_a_supply_below_the_compared_range_is_marked(tmp_path, supply, marked):
    path = tmp_path / "low.yaml"
    path.write_text(f"cmti_vns: 20\nsupply_v: [{supply[0]}, {supply[1]}]\ntemperature_c: [-40, 125]\ncapacitor_ff: 100\n")
    text = stub_report(path)
    assert ("The supply span reaches below 1.6 V" in text) == marked
