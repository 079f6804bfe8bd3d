import pytest

from layout import rows


def test_disjoint_nets_share_a_track():
    tracks, count = rows.assign_tracks([
        ("A", 0.0, 0.0, "top"), ("A", 5.0, 0.0, "bottom"),
        ("B", 10.0, 0.0, "top"), ("B", 15.0, 0.0, "bottom"),
    ])
    assert count == 1
    assert tracks == {"A": 0, "B": 0}


def test_overlapping_nets_take_separate_tracks():
    tracks, count = rows.assign_tracks([
        ("A", 0.0, 0.0, "top"), ("A", 8.0, 0.0, "bottom"),
        ("B", 4.0, 0.0, "top"), ("B", 12.0, 0.0, "bottom"),
    ])
    assert count == 2
    assert tracks["A"] != tracks["B"]


def test_top_pin_over_bottom_pin_orders_the_tracks():
    # B enters from the top right above A's bottom pin, so B must run above A
    tracks, _ = rows.assign_tracks([
        ("A", 0.0, 0.0, "top"), ("A", 5.0, 0.0, "bottom"),
        ("B", 5.1, 0.0, "top"), ("B", 9.0, 0.0, "bottom"),
    ])
    assert tracks["B"] < tracks["A"]


def test_cyclic_constraints_are_refused():
    with pytest.raises(rows.LayoutError, match="cycle"):
        rows.assign_tracks([
            ("A", 0.0, 0.0, "top"), ("B", 0.1, 0.0, "bottom"),
            ("B", 5.0, 0.0, "top"), ("A", 5.1, 0.0, "bottom"),
        ])


def test_two_nets_entering_from_one_side_too_close_are_refused():
    with pytest.raises(rows.LayoutError, match="apart from one side"):
        rows.assign_tracks([("A", 0.0, 0.0, "top"), ("B", 0.3, 0.0, "top"), ("A", 3.0, 0.0, "bottom")])
