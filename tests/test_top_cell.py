import klayout.db as db
import pytest

from layout import ccls_rx, geometry


def empty_plan(obstacles=()):
    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    cell = layout.create_cell("blank")
    metal4 = db.Region()
    for box in obstacles:
        metal4.insert(box.to_itype(geometry.DBU_UM))
    instance = ccls_rx.Instance("xblank", cell, db.DTrans(), metal3=db.Region(), metal4=metal4)
    return ccls_rx.Plan({"xblank": instance}, lane_x_um=0.0, gaps={})


@pytest.mark.parametrize("taken_um", [9.0, 11.0])
def test_a_column_keeps_the_pitch_from_a_taken_one_on_either_side(taken_um):
    plan = empty_plan()
    ccls_rx.add_column(plan, "NB", taken_um, 0.0, 10.0)
    x = ccls_rx.choose_x(plan, "PB", 0.0, 20.0, 10.0, 0.0, 10.0)
    assert abs(x - taken_um) >= ccls_rx.COLUMN_PITCH_UM - 1e-9
    assert abs(x - 10.0) < 1.0


def test_a_column_may_share_x_with_one_in_another_span():
    plan = empty_plan()
    ccls_rx.add_column(plan, "NB", 10.0, 20.0, 30.0)
    assert ccls_rx.choose_x(plan, "PB", 0.0, 20.0, 10.0, 0.0, 10.0) == pytest.approx(10.0)


def test_a_column_clears_the_met4_of_a_cell():
    plan = empty_plan([db.DBox(9.0, -5.0, 11.0, 15.0)])
    x = ccls_rx.choose_x(plan, "PB", 0.0, 20.0, 10.0, 0.0, 10.0)
    reach = ccls_rx.COLUMN_UM / 2 + geometry.MIN_SPACE_UM["met4"]
    assert x + reach <= 9.0 + 1e-9 or x - reach >= 11.0 - 1e-9


def test_no_room_is_refused():
    plan = empty_plan([db.DBox(-5.0, -5.0, 25.0, 15.0)])
    with pytest.raises(SystemExit, match="no free met4 column for PB"):
        ccls_rx.choose_x(plan, "PB", 0.0, 20.0, 10.0, 0.0, 10.0)


def test_a_tap_ring_closes_on_every_layer():
    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    top = layout.create_cell("ring")
    ccls_rx.tap_ring(top, db.DBox(0.0, 0.0, 30.0, 20.0), "psdm", 1.0)
    for name in ("tap", "li1", "met1", "met2", "psdm"):
        region = db.Region(top.shapes(geometry.layer(layout, name))).merged()
        assert region.count() == 1
        polygon = next(iter(region.each()))
        assert polygon.holes() == 1
