import copy
from pathlib import Path

import pytest
import yaml

from ortolan import cli, export, kit, sizing

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "design" / "ccls_rx.sizing.yaml"
CASES = Path(__file__).resolve().parent / "cases"


def default_data():
    return yaml.safe_load(DEFAULT.read_text())


def write(tmp_path, data):
    path = tmp_path / "ccls_rx.sizing.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def refused(tmp_path, data, message):
    path = write(tmp_path, data)
    out = tmp_path / "sizes"
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path)
    assert cli.main(["export", str(path), str(out)]) == 1
    assert not out.exists()


def test_default_sizing_loads():
    loaded = sizing.load(DEFAULT)
    assert loaded.device("rx_path", "M2").w_um / loaded.device("rx_path", "M1").w_um == pytest.approx(0.25)
    assert loaded.capacitors.ccm_units / loaded.capacitors.cset_units == 2
    assert 95 < loaded.capacitors.unit_ff * loaded.capacitors.cset_units < 105


def test_mim_unit_matches_the_kit_model():
    # the combined library gives these for a 4.8 um by 4.8 um cap_mim_m3_1
    loaded = sizing.load(DEFAULT)
    assert (loaded.capacitors.unit.w_um, loaded.capacitors.unit.l_um) == (4.8, 4.8)
    assert loaded.capacitors.unit_ff == pytest.approx(49.005, rel=0.005)
    assert kit.mim_ff(4.8, 4.8, "high") == pytest.approx(56.76, rel=0.005)
    assert kit.mim_ff(4.8, 4.8, "low") == pytest.approx(41.96, rel=0.005)


def test_missing_file(tmp_path):
    out = tmp_path / "sizes"
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.load(tmp_path / "absent.yaml")
    assert cli.main(["export", str(tmp_path / "absent.yaml"), str(out)]) == 1
    assert not out.exists()


def test_garbled_yaml(tmp_path):
    out = tmp_path / "sizes"
    with pytest.raises(sizing.SizingError, match="not valid YAML"):
        sizing.load(CASES / "garbled.sizing.yaml")
    assert cli.main(["export", str(CASES / "garbled.sizing.yaml"), str(out)]) == 1
    assert not out.exists()


def test_unknown_kit(tmp_path):
    data = default_data()
    data["kit"] = "nokit"
    refused(tmp_path, data, "unknown kit 'nokit'")


def test_missing_device(tmp_path):
    data = default_data()
    del data["cells"]["rx_path"]["M6"]
    refused(tmp_path, data, "missing device.*M6")


@pytest.mark.parametrize("width", [0, -2.0])
def test_zero_or_negative_width(tmp_path, width):
    data = default_data()
    data["cells"]["rx_path"]["MNI"]["w_um"] = width
    refused(tmp_path, data, "MNI w_um: must be positive")


def test_width_below_kit_minimum(tmp_path):
    data = default_data()
    data["cells"]["rx_path"]["MIN"]["w_um"] = 0.41
    refused(tmp_path, data, "MIN finger width 0.41 um is below the kit minimum 0.42")


def test_width_at_kit_minimum_is_taken():
    assert sizing.load(DEFAULT).device("rx_path", "MB1N").w_um == 0.42


def test_finger_width_below_kit_minimum(tmp_path):
    data = default_data()
    data["cells"]["rx_path"]["MB1N"]["nf"] = 2
    refused(tmp_path, data, "MB1N finger width 0.21 um")


def test_length_below_lvt_pfet_minimum(tmp_path):
    data = default_data()
    data["cells"]["rx_path"]["M1"]["l_um"] = 0.34
    data["cells"]["rx_path"]["M2"]["l_um"] = 0.34
    refused(tmp_path, data, "M1 length 0.34 um is below the kit minimum 0.35 um of pfet_01v8_lvt")


def test_length_below_nfet_minimum(tmp_path):
    data = default_data()
    data["cells"]["rx_path"]["MNI"]["l_um"] = 0.14
    refused(tmp_path, data, "MNI length 0.14 um is below the kit minimum 0.15")


def test_mirror_ratio_must_match_k(tmp_path):
    data = default_data()
    data["cells"]["rx_path"]["M6"]["w_um"] = 8
    refused(tmp_path, data, "M6/M5 gives k = 0.4")


def test_ccm_ratio_must_match_m(tmp_path):
    data = default_data()
    data["capacitors"]["ccm_units"] = 6
    refused(tmp_path, data, "CCM / CSET is 3")


def test_hold_current_must_match_units(tmp_path):
    data = default_data()
    data["currents"]["idwn_ua"] = 45
    refused(tmp_path, data, "MDN carries 20 uA")


def test_decoupling_below_ratio(tmp_path):
    data = default_data()
    data["cells"]["rx_path"]["MCN"]["w_um"] = 17.6
    refused(tmp_path, data, "MCN has 11.7 times")


def test_export_writes_every_table(tmp_path):
    paths = export.write(sizing.load(DEFAULT), tmp_path)
    names = {path.name for path in paths}
    assert names == {"cap_array.devices.tcl", "xschem_sizes.tcl"}
    assert "{UNIT sky130_fd_pr__cap_mim_m3_1 {w 4.8 l 4.8}}" in (tmp_path / "cap_array.devices.tcl").read_text()
    assert "CCM.mf 4" in (tmp_path / "xschem_sizes.tcl").read_text()


def test_export_leaves_nothing_on_refusal(tmp_path):
    data = copy.deepcopy(default_data())
    data["cells"]["rx_path"]["MRX"]["w_um"] = 0
    refused(tmp_path, data, "MRX w_um")


def test_device_that_no_schematic_uses(tmp_path):
    data = default_data()
    data["cells"]["rx_path"]["MSPARE"] = {"model": "nfet_01v8", "w_um": 1, "l_um": 0.15, "nf": 1}
    refused(tmp_path, data, "MSPARE that no schematic uses")


def test_schematics_without_sizes_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="no schematic sizes a device"):
        sizing.load(DEFAULT, schematics=tmp_path)
