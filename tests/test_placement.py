from dataclasses import replace
from pathlib import Path

import pytest

from ortolan import placement, sizing
from ortolan.placement import CCM, CRST, CSET, DUMMY, PlacementError

SIZING = Path(__file__).resolve().parents[1] / "design" / "ccls_rx.sizing.yaml"


@pytest.fixture(scope="module")
def capacitors():
    return sizing.load(SIZING).capacitors


def grid_of(*rows_top_first):
    return [row.split() for row in reversed(rows_top_first)]


def test_default_pattern_has_coinciding_centroids(capacitors):
    grid = placement.common_centroid(capacitors)

    assert len(grid) == 4 and all(len(row) == 6 for row in grid)
    assert sum(row.count(DUMMY) for row in grid) == capacitors.dummy_units
    assert set(grid[0]) == set(grid[-1]) == {DUMMY}
    assert all(row[0] == row[-1] == DUMMY for row in grid)
    assert len(set(placement.centroids(grid).values())) == 1
    assert placement.centroid_offsets(grid) == []


def test_default_pattern_interleaves_the_groups(capacitors):
    grid = placement.common_centroid(capacitors)
    core = [row[1:-1] for row in grid[1:-1]]

    for row in core:
        assert all(left != right or left == CCM for left, right in zip(row, row[1:]))
    for y, row in enumerate(core):
        for x, name in enumerate(row):
            assert core[len(core) - 1 - y][len(row) - 1 - x] == name


def test_unit_swapped_into_the_ring_is_reported(capacitors):
    grid = placement.common_centroid(capacitors)
    x, y = grid[2].index(CSET), 2
    grid[y][x], grid[-1][-1] = DUMMY, CSET

    messages = placement.centroid_offsets(grid)
    assert any(CSET in message and CRST in message for message in messages)
    assert any(CSET in message and CCM in message for message in messages)
    assert not any(CRST in message and CCM in message for message in messages)


def test_limit_of_one_grid_step():
    just_past = grid_of("CRST CSET CSET DUMMY DUMMY",
                        "CCM  CCM  CCM  CRST  CCM")
    at_limit = grid_of("CRST CSET CSET DUMMY DUMMY",
                       "CCM  CCM  CCM  CCM   CRST")

    assert placement.centroid_offsets(just_past) == [
        "CSET and CCM centroids are 1.031 grid steps apart, more than 1"]
    assert placement.centroid_offsets(at_limit) == []


@pytest.mark.parametrize("row, worst, second", [
    ("CSET CRST CSET CRST DUMMY CCM CCM CCM CCM", (CSET, CCM), (CRST, CCM)),
    ("CRST CSET CRST CSET DUMMY CCM CCM CCM CCM", (CRST, CCM), (CSET, CCM)),
])
def test_worst_offset_comes_first(row, worst, second):
    messages = placement.centroid_offsets([row.split()])

    assert len(messages) == 2
    assert messages[0].startswith(f"{worst[0]} and {worst[1]} centroids are 5.500")
    assert messages[1].startswith(f"{second[0]} and {second[1]} centroids are 4.500")


@pytest.mark.parametrize("grid, complaint", [
    (grid_of("CSET CRST", "CRST CSET"), "no CCM"),
    ([["CSET", "CRST", "CCM"], ["CCM", "CSET"]], "not rectangular"),
    ([["CSET", "CRST", "CCM", "CMX"]], "unknown unit 'CMX'"),
    ([], "no rows"),
    ([["CSET", "CRST", "CCM"], []], "row 1 of the grid is empty"),
])
def test_garbled_grid_fails_clearly(grid, complaint):
    with pytest.raises(PlacementError, match=complaint):
        placement.centroid_offsets(grid)


def test_dummy_count_must_match_the_ring(capacitors):
    with pytest.raises(PlacementError, match="needs 16 dummy units.*dummy_units = 12"):
        placement.common_centroid(replace(capacitors, dummy_units=12))


def test_odd_group_without_a_centre_fails(capacitors):
    with pytest.raises(PlacementError, match="point-symmetric pairs"):
        placement.common_centroid(replace(capacitors, cset_units=3, crst_units=3))
