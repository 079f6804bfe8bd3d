import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import geometry
from ortolan import sizing

# device, drain, gate and source from left to right, with every body on its row's rail
PFET_ROW = (
    ("MCP", "VDDH", "VBP", "VDDH"),
    ("MRA", "VBN", "PB", "VDDH"),
    ("MRP", "VBP", "VBP", "XR"),
    ("MPI", "A2", "VBP", "X"),
    ("M1", "A1", "A1", "VDDH"),
    ("M2", "SET1", "A1", "VDDH"),
    ("MUP", "SET2", "PB", "VDDH"),
    ("MB1P", "SET1B", "SET1", "VDDH"),
    ("MB2P", "D1", "SET1B", "VDDH"),
    ("MIP", "D2", "SET2", "VDDH"),
    ("MOP1", "O1", "D1", "VDDH"),
    ("MOP2", "DETB", "D2", "O1"),
    ("MOIP", "DET", "DETB", "VDDH"),
)

NFET_ROW = (
    ("MCN", "VSSH", "VBN", "VSSH"),
    ("MRB", "VBP", "NB", "VSSH"),
    ("MRX", "XR", "XR", "VSSH"),
    ("MRN", "VBN", "VBN", "XR"),
    ("M6", "SET2", "A2", "VSSH"),
    ("M5", "A2", "A2", "VSSH"),
    ("MNI", "A1", "VBN", "X"),
    ("MDN", "SET1", "NB", "VSSH"),
    ("MB1N", "SET1B", "SET1", "VSSH"),
    ("MB2N", "D1", "SET1B", "VSSH"),
    ("MIN", "D2", "SET2", "VSSH"),
    ("MON1", "DETB", "D1", "VSSH"),
    ("MON2", "DETB", "D2", "VSSH"),
    ("MOIN", "DET", "DETB", "VSSH"),
)

# MNI straddles the boundary of MPI and M1, and the detectors line up under
# their pfets
CENTRED_ON_BOUNDARY = {"MNI": ("MPI", "M1")}
ALIGNED_LEFT = {"MB1N": "MB1P"}

RAILS = {"pfet": "VDDH", "nfet": "VSSH"}

# via pads as narrow and long side
VIA1_CUT_UM = 0.15
VIA1_PAD_UM = (0.26, 0.32)
VIA2_CUT_UM = 0.20
VIA2_MET2_PAD_UM = (0.28, 0.37)
MCON_UM = 0.17
LICON_UM = 0.17

STRAP_UM = 0.26
TRACK_UM = 0.34
TRACK_PITCH_UM = 0.64
TRACK_MIN_UM = 1.00
TRACK_OVERHANG_UM = 0.30
TRACK_GAP_UM = 1.00
# straps of two different nets that enter the channel from opposite rows
# closer than this must not overlap in height
STRAP_CLEARANCE_UM = 0.45
CHANNEL_MARGIN_UM = 0.40

DEVICE_GAP_UM = 0.40
RING_TAP_UM = 0.29
RING_LI_UM = 0.33
RING_MET1_UM = 0.40
IMPLANT_OVER_TAP_UM = 0.125
CONTACT_PITCH_UM = 0.50
IMPLANT_SPACE_UM = 0.40
NWELL_CLEARANCE_UM = 0.40
# n-well ring over the deep n-well edge, outside and inside
NWELL_OUTSIDE_DNWELL_UM = 0.50
NWELL_INSIDE_DNWELL_UM = 1.10
PIN_UM = 0.30


@dataclass
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    cell: db.Cell
    nf: int
    columns: list
    gate_rows: list
    ring: db.DBox
    ring_metal: db.DBox
    tap: db.DBox
    bbox: db.DBox
    transform: db.DTrans = field(default_factory=db.DTrans)

    @property
    def rail(self):
        return RAILS[self.polarity]

    @property
    def facing(self):
        """+1 when the channel lies above the device, -1 below."""
        return -1 if self.polarity == "pfet" else 1

    def box(self, local):
        return self.transform * local

    def outline(self):
        return self.box(self.bbox)

    def ring_lines(self):
        return self.box(self.ring)


@dataclass
class Strap:
    net: str
    x_um: float
    y_um: float
    direction: int


