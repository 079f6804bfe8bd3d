import pytest

from tests import spice

FIGURES = ("det_rest_pct", "set1_rest_pct", "set2_rest_pct")


def run(tmp_path, extra=""):
    deck = spice.with_models(spice.netlist("rest_tb"), tmp_path, extra=".param vdd=1.8\n" + extra)
    return spice.run(deck, tmp_path, FIGURES)


def test_path_rests_untripped_at_tt(tmp_path):
    figures = run(tmp_path)
    assert figures["det_rest_pct"] < 1
    assert figures["set1_rest_pct"] < 10
    assert figures["set2_rest_pct"] > 90


def test_forced_output_reads_in_percent(tmp_path):
    figures = run(tmp_path, "vforce DET 0 0.198")
    assert figures["det_rest_pct"] == pytest.approx(11.0, abs=0.01)


def test_missing_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "vbreak VDDH 0 0")
