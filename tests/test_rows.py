import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import geometry, matching, rows
from layout.rows import Device, Row
from ortolan import sizing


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


# the inverter cell and its own device cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INVERTER_NETLIST = CASES / "rows_inverter.spice"
KEEPER_NETLIST = CASES / "rows_latch_keeper.spice"
FAR_RAIL_NETLIST = CASES / "rows_far_rail.spice"
SIZING = ROOT / "design" / "ccls_rx.sizing.yaml"
PDK = os.environ.get("PDK", "sky130A")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"

NFET = Device("MN", "OUT", "IN", "VSSH")
PFET = Device("MP", "OUT", "IN", "VDDH")
SIZES = {
    "MN": sizing.Device("MN", "nfet_01v8", 1.0, 0.15, 1),
    "MP": sizing.Device("MP", "pfet_01v8", 2.0, 0.15, 1),
}


def inverter_cell(nfets=(NFET,), pfets=(PFET,), probes=(), name="rows_inverter"):
    return rows.Cell(name, (Row("nfet", nfets), Row("pfet", pfets)), probes)


INVERTER = inverter_cell()


@pytest.fixture(scope="module")
def device_folder(tmp_path_factory):
    work = tmp_path_factory.mktemp("rows_inverter")
    listing = work / "devices.tcl"
    listing.write_text(rows.devices_tcl(INVERTER, SIZES))
    environment = dict(os.environ, DEVICES=str(listing), CELL=INVERTER.name, OUT=str(work / "devices"))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/devices.tcl"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in SIZES:
        assert (work / "devices" / f"{INVERTER.name}_{name}.gds").is_file(), result.stdout + result.stderr
    return work / "devices"


@pytest.fixture(scope="module")
def inverter(device_folder, tmp_path_factory):
    built = rows.build(INVERTER, SIZES, INVERTER_NETLIST, device_folder)
    path = tmp_path_factory.mktemp("rows_gds") / "rows_inverter.gds"
    rows.write(built, path)
    return built, path


def drawn_terminals(path):
    """Gate and diffusion nets of every finger by row, each net by its labels; a net with no
    label reads as an empty name and one with two labels as both."""
    layout, top = matching.read_top(path)
    nwell = [polygon.to_dtype(layout.dbu) for polygon in matching.flat(layout, top, "nwell").merged().each()]
    found = {"nfet": [], "pfet": []}
    for finger in matching.extract_fingers(layout, top):
        inside = any(polygon.inside(db.DPoint(finger.x_um, finger.y_um)) for polygon in nwell)
        names = [",".join(sorted(net)) for net in (finger.gate, *finger.sides)]
        found["pfet" if inside else "nfet"].append((names[0], tuple(sorted(names[1:]))))
    return found


# schematic reading

def test_schematic_joins_continuation_lines_and_keeps_to_its_subcircuit():
    ports, devices = rows.read_schematic(INVERTER_NETLIST, "rows_inverter")
    assert ports == ["IN", "OUT", "VDDH", "VSSH"]
    assert devices == {
        "MN": ("nfet_01v8", ["OUT", "IN", "VSSH", "VSSH"]),
        "MP": ("pfet_01v8", ["OUT", "IN", "VDDH", "VDDH"]),
    }


# the drawn inverter

def test_each_port_label_lies_on_the_net_of_its_terminals(inverter):
    _, path = inverter
    assert drawn_terminals(path) == {"nfet": [("IN", ("OUT", "VSSH"))], "pfet": [("IN", ("OUT", "VDDH"))]}


def test_each_port_shape_is_on_its_layer_and_holds_its_label(inverter):
    built, path = inverter
    layout, top = matching.read_top(path)
    to_dbu = db.CplxTrans(layout.dbu).inverted()
    assert sorted(built.ports) == ["IN", "OUT", "VDDH", "VSSH"]
    assert {net: name for net, (name, _) in built.ports.items()} == \
        {"IN": "met3", "OUT": "met3", "VDDH": "met1", "VSSH": "met1"}

    for net, (name, box) in built.ports.items():
        shape = db.Region(to_dbu * box)
        assert (shape - matching.flat(layout, top, name)).is_empty(), net

        texts = [text for text in matching.flat(layout, top, name, geometry.LABELS, db.Texts).each()
                 if text.string == net and box.contains(db.DPoint(text.x * layout.dbu, text.y * layout.dbu))]
        assert len(texts) == 1, net
        point = db.DPoint(texts[0].x * layout.dbu, texts[0].y * layout.dbu)
        assert box.contains(point), net

        pins = db.Region(layout.begin_shapes(top, geometry.layer(layout, name, geometry.PINS)))
        pin = pins.interacting(db.Region(to_dbu * db.DBox(point, point).enlarged(0.001, 0.001)))
        assert pin.count() == 1 and (pin - shape).is_empty(), net


def test_pfet_taps_sit_on_a_labelled_body_line_apart_from_the_rail(inverter):
    built, path = inverter
    layout, top = matching.read_top(path)
    metal = matching.flat(layout, top, "met1").merged()
    labels = [db.Point(text.x, text.y) for text in matching.flat(layout, top, "met1", geometry.LABELS, db.Texts).each()
              if text.string == "VDDH"]
    assert len(labels) == 2
    pieces = [metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))) for point in labels]
    assert all(piece.count() == 1 for piece in pieces)
    rail = db.Region(db.CplxTrans(layout.dbu).inverted() * built.ports["VDDH"][1])
    body = [piece for piece in pieces if (piece & rail).is_empty()]
    assert len(body) == 1

    ntaps = matching.flat(layout, top, "tap") & matching.flat(layout, top, "nsdm")
    assert not ntaps.is_empty()
    contacts = matching.flat(layout, top, "mcon")
    assert (contacts.interacting(ntaps) - body[0]).is_empty()
    assert (contacts.interacting(ntaps) & rail).is_empty()