@dataclass
class Floorplan:
    devices: dict
    channel_top_um: float = 0.0
    tracks: dict = field(default_factory=dict)
    track_extent: dict = field(default_factory=dict)
    nwell_ring: db.DBox = None
    ptap_ring: db.DBox = None


def um(value_dbu):
    return value_dbu * geometry.DBU_UM


def dbox(box):
    return db.DBox(um(box.left), um(box.bottom), um(box.right), um(box.top))


def merged(cell, name):
    index = geometry.layer(cell.layout(), name)
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rect(cell, name, box):
    geometry.rect(cell, name, box.left, box.bottom, box.right, box.top)


def centred(x, y, width, height):
    return db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(cell, x, y, met1_long="y", met2_long="y"):
    narrow, long = VIA1_PAD_UM
    pads = {"x": (long, narrow), "y": (narrow, long)}
    geometry.square(cell, "via", x, y, VIA1_CUT_UM)
    rect(cell, "met1", centred(x, y, *pads[met1_long]))
    rect(cell, "met2", centred(x, y, *pads[met2_long]))


def via2(cell, x, y):
    geometry.square(cell, "via2", x, y, VIA2_CUT_UM)
    rect(cell, "met2", centred(x, y, *VIA2_MET2_PAD_UM))


def vertical(cell, name, x, y1, y2, width):
    rect(cell, name, db.DBox(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))


def horizontal(cell, name, y, x1, x2, width):
    rect(cell, name, db.DBox(min(x1, x2), y - width / 2, max(x1, x2), y + width / 2))


# device terminals

def read_devices(layout, cell_sizes, folder):
    devices = {}
    for polarity, row in (("pfet", PFET_ROW), ("nfet", NFET_ROW)):
        for name, drain, gate, source in row:
            size = cell_sizes[name]
            if not size.model.startswith(polarity):
                raise ValueError(f"{name} is a {size.model}, placed in the {polarity} row")
            cell = geometry.read_device(layout, Path(folder) / f"rx_path_{name}.gds")
            devices[name] = terminals(name, polarity, drain, gate, source, cell, size.nf)
    missing = set(cell_sizes) - set(devices)
    if missing:
        raise ValueError(f"devices without a place in the floorplan: {', '.join(sorted(missing))}")
    return devices


def terminals(name, polarity, drain, gate, source, cell, nf):
    """Finds the source and drain columns, the gate pads and the tap ring of one generated device."""
    diff = dbox(merged(cell, "diff").bbox())
    tap = merged(cell, "tap")
    outer, inner = dbox(tap.bbox()), dbox(tap.holes().bbox())
    ring = db.DBox((outer.left + inner.left) / 2, (outer.bottom + inner.bottom) / 2,
                   (outer.right + inner.right) / 2, (outer.top + inner.top) / 2)

    columns, top_pads, bottom_pads, ring_metal = [], [], [], None
    for polygon in merged(cell, "met1").each():
        shape = dbox(polygon.bbox())
        middle = shape.center().y
        if middle < inner.bottom:
            ring_metal = shape
            continue
        if middle > diff.top:
            top_pads.append(shape)
        elif middle < diff.bottom:
            bottom_pads.append(shape)
        else:
            columns.append(shape)
    columns.sort(key=lambda shape: shape.left)
    if ring_metal is None:
        raise RuntimeError(f"{name}: the tap ring has no met1 on its bottom side")
    if len(columns) != nf + 1:
        raise RuntimeError(f"{name}: found {len(columns)} source and drain columns for nf = {nf}")

    gate_rows = []
    for pads in (bottom_pads, top_pads):
        if pads:
            gate_rows.append(db.DBox(min(p.left for p in pads), min(p.bottom for p in pads),
                                     max(p.right for p in pads), max(p.top for p in pads)))
    bbox = dbox(cell.bbox())
    return Device(name, polarity, drain, gate, source, cell, nf, columns, gate_rows, ring, ring_metal, outer, bbox)


# placement

def pack(devices, names, start_um, targets):
    """Left edges from start_um, moved right to a device's target where one is given."""
    lefts, x = {}, start_um
    for name in names:
        x = max(x, targets.get(name, x))
        lefts[name] = x
        x += devices[name].bbox.width() + DEVICE_GAP_UM
    return lefts


