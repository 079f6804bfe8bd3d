import klayout.db as db
import pytest

from layout import ccls_rx, geometry, tub

TUB = (0.0, 0.0, 40.0, 40.0)


def label(top, name, x, y, text):
    geometry.label(top, name, x, y, text)


def draw(path, gap_um=0.0, nfet_x_um=20.0, second_tub=False, ground_around_array=True, ground_first=False,
         ring_net="VDDH", bare_side=False):
    """A tub with its three rings, one nfet and one capacitor plate, drawn small."""
    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    top = layout.create_cell("case")

    def ground():
        right = 60.0 if ground_around_array else 45.0
        ccls_rx.tap_ring(top, db.DBox(-5.0, -5.0, right, 45.0), "psdm", 1.0)
        label(top, "met1", 20.0, -5.0, "GND")

    if ground_first:
        ground()
    geometry.rect(top, "dnwell", *TUB)
    if second_tub:
        geometry.rect(top, "dnwell", 0.0, 46.5, 10.0, 56.5)
    geometry.ring(top, "nwell", 0.65, 0.65, 39.35, 39.35, 2.5)
    ccls_rx.tap_ring(top, db.DBox(0.65, 0.65, 39.35, 39.35), "nsdm", 1.0)
    label(top, "met1", 20.0, 0.65, ring_net)
    ccls_rx.tap_ring(top, db.DBox(4.0, 4.0, 36.0, 36.0), "psdm", 1.0)
    label(top, "met1", 20.0, 4.0, "VSSH")
    geometry.rect(top, "diff", nfet_x_um - 2.0, 19.0, nfet_x_um + 2.0, 21.0)
    geometry.rect(top, "nsdm", nfet_x_um - 2.2, 18.8, nfet_x_um + 2.2, 21.2)
    geometry.rect(top, "poly", nfet_x_um - 0.075, 18.0, nfet_x_um + 0.075, 22.0)
    geometry.rect(top, "capm", 50.0, 10.0, 55.0, 15.0)
    if not ground_first:
        ground()

    if gap_um:
        index = geometry.layer(layout, "tap")
        shapes = top.shapes(index)
        region = db.Region(shapes)
        shapes.clear()
        shapes.insert(region - db.Region(db.DBox(20.0, -6.0, 20.0 + gap_um, -4.0).to_itype(geometry.DBU_UM)))
    if bare_side:
        index = geometry.layer(layout, "licon")
        shapes = top.shapes(index)
        region = db.Region(shapes)
        shapes.clear()
        shapes.insert(region - db.Region(db.DBox(-6.0, -6.0, 61.0, -4.0).to_itype(geometry.DBU_UM)))
    layout.write(str(path))
    return path


def run(path, capsys):
    code = tub.main([str(path)])
    return code, capsys.readouterr().out


def test_a_whole_tub_passes(tmp_path, capsys):
    code, out = run(draw(tmp_path / "whole.gds"), capsys)
    assert code == 0, out
    assert out.splitlines()[-1] == "tub check: PASS (case)"
    assert "checked: deep n-wells: 1; nfet gates: 1" in out


@pytest.mark.parametrize("ground_first", [True, False])
def test_rings_in_either_order(tmp_path, capsys, ground_first):
    code, out = run(draw(tmp_path / "order.gds", ground_first=ground_first), capsys)
    assert code == 0, out


@pytest.mark.parametrize("case, message", [
    ({"gap_um": geometry.GRID_UM}, "no p+ ring on GND around the tub and the capacitor array closes"),
    ({"nfet_x_um": TUB[2] + 2.0 + geometry.GRID_UM}, "violation: nfet gate outside the tub"),
    ({"second_tub": True}, "2 deep n-wells where the tub must be the only one"),
    ({"ground_around_array": False}, "no p+ ring on GND around the tub and the capacitor array closes"),
    ({"ring_net": "VSSH"}, "n-well ring on VDDH around the tub is tied to VSSH, not VDDH alone"),
    ({"bare_side": True}, "p+ ring on GND around the tub and the capacitor array runs"),
], ids=["ring gap of one grid step", "nfet one grid step out", "second deep n-well",
        "ground ring around the tub alone", "ring on the wrong net", "side without contacts"])
def test_each_broken_tub_fails(tmp_path, capsys, case, message):
    code, out = run(draw(tmp_path / "case.gds", **case), capsys)
    assert code == 1
    assert message in out
    assert out.splitlines()[-1].startswith("tub check: FAIL")


def test_an_nfet_just_inside_passes_the_tub_rule(tmp_path, capsys):
    x = TUB[2] - 2.0 - geometry.GRID_UM
    _, out = run(draw(tmp_path / "inside.gds", nfet_x_um=x), capsys)
    assert "nfet gate outside the tub" not in out


def test_missing_unreadable_and_empty_layouts_fail(tmp_path, capsys):
    code, out = run(tmp_path / "absent.gds", capsys)
    assert code == 1 and "absent.gds is missing" in out and out.splitlines()[-1] == "tub check: FAIL (not run)"
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    code, out = run(garbled, capsys)
    assert code == 1 and "is not a readable layout" in out
    layout = db.Layout()
    layout.create_cell("blank")
    empty = tmp_path / "empty.gds"
    layout.write(str(empty))
    code, out = run(empty, capsys)
    assert code == 1 and "the cell blank of" in out and "is empty" in out
