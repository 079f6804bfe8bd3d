import math
import subprocess
import sys
from pathlib import Path

import pytest

from ortolan import cli, reference

ROOT = Path(__file__).resolve().parent.parent


def test_three_milliamps_through_100_ff_is_30_v_per_ns():
    assert reference.edge_slew_vns(3e-3, 100e-15) == pytest.approx(30.0)
    assert reference.edge_slew_vns(4e-3, 100e-15) == pytest.approx(40.0)


def test_100_ff_at_130_v_per_ns_is_13_ma():
    assert reference.common_mode_a(100e-15, 130.0) == pytest.approx(13e-3)
    assert reference.coupled_current_a(100e-15, 130.0) == pytest.approx(13e-3)


def test_fom1_of_the_reference_is_0_0245():
    assert round(reference.fom1(5.88, 0.4, 600.0), 4) == 0.0245
    assert reference.relative_difference(0.0245, 0.0246) == pytest.approx(-0.1 / 24.6)


def test_a_doubled_capacitance_doubles_the_current():
    assert reference.common_mode_a(200e-15, 130.0) == pytest.approx(26e-3)
    assert reference.common_mode_a(200e-15, 130.0) != pytest.approx(13e-3)
    assert reference.edge_slew_vns(3e-3, 200e-15) == pytest.approx(15.0)


def test_swapped_arguments_give_other_figures():
    assert reference.edge_slew_vns(100e-15, 3e-3) != pytest.approx(30.0)
    assert reference.fom1(0.4, 5.88, 600.0) != pytest.approx(0.0245)
    assert reference.fom1(5.88, 0.8, 600.0) == pytest.approx(0.01225)
    assert reference.linear_edge_slew_vns(0.125, 1.6) != pytest.approx(12.8)


def test_own_edge_slew_at_both_supplies():
    assert reference.linear_edge_slew_vns(1.6, 0.125) == pytest.approx(12.8)
    assert reference.linear_edge_slew_vns(1.98, 0.125) == pytest.approx(15.84)


def test_range_difference_just_past_each_limit():
    assert reference.range_difference(2.97e-3, 3e-3, 4e-3) == pytest.approx(-0.01)
    assert reference.range_difference(3e-3, 3e-3, 4e-3) == 0.0
    assert reference.range_difference(4e-3, 3e-3, 4e-3) == 0.0
    assert reference.range_difference(4.04e-3, 3e-3, 4e-3) == pytest.approx(0.01)
    with pytest.raises(reference.CheckError):
        reference.range_difference(3.5e-3, 4e-3, 3e-3)
    with pytest.raises(reference.CheckError):
        reference.range_difference(None, 3e-3, 4e-3)


@pytest.mark.parametrize("bad", [0, 0.0, -100e-15, None, "100e-15", math.nan, math.inf, True])
def test_a_bad_input_fails(bad):
    for call in (lambda: reference.common_mode_a(bad, 130.0), lambda: reference.common_mode_a(100e-15, bad),
                 lambda: reference.edge_slew_vns(bad, 100e-15), lambda: reference.edge_slew_vns(3e-3, bad),
                 lambda: reference.linear_edge_slew_vns(bad, 0.125), lambda: reference.linear_edge_slew_vns(1.6, bad),
                 lambda: reference.fom1(bad, 0.4, 600.0), lambda: reference.fom1(5.88, bad, 600.0),
                 lambda: reference.fom1(5.88, 0.4, bad), lambda: reference.relative_difference(0.0245, bad)):
        with pytest.raises(reference.CheckError):
            call()


def test_a_missing_figure_fails_before_any_arithmetic():
    for bad in (None, "0.0245", math.nan):
        with pytest.raises(reference.CheckError):
            reference.relative_difference(bad, 0.0246)


def test_a_missing_input_fails():
    with pytest.raises(TypeError):
        reference.fom1(5.88, 0.4)


def test_the_command_prints_the_three_checks(capsys):
    assert cli.main(["reference"]) == 0
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if line.startswith("|")]
    assert lines[0] == "| Check | Reference | Computed | Difference |"
    assert len(lines) == 2 + 6
    assert "| edge slew of 3 mA through 100 fF | 3 mA, 100 fF | 30 V/ns |" in out
    assert "| edge slew of 4 mA through 100 fF | 4 mA, 100 fF | 40 V/ns |" in out
    assert "12.8 V/ns, 1.28 mA" in out
    assert "15.8 V/ns, 1.58 mA" in out
    assert "| ICM at 130 V/ns through 100 fF | 130 V/ns CMTI static | 13 mA |" in out
    assert "0.4 um high-voltage CMOS" in out
    assert "| 0.0246 ns/(um V) | 0.0245 ns/(um V) | -0.407 % |" in out


def test_the_command_fails_on_a_non_positive_figure(monkeypatch, capsys):
    monkeypatch.setattr(reference, "CAPACITANCE_F", 0.0)
    assert cli.main(["reference"]) == 1
    captured = capsys.readouterr()
    assert "ortolan: capacitance_f must be positive" in captured.err
    assert "|" not in captured.out


def test_the_command_fails_on_a_missing_figure(monkeypatch, capsys):
    monkeypatch.setattr(reference, "EDGE_NS", None)
    assert cli.main(["reference"]) == 1
    assert "edge_ns must be a number" in capsys.readouterr().err


def test_the_module_runs_as_a_command():
    done = subprocess.run([sys.executable, "-m", "ortolan", "reference"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "FOM1" in done.stdout