def row_lefts(devices):
    pfets = [entry[0] for entry in PFET_ROW]
    nfets = [entry[0] for entry in NFET_ROW]
    pfet_lefts = pack(devices, pfets, 0.0, {})

    targets = {}
    for name, (left, right) in CENTRED_ON_BOUNDARY.items():
        boundary = (pfet_lefts[left] + devices[left].bbox.width() + pfet_lefts[right]) / 2
        targets[name] = geometry.snap(boundary - devices[name].bbox.width() / 2)
    for name, partner in ALIGNED_LEFT.items():
        targets[name] = pfet_lefts[partner]

    first = min(nfets.index(name) for name in targets)
    leading = nfets[:first]
    width = sum(devices[name].bbox.width() + DEVICE_GAP_UM for name in leading)
    start = targets[nfets[first]] - width
    if start < 0:
        targets = {name: x - start for name, x in targets.items()}
        pfet_lefts = {name: x - start for name, x in pfet_lefts.items()}
        start = 0.0
    return pfet_lefts, pack(devices, nfets, start, targets)


def set_row(devices, lefts, mirror, edge_um):
    """Places a row with every device's channel side on edge_um."""
    for name, left in lefts.items():
        device = devices[name]
        x = geometry.snap(left - device.bbox.left)
        y = geometry.snap(edge_um + device.bbox.top if mirror else edge_um - device.bbox.top)
        device.transform = db.DTrans(0, mirror, x, y)


def place_devices(top, devices):
    """Both rows, with the channel between them as high as its tracks need."""
    pfet_lefts, nfet_lefts = row_lefts(devices)
    set_row(devices, nfet_lefts, False, 0.0)
    set_row(devices, pfet_lefts, True, 0.0)
    plan = Floorplan(devices)

    # the channel needs only the x of each strap, so the pfets wait at 0
    # until its height is known
    pins = [(strap.net, strap.x_um, "top" if strap.direction < 0 else "bottom")
            for strap in channel_straps(devices)]
    plan.tracks, count = assign_tracks(pins)

    ring_um = IMPLANT_SPACE_UM + 2 * IMPLANT_OVER_TAP_UM + RING_TAP_UM + NWELL_CLEARANCE_UM + CHANNEL_MARGIN_UM
    tracks_um = 2 * CHANNEL_MARGIN_UM + (count - 1) * TRACK_PITCH_UM + TRACK_UM
    plan.channel_top_um = geometry.snap(max(tracks_um, ring_um))
    set_row(devices, pfet_lefts, True, plan.channel_top_um)

    for device in devices.values():
        offset = device.transform.disp
        geometry.place(top, device.cell, offset.x, offset.y, mirror=device.transform.is_mirror())
    return plan


def track_y(plan, index):
    return plan.channel_top_um - CHANNEL_MARGIN_UM - TRACK_UM / 2 - index * TRACK_PITCH_UM


def assign_tracks(pins):
    """Left-edge channel routing with vertical constraints.

    Each pin is (net, x_um, side), with side "top" or "bottom". Returns the
    track of each net, counted from the top, and the number of tracks.
    """
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    above = {net: set() for net in spans}
    tops = [(net, x) for net, x, side in pins if side == "top"]
    bottoms = [(net, x) for net, x, side in pins if side == "bottom"]
    for upper, x_upper in tops:
        for lower, x_lower in bottoms:
            if upper != lower and abs(x_upper - x_lower) < STRAP_CLEARANCE_UM:
                above[lower].add(upper)

    tracks, track = {}, 0
    while len(tracks) < len(spans):
        ready = sorted((net for net in spans if net not in tracks and above[net] <= tracks.keys()),
                       key=lambda net: spans[net])
        if not ready:
            waiting = sorted(net for net in spans if net not in tracks)
            raise RuntimeError(f"channel has a cycle of vertical constraints among {', '.join(waiting)}")
        end = None
        for net in ready:
            if end is None or spans[net][0] >= end + TRACK_GAP_UM:
                tracks[net] = track
                end = spans[net][1]
        track += 1
    return tracks, track


# routing inside the devices

def channel_straps(devices):
    return [strap for device in devices.values() for strap in [gate_strap(device)] + column_straps(device)
            if strap.net != device.rail]


