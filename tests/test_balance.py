import pytest

from tests import spice

FIGURES = ("ccm_balance_set_pct", "ccm_balance_rst_pct")


def run(tmp_path, extra=""):
    deck = spice.with_models(spice.netlist("balance_tb"), tmp_path, extra=".param vdd=1.8\n" + extra)
    return spice.run(deck, tmp_path, FIGURES + ("cset_ff", "ccm_ff"))


def test_schematic_is_balanced(tmp_path):
    figures = run(tmp_path)
    assert abs(figures["ccm_balance_set_pct"]) < 0.01
    assert abs(figures["ccm_balance_rst_pct"]) < 0.01
    assert figures["ccm_ff"] == pytest.approx(2 * figures["cset_ff"], rel=1e-4)
    assert 95 < figures["cset_ff"] < 105


def test_stray_on_ccm_reads_high(tmp_path):
    figures = run(tmp_path, "cstray XCM 0 2f")
    cset_f = figures["cset_ff"] * 1e-15
    expected_pct = 100 * 2e-15 / (2 * cset_f)
    assert figures["ccm_balance_set_pct"] == pytest.approx(expected_pct, rel=0.02)
    assert figures["ccm_balance_set_pct"] > 1


def test_stray_on_cset_reads_low(tmp_path):
    figures = run(tmp_path, "cstray XSET 0 1f")
    cset_f = figures["cset_ff"] * 1e-15 - 1e-15
    expected_pct = 100 * (cset_f / (cset_f + 1e-15) - 1)
    assert figures["ccm_balance_set_pct"] == pytest.approx(expected_pct, rel=0.02)
    assert figures["ccm_balance_set_pct"] < -1
    assert abs(figures["ccm_balance_rst_pct"]) < 0.01


def test_missing_current_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "vbreak XCM VSSH 0")
