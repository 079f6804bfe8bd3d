import subprocess
import sys
from pathlib import Path

import pytest

from layout import matching
from tests.cases import matching_cases as cases

ROOT = Path(__file__).resolve().parents[1]

SYMMETRIC = "DAABBAAD"
OFF_CENTRE = "DAAAABBAAD"
EIGHT_AND_TWO = "DAAAABBAAAAD"


def offsets(tmp_path, pattern, pairs=(("M1", "M2"),), devices=cases.DEVICES, **options):
    gds = cases.write_row(tmp_path / "pair.gds", pattern, **options)
    return matching.pair_offsets(gds, devices, list(pairs))


def run(*arguments):
    command = [sys.executable, "-m", "layout.matching", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_symmetric_pattern_passes(tmp_path):
    result, = offsets(tmp_path, SYMMETRIC)
    assert (result.first_fingers, result.second_fingers) == (4, 2)
    assert result.offset_um == 0
    assert result.pitch_um == pytest.approx(cases.PITCH_UM)
    assert result.limit_um == pytest.approx(cases.PITCH_UM / 2)
    assert result.ok


def test_every_gate_is_a_finger_and_the_resistor_none(tmp_path):
    gds = cases.write_row(tmp_path / "pair.gds", SYMMETRIC)
    layout, cell = matching.read_top(gds)
    assert len(matching.extract_fingers(layout, cell)) == len(SYMMETRIC)


def test_pattern_off_centre_fails(tmp_path):
    result, = offsets(tmp_path, OFF_CENTRE)
    assert result.offset_um == pytest.approx(4 / 3 * cases.PITCH_UM)
    assert not result.ok


@pytest.mark.parametrize("pattern", [SYMMETRIC, OFF_CENTRE, EIGHT_AND_TWO])
def test_order_of_the_pair_keeps_the_offset(tmp_path, pattern):
    forward, backward = offsets(tmp_path, pattern, pairs=[("M1", "M2"), ("M2", "M1")])
    assert forward.offset_um == backward.offset_um
    assert (forward.dx_um, forward.dy_um) == (-backward.dx_um, -backward.dy_um)
    assert forward.ok == backward.ok


def test_unequal_counts_in_a_turned_row(tmp_path):
    forward, backward = offsets(tmp_path, EIGHT_AND_TWO, pairs=[("M1", "M2"), ("M2", "M1")], rotation=1)
    assert (forward.first_fingers, forward.second_fingers) == (8, 2)
    assert (backward.first_fingers, backward.second_fingers) == (2, 8)
    assert forward.dx_um == 0 and forward.dy_um == 0
    assert forward.ok and backward.ok


def test_absent_device_fails_with_its_name(tmp_path):
    devices = dict(cases.DEVICES, M3=("X", "A1", "VDDH"))
    with pytest.raises(matching.MatchingError, match=r"M3 \(drain X, gate A1, source VDDH\) has no finger"):
        offsets(tmp_path, SYMMETRIC, pairs=[("M1", "M3")], devices=devices)


def test_undefined_device_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="device M9, which is not defined"):
        offsets(tmp_path, SYMMETRIC, pairs=[("M1", "M9")])


def test_joined_nets_fail(tmp_path):
    with pytest.raises(matching.MatchingError, match="labels A1, SET1 sit on one net"):
        offsets(tmp_path, SYMMETRIC, bridge=("A1", "SET1"))


def garbled(path):
    path.write_text("not a layout\n")
    return path


def truncated(path):
    cases.write_row(path, SYMMETRIC)
    path.write_bytes(path.read_bytes()[:40])
    return path


@pytest.mark.parametrize("draw, message", [
    (lambda path: path, "no such file"),
    (garbled, "not a GDS file"),
    (truncated, "unreadable GDS"),
    (cases.write_empty, "top cell pair_top is empty"),
])
def test_unusable_file_fails(tmp_path, draw, message):
    gds = draw(tmp_path / "pair.gds")
    with pytest.raises(matching.MatchingError, match=message):
        matching.pair_offsets(gds, cases.DEVICES, [("M1", "M2")])


def test_command_line_passes(tmp_path):
    gds = cases.write_row(tmp_path / "pair.gds", EIGHT_AND_TWO)
    done = run(gds, "--device", "M1=A1,A1,VDDH", "--device", "M2=SET1,A1,VDDH", "--pair", "M1,M2")
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert lines[0].startswith("M1/M2  8 and 2 fingers  offset 0.000 um (dx 0.000, dy 0.000)  limit 0.375 um  ok")
    assert lines[-1] == "matching PASS"


def test_command_line_fails(tmp_path):
    gds = cases.write_row(tmp_path / "pair.gds", OFF_CENTRE)
    done = run(gds, "--device", "M1=A1,A1,VDDH", "--device", "M2=SET1,A1,VDDH", "--pair", "M1,M2")
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "matching FAIL: offset over limit in M1/M2"


def test_command_line_error_fails(tmp_path):
    done = run(tmp_path / "absent.gds", "--device", "M1=A1,A1,VDDH", "--device", "M2=SET1,A1,VDDH",
               "--pair", "M1,M2")
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1].startswith("matching FAIL: ")
    assert "no such file" in done.stdout
