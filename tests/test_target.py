from pathlib import Path

import pytest
import yaml

from ortolan import tables, target

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "ccls_rx.yaml"
SECOND = ROOT / "specs" / "second_200ff.yaml"
LIMITS = ROOT / "signoff" / "ccls_rx.limits.toml"
CASES = Path(__file__).resolve().parent / "cases" / "targets"


def default_data():
    return yaml.safe_load(DEFAULT.read_text())


def write(tmp_path, data, name="trial.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data))
    return path


def changed(tmp_path, **values):
    data = default_data()
    data.update(values)
    return write(tmp_path, data)


def refused(path, message):
    before = sorted(path.parent.iterdir()) if path.parent.is_dir() else None
    with pytest.raises(target.TargetError, match=message):
        target.load(path)
    after = sorted(path.parent.iterdir()) if path.parent.is_dir() else None
    assert before == after


# loading
def test_default_target_loads():
    loaded = target.load(DEFAULT)
    assert loaded.cmti_vns == 50
    assert loaded.supply_v == (1.6, 1.98)
    assert loaded.temperature_c == (-40, 125)
    assert loaded.capacitor_ff == 100
    assert (loaded.cmti_dynamic_vns, loaded.delay_ns, loaded.iq_ua) == (5, 2.5, 300)
    assert (loaded.margin, loaded.samples, loaded.seed) == (1.3, 40, 1)
    assert loaded.name == "ccls_rx"
    assert loaded.path == str(DEFAULT)


def test_defaults_fill_in():
    loaded = target.load(SECOND)
    assert (loaded.cmti_vns, loaded.capacitor_ff) == (30, 200)
    assert (loaded.cmti_dynamic_vns, loaded.delay_ns, loaded.iq_ua) == (5, 2.5, 300)
    assert (loaded.margin, loaded.samples, loaded.seed) == (1.3, 40, 1)
    assert loaded.name == "second_200ff"


def test_name_given(tmp_path):
    assert target.load(changed(tmp_path, name="wide")).name == "wide"


def test_name_not_a_word(tmp_path):
    refused(changed(tmp_path, name="a/b"), "name")
    refused(changed(tmp_path, name=3), "name")


# refusals
@pytest.mark.parametrize("key", target.REQUIRED)
def test_missing_required_key(tmp_path, key):
    data = default_data()
    del data[key]
    refused(write(tmp_path, data), f"required key {key}")


@pytest.mark.parametrize("key", ["cmti_vns", "capacitor_ff", "cmti_dynamic_vns", "delay_ns", "iq_ua", "margin"])
@pytest.mark.parametrize("value", ["50", True, [50], None, float("nan")])
def test_number_of_wrong_type(tmp_path, key, value):
    refused(changed(tmp_path, **{key: value}), f"{key} must be a number")


@pytest.mark.parametrize("key", ["supply_v", "temperature_c"])
@pytest.mark.parametrize("value", [1.8, [1.8], [1.6, 1.8, 1.98], ["1.6", 1.98], [True, 1.98], "1.6, 1.98", {"low": 1.6}])
def test_span_of_wrong_type(tmp_path, key, value):
    refused(changed(tmp_path, **{key: value}), key)


@pytest.mark.parametrize("key", ["samples", "seed"])
@pytest.mark.parametrize("value", [40.5, "40", True])
def test_count_of_wrong_type(tmp_path, key, value):
    refused(changed(tmp_path, **{key: value}), f"{key} must be a whole number")


def test_inverted_spans(tmp_path):
    refused(changed(tmp_path, supply_v=[1.98, 1.6]), "supply_v is inverted")
    refused(changed(tmp_path, temperature_c=[125, -40]), "temperature_c is inverted")


def test_equal_ends_accepted(tmp_path):
    assert target.load(changed(tmp_path, temperature_c=[27, 27])).temperature_c == (27, 27)


@pytest.mark.parametrize("key", target.POSITIVE)
@pytest.mark.parametrize("value", [0, -1])
def test_not_positive(tmp_path, key, value):
    refused(changed(tmp_path, **{key: value}), f"{key} must be positive")


def test_supply_end_not_positive(tmp_path):
    refused(changed(tmp_path, supply_v=[0, 1.98]), "supply_v must be positive")
    refused(changed(tmp_path, supply_v=[-1.6, 1.98]), "supply_v must be positive")


def test_negative_temperature_accepted(tmp_path):
    assert target.load(changed(tmp_path, temperature_c=[-40, -10])).temperature_c == (-40, -10)


def test_capacitor_just_inside(tmp_path):
    assert target.load(changed(tmp_path, capacitor_ff=0.001)).capacitor_ff == 0.001
    refused(changed(tmp_path, capacitor_ff=0), "capacitor_ff must be positive")


def test_margin_limit(tmp_path):
    refused(changed(tmp_path, margin=0.999), "margin must be at least 1")
    assert target.load(changed(tmp_path, margin=1.0)).margin == 1.0


def test_count_limits(tmp_path):
    refused(changed(tmp_path, samples=0), "samples")
    assert target.load(changed(tmp_path, samples=1)).samples == 1
    refused(changed(tmp_path, seed=-1), "seed")
    assert target.load(changed(tmp_path, seed=0)).seed == 0


def test_unknown_key(tmp_path):
    refused(changed(tmp_path, cmti_static_vns=50), "unknown key cmti_static_vns")


def test_not_a_mapping(tmp_path):
    refused(CASES / "list.yaml", "list.yaml: not a YAML mapping")
    empty = tmp_path / "empty.yaml"
    empty.write_text("")
    refused(empty, "not a YAML mapping")


def test_garbled_file():
    refused(CASES / "garbled.yaml", "garbled.yaml: not valid YAML")


def test_missing_file(tmp_path):
    with pytest.raises(target.TargetError, match="absent.yaml: target file not found"):
        target.load(tmp_path / "absent.yaml")
    assert not any(tmp_path.iterdir())


def test_message_names_file(tmp_path):
    path = changed(tmp_path, cmti_vns=0)
    with pytest.raises(target.TargetError, match=str(path)):
        target.load(path)


# corners
def test_default_target_takes_every_corner():
    every = tables.limits_corners(LIMITS)
    chosen = target.corners(target.load(DEFAULT), LIMITS)
    assert len(chosen) == len(every) == 19
    assert [corner["name"] for corner in chosen] == [corner["name"] for corner in every]


def test_narrow_temperature_keeps_27_and_125():
    chosen = target.corners(target.load(CASES / "hot.yaml"), LIMITS)
    assert {corner["temp"] for corner in chosen} == {27, 125}
    assert "tt" in [corner["name"] for corner in chosen]
    assert len(chosen) == 10


def test_supply_end_without_corner(tmp_path):
    loaded = target.load(changed(tmp_path, supply_v=[1.7, 1.98]))
    with pytest.raises(target.TargetError, match=r"supply_v: no corner .* at 1\.7 V \(corners lie at 1\.6, 1\.8, 1\.98 V\)"):
        target.corners(loaded, LIMITS)


def test_temperature_end_without_corner(tmp_path):
    loaded = target.load(changed(tmp_path, temperature_c=[-40, 85]))
    with pytest.raises(target.TargetError, match=r"temperature_c: no corner .* at 85 C \(corners lie at -40, 27, 125 C\)"):
        target.corners(loaded, LIMITS)


def test_span_end_tolerance(tmp_path):
    near = target.load(changed(tmp_path, supply_v=[1.6 + 5e-10, 1.98]))
    assert len(target.corners(near, LIMITS)) == 19
    past = target.load(changed(tmp_path, supply_v=[1.6 + 1e-6, 1.98]))
    with pytest.raises(target.TargetError, match="supply_v"):
        target.corners(past, LIMITS)


def test_no_corner_within_both_spans(tmp_path):
    loaded = target.load(changed(tmp_path, supply_v=[1.6, 1.6], temperature_c=[27, 27]))
    with pytest.raises(target.TargetError, match="within both spans"):
        target.corners(loaded, LIMITS)


def test_limits_file_missing(tmp_path):
    with pytest.raises(tables.TableError, match="limits file not found"):
        target.corners(target.load(DEFAULT), tmp_path / "absent.limits.toml")


def test_limits_corner_without_supply(tmp_path):
    limits = tmp_path / "bare.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(target.TargetError, match="corner tt has no supply"):
        target.corners(target.load(DEFAULT), limits)


# iq margin
def test_iq_margin_defaults_to_the_margin(tmp_path):
    data = yaml.safe_load(DEFAULT.read_text())
    data.pop("iq_margin", None)
    path = tmp_path / "plain.yaml"
    path.write_text(yaml.safe_dump(data))
    loaded = target.load(path)
    assert loaded.iq_margin == loaded.margin


def test_iq_margin_of_the_default_target():
    assert target.load(DEFAULT).iq_margin == 1.05


@pytest.mark.parametrize("value, accepted", [(0.999, False), (1.0, True)])
def test_iq_margin_just_past_one(tmp_path, value, accepted):
    data = yaml.safe_load(DEFAULT.read_text())
    data["iq_margin"] = value
    path = tmp_path / "iq.yaml"
    path.write_text(yaml.safe_dump(data))
    if accepted:
        assert target.load(path).iq_margin == value
    else:
        with pytest.raises(target.TargetError, match="iq_margin"):
            target.load(path)
