import itertools
import math
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from ortolan import placement, search, sizing, space

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "design" / "ccls_rx.base.yaml"
UNIT_FF = 49.728


def base_data():
    return yaml.safe_load(BASE.read_text())


def reference():
    return search.reference_candidate(base_data())


# grid
def test_count_is_the_product_of_the_grid():
    assert len(space.candidates()) == math.prod(len(values) for values in space.GRID.values())


def test_order_is_the_product_order():
    names = list(space.Candidate.__dataclass_fields__)
    expected = list(itertools.product(*(space.GRID[name] for name in names)))
    found = [tuple(getattr(candidate, name) for name in names) for candidate in space.candidates()]
    assert found == expected


def test_small_grid_order():
    grid = {name: values[:1] for name, values in space.GRID.items()}
    grid["idwn_fingers"] = (4, 6)
    grid["set2_pull_down_um"] = (1.0, 2.0)
    found = [(candidate.idwn_fingers, candidate.set2_pull_down_um) for candidate in space.candidates(grid)]
    assert found == [(4, 1.0), (4, 2.0), (6, 1.0), (6, 2.0)]


def test_missing_axis_refused():
    grid = dict(space.GRID)
    del grid["ccm_m"]
    with pytest.raises(space.SpaceError, match="must give exactly"):
        space.candidates(grid)


def test_extra_axis_refused():
    with pytest.raises(space.SpaceError, match="must give exactly"):
        space.candidates({**space.GRID, "mirror_w_um": (5.0,)})


# searched devices
def test_reference_candidate_gives_the_base_devices():
    base = base_data()
    found = space.searched_devices(base, search.reference_candidate(base))
    expected = {cell: {name: base["cells"][cell][name] for name in names} for cell, names in space.SEARCHED.items()}
    assert found == expected
    assert [name for cell in found.values() for name in cell] == [name for names in space.SEARCHED.values() for name in names]


def test_fractional_mirror_fingers_refused():
    with pytest.raises(space.SpaceError, match="M2 at k = 0.3 comes to 2.4 fingers"):
        space.searched_devices(base_data(), replace(reference(), mirror_k=0.3))


def test_fractional_copy_fingers_refused():
    with pytest.raises(space.SpaceError, match="MPS at scale 0.25 comes to 3.5 fingers"):
        space.searched_devices(base_data(), replace(reference(), copy_scale=0.25))


def test_fewer_than_one_finger_refused():
    with pytest.raises(space.SpaceError, match="not a whole number"):
        space.searched_devices(base_data(), replace(reference(), mirror_k=0.0625))


def test_a_wider_input_stage_scales_its_followers_replica_and_decoupling():
    base = base_data()
    narrow = space.searched_devices(base, reference())["comp_input"]
    wide = space.searched_devices(base, replace(reference(), input_scale=2))["comp_input"]
    for name in space.INPUT_STAGE:
        assert (wide[name]["w_um"], wide[name]["nf"]) == (2 * narrow[name]["w_um"], 2 * narrow[name]["nf"])
        assert (wide[name]["model"], wide[name]["l_um"]) == (narrow[name]["model"], narrow[name]["l_um"])
    assert {name: wide[name] for name in wide if name not in space.INPUT_STAGE} == \
        {name: narrow[name] for name in narrow if name not in space.INPUT_STAGE}
    assert "MRA" not in space.INPUT_STAGE and "MRB" not in space.INPUT_STAGE


def test_the_base_input_stage_keeps_the_base_numbers():
    base = base_data()
    found = space.searched_devices(base, reference())["comp_input"]
    assert all(found[name] == base["cells"]["comp_input"][name] for name in space.INPUT_STAGE)
    assert isinstance(found["MNI"]["w_um"], int)


def test_the_label_names_a_widened_input_stage_only():
    assert "input stage" not in reference().label()
    assert reference().label().endswith("MIN 1.5 um")
    assert replace(reference(), input_scale=2).label().endswith(", input stage x2")


# whole sizing
def test_sizing_of_a_spread_of_the_grid_parses():
    # every 37th candidate and the last, some 560 in all: 37 is prime to every axis
    # length, so each value of each axis turns up; the whole grid takes about two minutes
    base = base_data()
    every = space.candidates()
    spread = every[::37] + every[-1:]
    for name, values in space.GRID.items():
        assert {getattr(candidate, name) for candidate in spread} == set(values)
    for cset_units in (2, 4):
        for candidate in spread:
            data = space.sizing_data(base, candidate, cset_units)
            parsed = sizing.parse(data, candidate.label())
            assert parsed.ratios["mirror_k"] == candidate.mirror_k
            assert parsed.capacitors.ccm_units == cset_units * candidate.ccm_m
            assert space.unit_counts_total(data) == sum(len(row) for row in placement.common_centroid(parsed.capacitors))


def test_sizing_data_leaves_the_base_alone():
    base = base_data()
    space.sizing_data(base, replace(reference(), ccm_m=4, mirror_k=0.5), 4)
    assert base == base_data()


def test_hold_currents_follow_the_fingers():
    data = space.sizing_data(base_data(), replace(reference(), idwn_fingers=10, iup_fingers=2), 2)
    assert (data["currents"]["idwn_ua"], data["currents"]["iup_ua"]) == (50, 10)


# capacitors
def test_capacitor_units_round():
    assert space.capacitor_units(100, 49) == 2
    assert space.capacitor_units(200, 49) == 4
    assert space.capacitor_units(1, 49) == 2
    assert space.capacitor_units(146, 49) == 2
    assert space.capacitor_units(148, 49) == 4


@pytest.mark.parametrize("capacitor_ff", [1, 150])
def test_every_capacitor_count_is_placeable(capacitor_ff):
    data = space.sizing_data(base_data(), reference(), space.capacitor_units(capacitor_ff, UNIT_FF))
    placement.common_centroid(sizing.parse(data, "odd").capacitors)


# base file
@pytest.mark.parametrize("cell, name", [("rx_path", "MB1P"), ("comp_input", "MNR")])
def test_base_without_a_searched_device(cell, name):
    base = base_data()
    del base["cells"][cell][name]
    with pytest.raises(space.SpaceError, match=f"cell {cell} of the base file has no {name}$"):
        space.check_base(base, "trial.yaml")


def test_base_without_unit_devices():
    base = base_data()
    del base["currents"]["unit_pfet"]
    with pytest.raises(space.SpaceError, match="trial.yaml: the base file has no 'unit_pfet'"):
        space.check_base(base, "trial.yaml")


def test_base_file_accepted():
    space.check_base(base_data(), str(BASE))
