import pytest

from tests import bias_corners, spice


def run(folder, extra=""):
    deck = spice.with_models(spice.netlist("bias_tb"), folder, extra=".param vdd=1.8\n" + extra)
    return spice.run(deck, folder, bias_corners.FIGURES)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run(tmp_path_factory.mktemp("bias"))


def test_units_carry_the_unit_current_at_tt(typical):
    assert typical["vdd_v"] == pytest.approx(1.8)
    assert typical["unit_n_ua"] == pytest.approx(5, rel=0.05)
    assert typical["unit_p_ua"] == pytest.approx(5, rel=0.05)


def test_rest_currents_at_tt(typical):
    assert typical["bias_iq_ua"] < 20
    assert typical["por_iq_ua"] < 5
    # the start-up latch rests with F low and E high, so MSW and MSJ are off
    assert typical["startup_f_pct"] < 5
    assert typical["startup_e_pct"] > 95
    assert typical["por_rest_v"] < 0.18


def test_margin_is_por_fall_less_settle(typical):
    for rise in ("fast", "slow"):
        margin = typical[f"por_fall_{rise}_ns"] - typical[f"bias_settle_{rise}_ns"]
        assert typical[f"por_margin_{rise}_ns"] == pytest.approx(margin, abs=0.2)
        assert margin > 0


def test_por_forced_low_at_0v9_gives_negative_margins(tmp_path):
    figures = run(tmp_path, "bforce POR 0 v = v(VDDH) * (1 - u(v(VDDH) - 0.9))")
    assert figures["por_fall_fast_ns"] == pytest.approx(50, abs=2)
    assert figures["por_fall_slow_ns"] == pytest.approx(5000, abs=20)
    assert figures["por_margin_fast_ns"] < 0
    assert figures["por_margin_slow_ns"] < 0


def test_late_nfet_unit_sets_the_settle_time(tmp_path):
    figures = run(tmp_path, "ilate LN 0 pwl(0 0 2u 0 2.001u 2u)")
    assert figures["bias_settle_fast_ns"] == pytest.approx(2000, abs=5)


def test_late_pfet_unit_sets_the_settle_time(tmp_path):
    figures = run(tmp_path, "ilate VDDH LP pwl(0 0 3u 0 3.001u 2u)")
    assert figures["bias_settle_fast_ns"] == pytest.approx(3000, abs=5)


def test_por_that_never_falls_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "vhold POR 0 1.8")


@pytest.mark.parametrize("corner, section", [
    ({"name": "ss_1v60_m40c", "process": "ss"}, "ss"),
    ({"name": "tt_rchigh_1v60_125c", "process": "tt", "res": "high", "cap": "high"}, "hh"),
    ({"name": "tt_rclow_1v98_m40c", "process": "tt", "res": "low", "cap": "low"}, "ll"),
])
def test_corner_sections(corner, section):
    assert spice.section(corner) == section


@pytest.mark.parametrize("corner", [
    {"name": "ff_rchigh", "process": "ff", "res": "high", "cap": "high"},
    {"name": "tt_rcmid", "process": "tt", "res": "mid", "cap": "high"},
    {"name": "tt_rhigh", "process": "tt", "res": "high"},
])
def test_corner_without_a_section_is_refused(corner):
    with pytest.raises(ValueError, match=corner["name"]):
        spice.section(corner)


def test_por_resting_at_half_supply_until_0v85_is_awake_only_once_asserted(tmp_path):
    # at the cold corners nothing in the por chain conducts below about 0.85 V, so
    # POR rests near VDDH/2 there; that is no release
    figures = run(tmp_path, "bforce POR 0 v = v(VDDH) * (0.5 + 0.5 * u(v(VDDH) - 0.85)) * (1 - u(time - 6u))")
    assert figures["por_assert_fast_v"] == pytest.approx(0.85, abs=0.02)
    assert figures["por_fall_fast_ns"] == pytest.approx(6000, abs=10)
    assert figures["por_margin_fast_ns"] > 0
