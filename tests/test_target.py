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
    assert (loaded.margin, loaded.cmti_margin, loaded.delay_margin, loaded.iq_margin) == (1.3, 1.3, 1.3, 1.05)
    assert (loaded.samples, loaded.seed) == (40, 1)
    assert loaded.name == "ccls_rx"
    assert loaded.path == str(DEFAULT)


def test_defaults_fill_in():
    loaded = target.load(SECOND)
    assert (loaded.cmti_vns, loaded.capacitor_ff) == (30, 200)
    assert (loaded.cmti_dynamic_vns, loaded.delay_ns, loaded.iq_ua) == (5, 2.5, 300)
    assert (loaded.margin, loaded.cmti_margin, loaded.delay_margin, loaded.iq_margin) == (1.06, 1.06, 1.49, 1.05)
    assert (loaded.samples, loaded.seed) == (40, 1)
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


@pytest.mark.parametrize("key", ["cmti_vns", "capacitor_ff", "cmti_dynamic_vns", "delay_ns", "iq_ua", "margin", "iq_margin",
                                 "cmti_margin", "delay_margin"])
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


# envelope
@pytest.mark.parametrize("key, span", [("supply_v", [1.279, 1.98]), ("supply_v", [1.6, 1.981]),
                                       ("temperature_c", [-41, 125]), ("temperature_c", [-40, 126])])
def test_span_just_past_the_envelope(tmp_path, key, span):
    refused(changed(tmp_path, **{key: span}), f"{key}: .* outside the kit's envelope")


def test_spans_at_the_envelope_and_inside(tmp_path):
    loaded = target.load(changed(tmp_path, supply_v=[1.28, 1.98], temperature_c=[-40, 125]))
    assert (loaded.supply_v, loaded.temperature_c) == ((1.28, 1.98), (-40, 125))
    loaded = target.load(changed(tmp_path, supply_v=[1.65, 1.95], temperature_c=[-20, 100]))
    assert (loaded.supply_v, loaded.temperature_c) == ((1.65, 1.95), (-20, 100))


def test_envelope_tolerance(tmp_path):
    assert target.load(changed(tmp_path, supply_v=[1.6, 1.98 + 5e-10])).supply_v[1] == pytest.approx(1.98)
    refused(changed(tmp_path, supply_v=[1.6, 1.98 + 1e-6]), "supply_v")


@pytest.mark.parametrize("span", [[-40, 26.5], [0.5, 125]])
def test_temperature_of_part_degrees(tmp_path, span):
    refused(changed(tmp_path, temperature_c=span), "temperature_c: .* not a whole number of degrees")


# corners
def test_default_target_gives_the_corners_of_the_limits():
    made = target.corners(target.load(DEFAULT))
    every = tables.limits_corners(LIMITS)
    assert made == every
    assert [corner["name"] for corner in made] == [corner["name"] for corner in every]
    for ours, theirs in zip(made, every):
        assert sorted(ours) == sorted(theirs)
        assert all(ours[key] == theirs[key] for key in theirs)


