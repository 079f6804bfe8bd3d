from pathlib import Path

import pytest

from tests import spice

DECK = Path(__file__).resolve().parent / "cases" / "latch.spice"
FIGURES = ("out_por_v", "out_set_v", "out_reset_v", "out_masked_v")


@pytest.fixture(scope="module")
def states(tmp_path_factory):
    return spice.run(DECK, tmp_path_factory.mktemp("latch"), FIGURES, netlist=spice.netlist("latch"))


def test_power_on_reset_holds_out_low(states):
    assert states["out_por_v"] < 0.18


def test_set_and_reset(states):
    assert states["out_set_v"] > 1.62
    assert states["out_reset_v"] < 0.18


def test_set_is_masked_during_power_on_reset(states):
    assert states["out_masked_v"] < 0.18
