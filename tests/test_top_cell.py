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


def test_the_tub_strap_lies_outside_both_supply_straps():
    straps = ccls_rx.strap_boxes(db.DBox(0, 0, 100, 50), -5.0, 60.0)
    assert straps[("left", "tub")].right < straps[("left", "VDDH")].left < straps[("left", "VSSH")].left
    assert straps[("right", "tub")].left > straps[("right", "VDDH")].right > straps[("right", "VSSH")].right


@pytest.mark.parametrize("name", ["xset", "xrst"])
def test_a_body_line_reaches_the_tub_strap_and_a_rail_the_supply_strap(name):
    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    top = layout.create_cell("top")
    instance = ccls_rx.Instance(name, layout.create_cell("blank"), db.DTrans())
    instance.rails = [("VDDH", db.DBox(0, 20.0, 100, 21.0))]
    instance.bodies = [db.DBox(0, 21.3, 100, 21.9)]
    plan = ccls_rx.Plan({name: instance}, lane_x_um=0.0, gaps={})
    straps = ccls_rx.strap_boxes(db.DBox(0, 0, 100, 50), -5.0, 60.0)
    buses = {"VSSH": db.DBox(-3, 55, 103, 56.5), "VDDH": db.DBox(-5, 57.5, 105, 59)}
    ccls_rx.route_supplies(top, plan, straps, buses)

    side = "left" if name in ccls_rx.LEFT else "right"
    cuts = db.Region(top.begin_shapes_rec(geometry.layer(layout, "via2")))
    for strap, line in ((straps[(side, "VDDH")], instance.rails[0][1]), (straps[(side, "tub")], instance.bodies[0])):
        band = db.DBox(strap.left, line.bottom, strap.right, line.top).to_itype(layout.dbu)
        assert cuts.interacting(db.Region(band)).count() == 2
    for strap, line in ((straps[(side, "VDDH")], instance.bodies[0]), (straps[(side, "tub")], instance.rails[0][1])):
        band = db.DBox(strap.left, line.bottom, strap.right, line.top).to_itype(layout.dbu)
        assert cuts.interacting(db.Region(band)).is_empty()
