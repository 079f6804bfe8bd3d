import pytest

from tests import spice

COPY_FIGURES = tuple(
    [f"{name}_ua" for name in ("m1_rest", "m5_rest", "copy_p_rest", "copy_n_rest", "comp_iq", "iq")]
    + [f"residual_{device}{push}_{slew}_ua" for slew in (20, 50) for push in ("", "_push") for device in ("m1", "m5")]
    + [f"copy_margin_{side}_{slew}_mv" for slew in (20, 50) for side in ("p", "n")]
    + [f"xcm{push}_{slew}_v" for slew in (20, 50) for push in ("", "_push")])
LAG_FIGURES = ("lag_charge_fc", "lag_peak_m1_ua", "lag_set1_peak_pct", "lag_charge_m5_fc", "lag_peak_m5_ua",
               "lag_set2_min_pct", "lag_det_peak_pct")

RAMP_UA = 100e-15 * 20e9 * 1e6
WINDOW_NS = 2.0
STEP_RISE_NS = 0.05

# the drain of a copy moved onto its own source, so that it no longer feeds its path
LIFT_SET_P = ("XMPS ASET1 PC VDDH VDDH", "XMPS VDDH PC VDDH VDDH")
LIFT_SET_N = ("XMNS ASET2 NC VSSH VSSH", "XMNS VSSH NC VSSH VSSH")


def run(tmp_path, bench, figures, extra="", replace=()):
    text = spice.netlist(bench).read_text()
    for old, new in replace:
        if old not in text:
            raise AssertionError(f"{bench} has no line starting {old!r}")
        text = text.replace(old, new)
    netlist = tmp_path / f"{bench}.spice"
    netlist.write_text(text)
    deck = spice.with_models(netlist, tmp_path, extra=".param vdd=1.8\n" + extra)
    return spice.run(deck, tmp_path, figures)


@pytest.fixture(scope="module")
def copy_tt(tmp_path_factory):
    return run(tmp_path_factory.mktemp("copy"), "copy_tb", COPY_FIGURES)


@pytest.fixture(scope="module")
def lag_tt(tmp_path_factory):
    return run(tmp_path_factory.mktemp("lag"), "lag_tb", LAG_FIGURES)


def test_copies_carry_the_ramp_at_tt(copy_tt):
    assert abs(copy_tt["residual_m1_20_ua"]) < 0.05 * RAMP_UA
    assert abs(copy_tt["residual_m5_push_20_ua"]) < 0.05 * RAMP_UA
    assert 0 < copy_tt["copy_p_rest_ua"] < copy_tt["m1_rest_ua"]
    assert 0 < copy_tt["copy_n_rest_ua"] < copy_tt["m5_rest_ua"]
    assert copy_tt["comp_iq_ua"] < copy_tt["iq_ua"]
    assert copy_tt["xcm_20_v"] < copy_tt["xcm_push_20_v"]


def test_lifted_copies_leave_the_ramp_in_the_mirrors(tmp_path):
    figures = run(tmp_path, "copy_tb", COPY_FIGURES, replace=(LIFT_SET_P, LIFT_SET_N))
    assert figures["residual_m1_20_ua"] == pytest.approx(RAMP_UA - figures["m1_rest_ua"], rel=0.01)
    assert figures["residual_m5_push_20_ua"] == pytest.approx(RAMP_UA - figures["m5_rest_ua"], rel=0.01)
    assert figures["residual_m1_50_ua"] == pytest.approx(2.5 * RAMP_UA - figures["m1_rest_ua"], rel=0.01)


@pytest.mark.parametrize("plant", ["iplant 0 ARST1 300u", "iplant 0 ASET1 300u"])
def test_pmos_margin_is_the_worse_copy(tmp_path, copy_tt, plant):
    figures = run(tmp_path, "copy_tb", COPY_FIGURES, extra=plant)
    assert figures["copy_margin_p_20_mv"] < copy_tt["copy_margin_p_20_mv"] - 30
    assert figures["copy_margin_n_20_mv"] == pytest.approx(copy_tt["copy_margin_n_20_mv"], abs=1)


@pytest.mark.parametrize("plant", ["iplant ARST2 0 300u", "iplant ASET2 0 300u"])
def test_nmos_margin_is_the_worse_copy(tmp_path, copy_tt, plant):
    figures = run(tmp_path, "copy_tb", COPY_FIGURES, extra=plant)
    assert figures["copy_margin_n_20_mv"] < copy_tt["copy_margin_n_20_mv"] - 30
    assert figures["copy_margin_p_20_mv"] == pytest.approx(copy_tt["copy_margin_p_20_mv"], abs=1)


def test_missing_copy_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "copy_tb", COPY_FIGURES, replace=[("XMPR ARST1", "*XMPR ARST1")])


def test_lag_at_tt_leaves_the_paths_untripped(lag_tt):
    assert 0 < lag_tt["lag_charge_fc"] < 100
    assert 0 < lag_tt["lag_charge_m5_fc"] < 100
    assert lag_tt["lag_det_peak_pct"] < 10


@pytest.mark.parametrize("lift, charge", [(LIFT_SET_P, "lag_charge_fc"), (LIFT_SET_N, "lag_charge_m5_fc")])
def test_lifted_copy_shows_the_whole_step(tmp_path, lag_tt, lift, charge):
    figures = run(tmp_path, "lag_tb", LAG_FIGURES, replace=[lift])
    whole_fc = RAMP_UA * (WINDOW_NS - STEP_RISE_NS / 2)
    assert 0.9 * whole_fc < figures[charge] < whole_fc
    assert figures["lag_det_peak_pct"] > 90
    other = "lag_charge_m5_fc" if charge == "lag_charge_fc" else "lag_charge_fc"
    assert figures[other] == pytest.approx(lag_tt[other], rel=0.05)


def test_unsaved_current_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "lag_tb", LAG_FIGURES, replace=[("reset\nsave ", "reset\n*save ")])
