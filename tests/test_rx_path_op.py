from pathlib import Path

import pytest

from tests import spice

DECK = Path(__file__).resolve().parent / "cases" / "rx_path_op.spice"
EXPECTED = ("set_v", "reset_v", "set1_v", "set2_v", "x_v", "vdd_v")


@pytest.fixture(scope="module")
def rest(tmp_path_factory):
    return spice.run(DECK, tmp_path_factory.mktemp("rx_path_op"), EXPECTED, netlist=spice.netlist("rx_path"))


def test_set_and_reset_low_at_rest(rest):
    assert rest["set_v"] < 0.1 * rest["vdd_v"]
    assert rest["reset_v"] < 0.1 * rest["vdd_v"]


def test_decision_nodes_rest_on_their_holds(rest):
    assert rest["set1_v"] < 0.2 * rest["vdd_v"]
    assert rest["set2_v"] > 0.8 * rest["vdd_v"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, tmp_path, EXPECTED, netlist=tmp_path / "absent.spice")


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.figures("set_v = 0.1.2\n")


def test_missing_figure_fails(tmp_path):
    deck = tmp_path / "short.spice"
    deck.write_text("* prints nothing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="printed no set_v"):
        spice.run(deck, tmp_path, ("set_v",))


BURST = Path(__file__).resolve().parent / "cases" / "rx_path_burst.spice"


@pytest.fixture(scope="module")
def burst(tmp_path_factory):
    figures = ("set_max_v", "reset_max_v", "set_end_v", "set_delay_ns", "vdd_v")
    return spice.run(BURST, tmp_path_factory.mktemp("rx_path_burst"), figures, netlist=spice.netlist("rx_path"))


def test_set_burst_asserts_set_only(burst):
    assert burst["set_max_v"] > 0.9 * burst["vdd_v"]
    assert burst["reset_max_v"] < 0.1 * burst["vdd_v"]
    assert burst["set_end_v"] < 0.1 * burst["vdd_v"]


def test_set_follows_the_first_edge(burst):
    assert 0 < burst["set_delay_ns"] < 1.0