def gate_strap(device):
    """The gate leaves on the right side of the tap ring, from the gate row nearest the channel."""
    ring = device.ring_lines()
    rows = [device.box(row).center().y for row in device.gate_rows]
    nearest = max(rows) if device.facing > 0 else min(rows)
    return Strap(device.gate, ring.right, nearest, device.facing)


def column_straps(device):
    """One strap for each source and drain column, from a via at the column's end."""
    straps = []
    for index, column in enumerate(device.columns):
        net = device.source if index % 2 == 0 else device.drain
        placed = device.box(column)
        direction = -device.facing if net == device.rail else device.facing
        end = placed.top if direction > 0 else placed.bottom
        y = end - direction * VIA1_PAD_UM[1] / 2
        straps.append(Strap(net, placed.center().x, y, direction))
    return straps


def route_devices(top, plan):
    for device in plan.devices.values():
        ring = device.ring_lines()
        rows = []
        for row in device.gate_rows:
            bar = device.box(row)
            rect(top, "met1", db.DBox(bar.left, bar.bottom, ring.right + VIA1_PAD_UM[1] / 2, bar.top))
            via1(top, ring.right, bar.center().y, met1_long="x")
            rows.append(bar.center().y)
        if len(rows) > 1:
            vertical(top, "met2", ring.right, min(rows), max(rows), STRAP_UM)
        for strap in column_straps(device):
            via1(top, strap.x_um, strap.y_um)


def route_channel(top, plan):
    crossing = channel_straps(plan.devices)
    for net, track in plan.tracks.items():
        y = track_y(plan, track)
        straps = sorted((strap for strap in crossing if strap.net == net), key=lambda strap: strap.x_um)
        last = None
        for strap in straps:
            vertical(top, "met2", strap.x_um, strap.y_um, y, STRAP_UM)
            # join close straps of one net in met2 under a single via2,
            # because straps from opposite rows can land closer than via2
            # spacing allows
            if last is not None and strap.x_um - last < STRAP_CLEARANCE_UM:
                horizontal(top, "met2", y, last, strap.x_um, VIA2_MET2_PAD_UM[1])
            else:
                via2(top, strap.x_um, y)
                last = strap.x_um
        low, high = straps[0].x_um, straps[-1].x_um
        reach = max(TRACK_OVERHANG_UM, (TRACK_MIN_UM - (high - low)) / 2)
        horizontal(top, "met3", y, low - reach, high + reach, TRACK_UM)
        plan.track_extent[net] = (low, high, y)


def route_rails(top, plan):
    for device in plan.devices.values():
        metal = device.box(device.ring_metal)
        y = metal.top + VIA1_PAD_UM[1] / 2 if device.facing < 0 else metal.bottom - VIA1_PAD_UM[1] / 2
        for strap in column_straps(device):
            if strap.net == device.rail:
                vertical(top, "met2", strap.x_um, strap.y_um, y, STRAP_UM)
                via1(top, strap.x_um, y)


# rings and wells

def tap_ring(top, lines, implant):
    """Tap ring on the centre lines given, with licon, li, mcon and met1 all round."""
    half = RING_TAP_UM / 2
    grow_li = (RING_LI_UM - RING_TAP_UM) / 2
    grow_met1 = (RING_MET1_UM - RING_TAP_UM) / 2
    sides = (
        db.DBox(lines.left - half, lines.bottom - half, lines.right + half, lines.bottom + half),
        db.DBox(lines.left - half, lines.top - half, lines.right + half, lines.top + half),
        db.DBox(lines.left - half, lines.bottom - half, lines.left + half, lines.top + half),
        db.DBox(lines.right - half, lines.bottom - half, lines.right + half, lines.top + half),
    )
    for side in sides:
        rect(top, "tap", side)
        rect(top, implant, side.enlarged(IMPLANT_OVER_TAP_UM, IMPLANT_OVER_TAP_UM))
        rect(top, "li1", side.enlarged(grow_li, grow_li))
        rect(top, "met1", side.enlarged(grow_met1, grow_met1))

    margin = 2 * CONTACT_PITCH_UM
    for y in (lines.bottom, lines.top):
        for x in contact_positions(lines.left + margin, lines.right - margin):
            contacts(top, x, y)
    for x in (lines.left, lines.right):
        for y in contact_positions(lines.bottom + margin, lines.top - margin):
            contacts(top, x, y)