def test_two_builds_write_the_same_bytes(device_folder, tmp_path):
    paths = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for path in paths:
        rows.write(rows.build(INVERTER, SIZES, INVERTER_NETLIST, device_folder), path)
    assert paths[0].read_bytes() == paths[1].read_bytes()


# a push-pull follower drains into both rails and a pseudo-nmos load takes its gate from VSSH
FAR_RAIL = {
    "rows_follower": (Device("MN", "VDDH", "IN", "OUT"), Device("MP", "VSSH", "IN", "OUT"),
                      {"nfet": [("IN", ("OUT", "VDDH"))], "pfet": [("IN", ("OUT", "VSSH"))]}),
    "rows_pseudo_nmos": (Device("MN", "OUT", "IN", "VSSH"), Device("MP", "OUT", "VSSH", "VDDH"),
                         {"nfet": [("IN", ("OUT", "VSSH"))], "pfet": [("VSSH", ("OUT", "VDDH"))]}),
}


@pytest.mark.parametrize("name", FAR_RAIL)
def test_terminal_on_the_other_rows_rail_reaches_that_rail(device_folder, tmp_path, name):
    nfet, pfet, expected = FAR_RAIL[name]

    # the device cells depend only on the sizes, so the inverter's serve under this cell's prefix
    for device in SIZES:
        shutil.copy(device_folder / f"{INVERTER.name}_{device}.gds", tmp_path / f"{name}_{device}.gds")
    cell = inverter_cell(nfets=(nfet,), pfets=(pfet,), name=name)
    rows.write(rows.build(cell, SIZES, FAR_RAIL_NETLIST, tmp_path), tmp_path / f"{name}.gds")
    assert drawn_terminals(tmp_path / f"{name}.gds") == expected


# refusals

KEEPER = rows.Cell("latch", (
    Row("nfet", (Device("MSIN", "SETB", "SET", "VSSH"),)),
    Row("pfet", (Device("MSIP", "SETB", "SET", "VDDH"), Device("MKEEP", "SETB", "SET", "VDDH"))),
))


@pytest.mark.parametrize("command", ["devices", "gds"])
def test_device_missing_from_the_sizing_is_refused_and_nothing_written(tmp_path, command):
    # the schematic has the keeper, so the sizing file is the side that refuses
    assert "MKEEP" in rows.read_schematic(KEEPER_NETLIST, "latch")[1]
    output = tmp_path / "out" / ("latch.tcl" if command == "devices" else "latch.gds")
    folder = [str(tmp_path / "devices")] if command == "gds" else []

    with pytest.raises(SystemExit) as refusal:
        rows.main(KEEPER, ["latch.py", command, str(SIZING), str(KEEPER_NETLIST), *folder, str(output)])
    assert "the sizing file has no device MKEEP" in str(refusal.value.code)
    assert not output.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("nfet, net", [(Device("MN", "OUT", "EN", "VSSH"), "EN"),
                                       (Device("MN", "OUTB", "IN", "VSSH"), "OUTB")])
def test_net_missing_from_the_schematic_is_refused(tmp_path, nfet, net):
    with pytest.raises(rows.LayoutError, match=f"the row table routes {net}, which the schematic does not have"):
        rows.build(inverter_cell(nfets=(nfet,)), SIZES, INVERTER_NETLIST, tmp_path)


SPARE = sizing.Device("MX", "nfet_01v8", 1.0, 0.15, 1)
REFUSALS = {
    "missing device": (inverter_cell(pfets=()), SIZES, "the row table places no MP"),
    "extra device": (inverter_cell(nfets=(NFET, Device("MX", "OUT", "IN", "VSSH"))), dict(SIZES, MX=SPARE),
                     "the schematic has no device MX"),
    "wrong gate": (inverter_cell(nfets=(Device("MN", "IN", "OUT", "VSSH"),)), SIZES,
                   "MN is drain OUT, gate IN, source VSSH in the schematic and IN, OUT, VSSH in the row table"),
    "wrong body": (inverter_cell(name="rows_inverter_substrate"), SIZES,
                   "MN has its body on VSUB, its row's rail is VSSH"),
    "wrong row": (inverter_cell(nfets=(PFET,), pfets=(NFET,)), SIZES, "MP is a pfet_01v8, placed in the nfet row"),
    "wrong model": (INVERTER, dict(SIZES, MN=sizing.Device("MN", "nfet_01v8_lvt", 1.0, 0.15, 1)),
                    "MN is a nfet_01v8 in the schematic and a nfet_01v8_lvt in the sizing"),
    "probe on a port": (inverter_cell(probes=("OUT",)), SIZES, "probe OUT is no inner net of the schematic"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_row_table_that_differs_from_the_schematic_is_refused(case):
    cell, sizes, message = REFUSALS[case]
    ports, devices = rows.read_schematic(INVERTER_NETLIST, cell.name)
    with pytest.raises(rows.LayoutError, match=re.escape(f"{cell.name}: {message}")):
        rows.check_schematic(cell, ports, devices, sizes)


def test_unchanged_inverter_passes_the_schematic_check():
    ports, devices = rows.read_schematic(INVERTER_NETLIST, INVERTER.name)
    rows.check_schematic(INVERTER, ports, devices, SIZES)
