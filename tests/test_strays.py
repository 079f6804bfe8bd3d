import subprocess
import sys
from pathlib import Path

import pytest

from ortolan import strays
from tests import spice

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "strays_small.spice"
CURRENTS = {"idwn_ua": 20.0, "iup_ua": 15.0}


def found(slew_vns=20.0, netlist=SMALL):
    return {stray.name: stray for stray in strays.strays(strays.capacitances(netlist, "ccls_rx"), CURRENTS, slew_vns)}


def test_pieces_of_a_net_add_up():
    each = found()
    assert each["tub"].stray_ff == pytest.approx(2000.0)
    assert each["xset_set1"].stray_ff == pytest.approx(0.3)
    assert each["xrst_set2"].stray_ff == pytest.approx(0.06)


def test_current_at_the_slew_against_its_source():
    each = found(slew_vns=50.0)
    assert each["tub"].current_ua == pytest.approx(100000.0)
    assert each["xset_set1"].current_ua == pytest.approx(15.0)
    assert each["xset_set1"].source_ua == 20.0
    assert each["xset_set2"].current_ua == pytest.approx(1.5)
    assert each["xset_set2"].source_ua == 15.0


def test_unequal_paths_are_kept_apart_in_both_orders():
    each = found()
    assert each["xset_set1"].stray_ff > each["xrst_set1"].stray_ff
    assert each["xrst_set2"].stray_ff > each["xset_set2"].stray_ff


def test_missing_net_and_garbled_value_fail(tmp_path):
    missing = tmp_path / "missing.spice"
    missing.write_text(SMALL.read_text().replace("xrst_set2__n9", "xrst_set3"))
    with pytest.raises(strays.StrayError, match="no net xrst_set2"):
        found(netlist=missing)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SMALL.read_text().replace("0.2f", "0.2q!"))
    with pytest.raises(strays.StrayError, match="not a SPICE number"):
        found(netlist=garbled)
    with pytest.raises(strays.StrayError, match="is missing"):
        found(netlist=tmp_path / "absent.spice")


def test_command_prints_figures_and_refuses_a_bad_slew():
    done = subprocess.run([sys.executable, "-m", "ortolan.strays", str(SMALL), "design/ccls_rx.sizing.yaml",
                           "--slew-vns", "20"], cwd=spice.ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = spice.figures(done.stdout)
    assert figures["tub_substrate_ff"] == pytest.approx(2000.0)
    assert figures["xset_set1_of_source_pct"] == pytest.approx(30.0)
    refused = subprocess.run([sys.executable, "-m", "ortolan.strays", str(SMALL), "design/ccls_rx.sizing.yaml",
                              "--slew-vns", "0"], cwd=spice.ROOT, capture_output=True, text=True, timeout=60)
    assert refused.returncode != 0


def test_low_side_strays_of_the_top_plates():
    plates = strays.low_side(strays.capacitances(SMALL, "ccls_rx"))
    assert plates == pytest.approx({"xset": 14.0, "xrst": 13.0, "xcm": 27.0})