def test_corners_of_a_narrow_span(tmp_path):
    made = target.corners(target.load(changed(tmp_path, supply_v=[1.65, 1.95], temperature_c=[-20, 100])))
    assert [corner["name"] for corner in made] == [
        "tt",
        "ss_1v65_m20c", "ss_1v65_100c", "ss_1v95_m20c", "ss_1v95_100c",
        "ff_1v65_m20c", "ff_1v65_100c", "ff_1v95_m20c", "ff_1v95_100c",
        "sf_1v65_m20c", "sf_1v65_100c", "sf_1v95_m20c", "sf_1v95_100c",
        "fs_1v65_m20c", "fs_1v65_100c", "fs_1v95_m20c", "fs_1v95_100c",
        "tt_rchigh_1v65_100c", "tt_rclow_1v95_m20c"]
    assert made[0] == {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    assert made[-2] == {"name": "tt_rchigh_1v65_100c", "process": "tt", "vdd": 1.65, "temp": 100, "res": "high", "cap": "high"}
    assert made[-1] == {"name": "tt_rclow_1v95_m20c", "process": "tt", "vdd": 1.95, "temp": -20, "res": "low", "cap": "low"}


def test_hot_target_keeps_tt_at_27():
    made = target.corners(target.load(CASES / "hot.yaml"))
    assert {corner["temp"] for corner in made} == {27, 125}
    assert made[0]["name"] == "tt"
    assert len(made) == 19


@pytest.mark.parametrize("supply, temperature, typical", [
    ([1.85, 1.98], [-40, 125], ("tt_1v85_27c", 1.85, 27)),
    ([1.28, 1.7], [-40, 125], ("tt_1v70_27c", 1.7, 27)),
    ([1.6, 1.98], [50, 125], ("tt_1v80_50c", 1.8, 50)),
    ([1.6, 1.98], [-40, 0], ("tt_1v80_0c", 1.8, 0)),
])
def test_tt_at_the_nearest_end_of_a_span_without_the_nominal(tmp_path, supply, temperature, typical):
    made = target.corners(target.load(changed(tmp_path, supply_v=supply, temperature_c=temperature)))
    assert (made[0]["name"], made[0]["vdd"], made[0]["temp"]) == typical
    assert made[0]["process"] == "tt" and "res" not in made[0]


def test_equal_ends_give_one_corner(tmp_path):
    made = target.corners(target.load(changed(tmp_path, supply_v=[1.7, 1.7], temperature_c=[85, 85])))
    assert [corner["name"] for corner in made] == ["tt_1v70_85c", "ss_1v70_85c", "ff_1v70_85c", "sf_1v70_85c", "fs_1v70_85c",
                                                   "tt_rchigh_1v70_85c", "tt_rclow_1v70_85c"]
    made = target.corners(target.load(changed(tmp_path, supply_v=[1.6, 1.98], temperature_c=[27, 27])))
    assert [corner["name"] for corner in made][:3] == ["tt", "ss_1v60_27c", "ss_1v98_27c"]
    assert len(made) == 11


def test_corner_names_never_repeat(tmp_path):
    made = target.corners(target.load(changed(tmp_path, supply_v=[1.28, 1.98], temperature_c=[-40, 125])))
    assert len({corner["name"] for corner in made}) == len(made) == 19
    assert made[1]["name"] == "ss_1v28_m40c"


def test_supply_labels():
    assert [target.supply_label(value) for value in (1.6, 1.65, 1.98, 1.28, 1.625)] == ["1v60", "1v65", "1v98", "1v28", "1v625"]


# margins
def plain_data():
    data = default_data()
    for allowance in target.ALLOWANCES:
        data.pop(allowance.key, None)
    return data


def test_margins_default_to_the_measured_error(tmp_path):
    loaded = target.load(write(tmp_path, plain_data()))
    assert (loaded.iq_margin, loaded.cmti_margin, loaded.delay_margin, loaded.margin) == (1.05, 1.06, 1.49, 1.06)
    assert {allowance.key: allowance.default for allowance in target.ALLOWANCES} == {
        "iq_margin": 1.05, "cmti_margin": 1.06, "delay_margin": 1.49, "margin": 1.06}
    assert loaded.given_margins == ()


def test_every_row_asks_its_own_margin(tmp_path):
    loaded = target.load(write(tmp_path, {**plain_data(), "iq_margin": 1.1, "cmti_margin": 1.2, "delay_margin": 1.3,
                                          "margin": 1.4}))
    asked = {row: loaded.asked(row) for row in ("iq", "cmti_quasi_static", "cmti_residual_3sigma", "delay_to_det",
                                                "transient ramps")}
    assert asked == {"iq": 1.1, "cmti_quasi_static": 1.2, "cmti_residual_3sigma": 1.2, "delay_to_det": 1.3,
                     "transient ramps": 1.4}
    assert loaded.given_margins == ("iq_margin", "cmti_margin", "delay_margin", "margin")


@pytest.mark.parametrize("key, value", [("iq_margin", 1.2), ("iq_margin", 1.0), ("cmti_margin", 1.5), ("cmti_margin", 1.01),
                                        ("delay_margin", 2.0), ("delay_margin", 1.2), ("margin", 1.3), ("margin", 1.0)])
def test_own_margin_overrides_the_default_both_ways(tmp_path, key, value):
    loaded = target.load(write(tmp_path, {**plain_data(), key: value}))
    assert getattr(loaded, key) == value
    assert loaded.given_margins == (key,)
    others = [allowance for allowance in target.ALLOWANCES if allowance.key != key]
    assert all(getattr(loaded, allowance.key) == allowance.default for allowance in others)


@pytest.mark.parametrize("key", ["iq_margin", "cmti_margin", "delay_margin", "margin"])
@pytest.mark.parametrize("value, accepted", [(0.999, False), (1.0, True)])
def test_margin_just_past_one(tmp_path, key, value, accepted):
    path = write(tmp_path, {**plain_data(), key: value})
    if accepted:
        assert getattr(target.load(path), key) == value
    else:
        refused(path, f"{key} must be at least 1")