def contact_positions(start, end):
    count = int((end - start) / CONTACT_PITCH_UM) + 1
    offset = (end - start - (count - 1) * CONTACT_PITCH_UM) / 2
    return [geometry.snap(start + offset + index * CONTACT_PITCH_UM) for index in range(count)]


def contacts(top, x, y):
    geometry.square(top, "licon", x, y, LICON_UM)
    geometry.square(top, "mcon", x, y, MCON_UM)


def draw_rings(top, plan):
    devices = plan.devices.values()
    nfets = [device for device in devices if device.polarity == "nfet"]
    pfets = [device for device in devices if device.polarity == "pfet"]
    taps = [device.box(device.tap) for device in devices]
    reach = 2 * IMPLANT_OVER_TAP_UM + IMPLANT_SPACE_UM + RING_TAP_UM / 2
    nwell_bottom = min(device.outline().bottom for device in pfets)

    # p+ ring on VSSH around the isolated p-well
    ptap = db.DBox(geometry.snap(min(tap.left for tap in taps) - reach),
                   geometry.snap(min(device.box(device.tap).bottom for device in nfets) - reach),
                   geometry.snap(max(tap.right for tap in taps) + reach),
                   geometry.snap(nwell_bottom - NWELL_CLEARANCE_UM - RING_TAP_UM / 2))
    tap_ring(top, ptap, "psdm")
    plan.ptap_ring = ptap

    # deep n-well, the n-well ring over its edge and the n+ ring on VDDH
    centre = (NWELL_INSIDE_DNWELL_UM - NWELL_OUTSIDE_DNWELL_UM) / 2
    inset = RING_TAP_UM / 2 + NWELL_CLEARANCE_UM + NWELL_INSIDE_DNWELL_UM
    ntap_top = geometry.snap(max(device.box(device.tap).top for device in pfets) + reach)
    dnwell = db.DBox(ptap.left - inset, ptap.bottom - inset, ptap.right + inset, ntap_top + centre)
    rect(top, "dnwell", dnwell)
    outer = dnwell.enlarged(NWELL_OUTSIDE_DNWELL_UM, NWELL_OUTSIDE_DNWELL_UM)
    inner = dnwell.enlarged(-NWELL_INSIDE_DNWELL_UM, -NWELL_INSIDE_DNWELL_UM)
    nwell = region(outer) - region(inner) + region(db.DBox(outer.left, nwell_bottom, outer.right, outer.top))
    top.shapes(geometry.layer(top.layout(), "nwell")).insert(nwell.merged())
    ntap = dnwell.enlarged(-centre, -centre)
    tap_ring(top, ntap, "nsdm")
    plan.nwell_ring = ntap

    # each device ring joins the outer ring on its rail side
    for device in nfets:
        metal = device.box(device.ring_metal)
        rect(top, "met1", db.DBox(metal.left, ptap.bottom, metal.right, metal.top))
    for device in pfets:
        metal = device.box(device.ring_metal)
        rect(top, "met1", db.DBox(metal.left, metal.bottom, metal.right, ntap.top))


def region(box):
    return db.Region(box.to_itype(geometry.DBU_UM))


# labels

def label_ports(top, plan):
    for net in ("X", "A1", "A2", "NB", "PB", "DET"):
        low, high, y = plan.track_extent[net]
        geometry.label(top, "met3", geometry.snap((low + high) / 2), y, net, PIN_UM)
    ntap, ptap = plan.nwell_ring, plan.ptap_ring
    geometry.label(top, "met1", ntap.left, geometry.snap(ntap.center().y), "VDDH", PIN_UM)
    geometry.label(top, "met1", geometry.snap(ptap.center().x), ptap.bottom, "VSSH", PIN_UM)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: rx_path.py SIZING DEVICE_FOLDER OUTPUT_GDS")
    sizing_path, folder, output = argv[1:]
    cell_sizes = sizing.load(sizing_path).cells["rx_path"]

    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    top = layout.create_cell("rx_path")
    devices = read_devices(layout, cell_sizes, folder)

    plan = place_devices(top, devices)
    route_devices(top, plan)
    route_channel(top, plan)
    route_rails(top, plan)
    draw_rings(top, plan)
    label_ports(top, plan)

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(output)
    box = dbox(top.bbox())
    print(f"rx_path: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
