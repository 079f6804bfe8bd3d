import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import geometry
from ortolan import kit, sizing

RAILS = {"nfet": "VSSH", "pfet": "VDDH"}
TAP_IMPLANT = {"nfet": "psdm", "pfet": "nsdm"}

# a row's own frame: the rail's outer edge at y = 0, the devices above it
# and the channel beyond them
RAIL_UM = 1.0
TAP_CENTRE_UM = 0.80
TAP_UM = 0.34
TAP_LENGTH_UM = 0.60
# the kit's latch-up rules ask for a tap contact within 15 um of every
# diffusion; an island every 5 um keeps the rail's mesh small after extraction
TAP_PITCH_UM = 5.0
IMPLANT_OVER_TAP_UM = 0.125
# a pfet row's n-well taps sit on a body line of their own beyond the rail, so that the
# tub's charging current reaches the port without crossing the rail that feeds the sources
BODY_GAP_UM = 0.30
BODY_UM = 0.60
BODY_CENTRE_UM = -(BODY_GAP_UM + BODY_UM / 2)
NWELL_OVER_TAP_UM = 0.20
DEVICE_START_UM = TAP_CENTRE_UM + TAP_UM / 2 + IMPLANT_OVER_TAP_UM + 0.10
STACK_GAP_UM = 1.20
CELL_MARGIN_UM = 0.80
DEVICE_GAP_UM = 0.45
LICON_UM = 0.17
MCON_UM = 0.17

# vias as cut and pad, the pad's long side along the wire that it ends
VIA1_CUT_UM = 0.15
VIA1_PAD_UM = (0.26, 0.32)
VIA2_CUT_UM = 0.20
VIA2_MET2_PAD_UM = (0.28, 0.37)
VIA2_MET3_PAD_UM = 0.33
VIA2_CLUSTER_UM = 0.50
VIA3_CUT_UM = 0.20
VIA3_MET3_PAD_UM = (0.38, 0.32)
STACK_MET3_UM = 0.50
VIA3_MET4_PAD_UM = 0.33

STRAP_UM = 0.26
BAR_UM = 0.30
BRIDGE_UM = 0.30
# a gate that leaves beside its device clears the end column's strap
EXIT_UM = 0.46
LINK_UM = 0.40
LINK_PITCH_UM = 1.00

TRACK_UM = 0.34
TRACK_PITCH_UM = 0.64
TRACK_MIN_UM = 1.00
TRACK_OVERHANG_UM = 0.30
# two nets on one track keep the metal spacing past both overhangs
TRACK_GAP_UM = 1.40
CHANNEL_MARGIN_UM = 0.45
# straps of two nets that enter the channel from opposite rows closer than
# this must not overlap in height
STRAP_CLEARANCE_UM = 0.45
PIN_UM = 0.30
# the upper row of a pair may move along the lower one to clear its channel
SHIFT_UM = 0.24
SHIFT_STEPS = 40


# letters of the devices in a matched pattern; D marks a dummy finger
LETTERS = "ABCEFGHIJK"


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Matched:
    """Devices of one gate and source interdigitated finger by finger, lettered A, B, C in
    the order given; D in the pattern is a dummy finger."""
    devices: tuple
    pattern: str

    @property
    def name(self):
        return "_".join(device.name for device in self.devices)

    @property
    def fingers(self):
        return self.pattern.replace(" ", "")

    def letter(self, device):
        return LETTERS[self.devices.index(device)]


@dataclass(frozen=True)
class Resistor:
    """A poly resistor laid along its row; first is the end that the generator draws on top."""
    name: str
    first: str
    second: str


@dataclass(frozen=True)
class Row:
    polarity: str
    entries: tuple

    @property
    def rail(self):
        return RAILS[self.polarity]


@dataclass(frozen=True)
class Cell:
    """Rows from the bottom up; each pair of rows faces one channel."""
    name: str
    rows: tuple
    probes: tuple = ()


@dataclass
class Finger:
    pad: db.DBox
    side: int


@dataclass
class Strap:
    net: str
    x_um: float
    y_um: float


@dataclass
class Element:
    entry: object
    rail: str
    cell: db.Cell
    orient: db.DTrans
    bbox: db.DBox = None
    columns: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    ends: dict = field(default_factory=dict)
    strip_nets: list = field(default_factory=list)
    gate_nets: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    offset: db.DVector = field(default_factory=db.DVector)

    def extent(self):
        box = self.bbox.dup()
        for _, shape in self.shapes:
            box += shape
        return box

    def place(self):
        return db.DTrans(self.offset) * self.orient


@dataclass
class Built:
    layout: db.Layout
    top: db.Cell
    ports: dict
    probes: dict


# the schematic

def read_schematic(path, cell):
    """Ports and device terminals of one subcircuit of an xschem netlist."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: schematic netlist not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0][0].upper() == "X":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is not None:
                devices[words[0][1:]] = (model.removeprefix("sky130_fd_pr__"), words[1:words.index(model)])
    if ports is None:
        raise LayoutError(f"{path}: no subcircuit {cell}")
    return ports, devices



def row_devices(cell):
    """Every device of the row table by name, with its row and its entry."""
    found = {}
    for row in cell.rows:
        for entry in row.entries:
            for device in entry.devices if isinstance(entry, Matched) else (entry,):
                if device.name in found:
                    raise LayoutError(f"{cell.name}: {device.name} is placed twice")
                found[device.name] = row, device
    return found


def check_schematic(cell, ports, devices, sizes):
    """Refuses a row table that differs from the schematic in devices, nets or ports."""
    placed = row_devices(cell)
    for name in placed:
        if name not in sizes:
            raise LayoutError(f"{cell.name}: the sizing file has no device {name}")
    missing = sorted(set(devices) - set(placed))
    if missing:
        raise LayoutError(f"{cell.name}: the row table places no {', '.join(missing)}")
    extra = sorted(set(placed) - set(devices))
    if extra:
        raise LayoutError(f"{cell.name}: the schematic has no device {', '.join(extra)}")

    nets = set(ports)
    for _, terminals in devices.values():
        nets.update(terminals)
    for name, (row, device) in placed.items():
        model, terminals = devices[name]
        if len(terminals) < (3 if isinstance(device, Resistor) else 4):
            raise LayoutError(f"{cell.name}: {name} has {len(terminals)} terminals in the schematic")
        routed = (device.first, device.second) if isinstance(device, Resistor) else \
            (device.drain, device.gate, device.source)
        for net in routed:
            if net not in nets:
                raise LayoutError(f"{cell.name}: the row table routes {net}, which the schematic does not have")
        if sizes[name].model != model:
            raise LayoutError(f"{cell.name}: {name} is a {model} in the schematic and a {sizes[name].model} in the sizing")
        if isinstance(device, Resistor):
            if model.startswith(("nfet", "pfet")) or sorted(terminals[:2]) != sorted(routed):
                raise LayoutError(f"{cell.name}: {name} joins {' and '.join(terminals[:2])} in the schematic")
            body = terminals[2]
        else:
            if not model.startswith(row.polarity):
                raise LayoutError(f"{cell.name}: {name} is a {model}, placed in the {row.polarity} row")
            drain, gate, source = routed
            if terminals[1] != gate or sorted((terminals[0], terminals[2])) != sorted((drain, source)):
                raise LayoutError(f"{cell.name}: {name} is drain {terminals[0]}, gate {terminals[1]}, source "
                                  f"{terminals[2]} in the schematic and {drain}, {gate}, {source} in the row table")
            body = terminals[3]
        if body != row.rail:
            raise LayoutError(f"{cell.name}: {name} has its body on {body}, its row's rail is {row.rail}")

    for net in cell.probes:
        if net not in nets or net in ports:
            raise LayoutError(f"{cell.name}: probe {net} is no inner net of the schematic")


# the device cells that Magic draws

def device_sizes(cell, sizes):
    """Each row element as a device cell: name, model and generator parameters."""
    found = []
    for row in cell.rows:
        for entry in row.entries:
            if isinstance(entry, Matched):
                members = [_size(cell, sizes, device.name) for device in entry.devices]
                first = members[0]
                for member in members[1:]:
                    if (member.model, member.l_um) != (first.model, first.l_um) or \
                            abs(member.finger_w_um - first.finger_w_um) > 1e-6:
                        raise LayoutError(f"{cell.name}: {member.name} differs from {first.name} in model, "
                                          f"length or finger width, so they cannot share one array")
                for device, member in zip(entry.devices, members):
                    count = entry.fingers.count(entry.letter(device))
                    if count != member.nf:
                        raise LayoutError(f"{cell.name}: the pattern of {entry.name} gives {member.name} "
                                          f"{count} fingers, the sizing {member.nf}")
                found.append((entry.name, first.model, {"w": first.finger_w_um, "l": first.l_um,
                                                         "nf": len(entry.fingers)}))
            elif isinstance(entry, Resistor):
                size = _size(cell, sizes, entry.name)
                found.append((entry.name, size.model, {"w": size.w_um, "l": size.l_um}))
            else:
                size = _size(cell, sizes, entry.name)
                found.append((entry.name, size.model, {"w": size.finger_w_um, "l": size.l_um, "nf": size.nf}))
    return found


def _size(cell, sizes, name):
    if name not in sizes:
        raise LayoutError(f"{cell.name}: the sizing file has no device {name}")
    return sizes[name]


def devices_tcl(cell, sizes):
    lines = [f"# generated by layout/rows.py from the sizing file for {cell.name}; do not edit", "set devices {"]
    for name, model, parameters in device_sizes(cell, sizes):
        words = " ".join(f"{key} {value:.6g}" for key, value in parameters.items())
        lines.append(f"  {{{name} {kit.model_name(model)} {{{words}}}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# terminals of a device cell, followed through its contacts

def region(cell, name):
    return db.Region(cell.begin_shapes_rec(geometry.layer(cell.layout(), name))).merged()


def dbox(box):
    return db.DBox(box.left * geometry.DBU_UM, box.bottom * geometry.DBU_UM,
                   box.right * geometry.DBU_UM, box.top * geometry.DBU_UM)


def metal_over(cell, start):
    """met1 reached from a region through licon, li1 and mcon."""
    licon = region(cell, "licon").interacting(start)
    li1 = region(cell, "li1").interacting(licon)
    mcon = region(cell, "mcon").interacting(li1)
    return region(cell, "met1").interacting(mcon)


def one_box(found, what):
    boxes = [dbox(polygon.bbox()) for polygon in found.each()]
    if len(boxes) != 1:
        raise LayoutError(f"{what}: reached {len(boxes)} pieces of met1, expected one")
    return boxes[0]


def mos_terminals(element):
    cell = element.cell
    diff, poly = region(cell, "diff"), region(cell, "poly")
    gates = sorted((diff & poly).each(), key=lambda polygon: polygon.bbox().center().x)
    strips = sorted((diff - poly).each(), key=lambda polygon: polygon.bbox().center().x)
    if not gates or len(strips) != len(gates) + 1:
        raise LayoutError(f"{cell.name}: {len(gates)} gates beside {len(strips)} source and drain regions")
    middle = dbox(diff.bbox()).center().y
    for index, strip in enumerate(strips):
        element.columns.append(one_box(metal_over(cell, db.Region(strip)), f"{cell.name} diffusion {index}"))
    licon = region(cell, "licon")
    for index, gate in enumerate(gates):
        stripe = poly.interacting(db.Region(gate))
        pad = one_box(metal_over(cell, licon.interacting(stripe).not_interacting(diff)), f"{cell.name} gate {index}")
        element.fingers.append(Finger(pad, 1 if pad.center().y > middle else -1))


def resistor_terminals(element):
    cell = element.cell
    body = db.Region(cell.begin_shapes_rec(cell.layout().layer(66, 13))).merged()
    if body.is_empty():
        raise LayoutError(f"{cell.name}: no resistor body (66/13) in the device cell")
    middle = dbox(body.bbox()).center().y
    contacts = region(cell, "licon").interacting(region(cell, "poly"))
    for polygon in metal_over(cell, contacts).each():
        pad = dbox(polygon.bbox())
        element.ends["first" if pad.center().y > middle else "second"] = pad
    if sorted(element.ends) != ["first", "second"]:
        raise LayoutError(f"{cell.name}: expected one contact at each end of the resistor body")


def turn(element):
    """Brings the terminals into the element's own frame: its channel towards +y."""
    trans = element.orient
    element.bbox = trans * dbox(element.cell.bbox())
    element.columns = [trans * column for column in element.columns]
    for finger in element.fingers:
        finger.pad = trans * finger.pad
    element.ends = {end: trans * pad for end, pad in element.ends.items()}


# nets of the strips and fingers

def assign_nets(element, cell_name):
    entry, rail = element.entry, element.rail
    count = len(element.fingers)
    if isinstance(entry, Device):
        if entry.gate == rail:
            raise LayoutError(f"{cell_name}: {entry.name} has its gate on the rail {rail}")
        element.strip_nets = [entry.source if index % 2 == 0 else entry.drain for index in range(count + 1)]
        element.gate_nets = [entry.gate] * count
        return

    letters = entry.fingers
    if len(letters) != count:
        raise LayoutError(f"{cell_name}: the pattern of {entry.name} has {len(letters)} fingers, its array {count}")
    members = {entry.letter(device): device for device in entry.devices}
    unknown = sorted({letter for letter in letters if letter != "D" and letter not in members})
    if unknown:
        raise LayoutError(f"{cell_name}: the pattern of {entry.name} holds {', '.join(unknown)}, "
                          f"which stand for no device")
    gates = {device.gate for device in entry.devices}
    sources = {device.source for device in entry.devices}
    if len(gates) != 1 or sources != {rail} or rail in gates:
        raise LayoutError(f"{cell_name}: {entry.name} must share one gate and have every source on {rail}")
    active = [index for index, letter in enumerate(letters) if letter != "D"]
    if not active:
        raise LayoutError(f"{cell_name}: the pattern of {entry.name} holds only dummies")
    first, last = active[0], active[-1]
    if "D" in letters[first:last + 1] or len(active) % 2:
        raise LayoutError(f"{cell_name}: the pattern of {entry.name} must hold an even run of fingers "
                          f"with dummies only at its ends")

    (gate,) = gates
    element.gate_nets = [rail if letter == "D" else gate for letter in letters]
    element.strip_nets = []
    for index in range(count + 1):
        if index <= first or index > last or (index - first) % 2 == 0:
            element.strip_nets.append(rail)
            continue
        left, right = letters[index - 1], letters[index]
        if left != right:
            raise LayoutError(f"{cell_name}: fingers {index - 1} and {index} of {entry.name} share a drain "
                              f"but belong to {members[left].name} and {members[right].name}")
        element.strip_nets.append(members[left].drain)


# wiring of one element in its own frame, with the rail's inner edge at rail_top

def via1(element, x, y, long_axis="y"):
    narrow, long = VIA1_PAD_UM
    width, height = (narrow, long) if long_axis == "y" else (long, narrow)
    pad = centred(x, y, width, height)
    element.shapes += [("via", centred(x, y, VIA1_CUT_UM, VIA1_CUT_UM)), ("met1", pad), ("met2", pad)]


def centred(x, y, width, height):
    return db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire_columns(element, rail_top, rail_middle):
    rail_pads = any(finger.side < 0 for finger in element.fingers)
    for column, net in zip(element.columns, element.strip_nets):
        x = column.center().x
        if net == element.rail and not rail_pads:
            element.shapes.append(("met1", db.DBox(column.left, rail_top, column.right, column.bottom)))
        elif net == element.rail:
            # gate pads lie between the columns on the rail side, so the drop runs in met2
            y = column.bottom + VIA1_PAD_UM[1] / 2
            via1(element, x, y)
            element.shapes.append(("met2", db.DBox(x - STRAP_UM / 2, rail_middle, x + STRAP_UM / 2, y)))
            via1(element, x, rail_middle)
        else:
            y = column.top - VIA1_PAD_UM[1] / 2
            via1(element, x, y)
            element.straps.append(Strap(net, x, y))


def wire_gates(element):
    rail = element.rail
    rail_columns = [column.center().x for column, net in zip(element.columns, element.strip_nets) if net == rail]
    for net in dict.fromkeys(element.gate_nets):
        if net == rail:
            continue
        pads = {side: [finger.pad for finger, gate in zip(element.fingers, element.gate_nets)
                       if gate == net and finger.side == side] for side in (1, -1)}
        if pads[1]:
            bottom = min(pad.bottom for pad in pads[1])
            bar = db.DBox(min(pad.left for pad in pads[1]), bottom, max(pad.right for pad in pads[1]), bottom + BAR_UM)
            reach = VIA1_PAD_UM[1]
            near = [x for x in rail_columns if bar.left - reach <= x <= bar.right + reach]
            centre = bar.center().x
            x = min(near, key=lambda value: (abs(value - centre), value)) if near \
                else element.columns[0].center().x - EXIT_UM
            exit_gate(element, net, bar, x, 1)
        if pads[-1]:
            top = max(pad.top for pad in pads[-1])
            bar = db.DBox(min(pad.left for pad in pads[-1]), top - BAR_UM, max(pad.right for pad in pads[-1]), top)
            exit_gate(element, net, bar, element.columns[-1].center().x + EXIT_UM, -1)


def exit_gate(element, net, bar, x, side):
    """A bar over the gate pads of one side, and a via to a strap that leaves for the channel at x."""
    half = VIA1_PAD_UM[1] / 2
    bar = db.DBox(min(bar.left, x - half), bar.bottom, max(bar.right, x + half), bar.top)
    for finger, gate in zip(element.fingers, element.gate_nets):
        if gate != net and finger.side == side and finger.pad.overlaps(bar.enlarged(0.14, 0.14)):
            raise LayoutError(f"{element.cell.name}: the gate bar of {net} runs into the pad of another gate")
    element.shapes.append(("met1", bar))
    y = bar.center().y
    via1(element, x, y, long_axis="x")
    element.straps.append(Strap(net, x, y))


def tie_dummies(element):
    """A dummy's gate joins the two rail columns beside it."""
    for index, (finger, gate) in enumerate(zip(element.fingers, element.gate_nets)):
        if gate != element.rail:
            continue
        left, right = element.columns[index], element.columns[index + 1]
        pad = finger.pad
        if finger.side > 0:
            bridge = db.DBox(left.left, left.top - BRIDGE_UM, right.right, left.top)
            link = db.DBox(pad.left, bridge.bottom, pad.right, pad.top)
        else:
            bridge = db.DBox(left.left, left.bottom, right.right, left.bottom + BRIDGE_UM)
            link = db.DBox(pad.left, pad.bottom, pad.right, bridge.top)
        element.shapes += [("met1", bridge), ("met1", link)]


def wire_resistor(element, rail_top):
    for end, net in (("first", element.entry.first), ("second", element.entry.second)):
        pad = element.ends[end]
        if net == element.rail:
            element.shapes.append(("met1", db.DBox(pad.left, rail_top, pad.right, pad.top)))
        else:
            x, y = pad.center().x, pad.center().y
            via1(element, x, y, long_axis="x")
            element.straps.append(Strap(net, x, y))


def wire(element):
    rise = geometry.snap(DEVICE_START_UM - element.bbox.bottom)
    rail_top, rail_middle = RAIL_UM - rise, RAIL_UM / 2 - rise
    if isinstance(element.entry, Resistor):
        wire_resistor(element, rail_top)
    else:
        wire_columns(element, rail_top, rail_middle)
        wire_gates(element)
        tie_dummies(element)
    return rise


# rows

def build_row(layout, cell, row, folder):
    """Places one row in its own frame and returns its elements."""
    elements, cursor = [], 0.0
    for entry in row.entries:
        path = Path(folder) / f"{cell.name}_{entry.name}.gds"
        if not path.is_file():
            raise LayoutError(f"{path}: device cell not found")
        device = geometry.read_device(layout, path)
        if isinstance(entry, Resistor):
            element = Element(entry, row.rail, device, db.DTrans(db.DTrans.R90))
            resistor_terminals(element)
        else:
            element = Element(entry, row.rail, device, db.DTrans())
            mos_terminals(element)
            assign_nets(element, cell.name)
        turn(element)
        rise = wire(element)
        extent = element.extent()
        element.offset = db.DVector(geometry.snap(cursor - extent.left), geometry.snap(rise))
        cursor = element.offset.x + extent.right + DEVICE_GAP_UM
        elements.append(element)
    return elements


def row_extent(elements):
    box = db.DBox()
    for element in elements:
        box += db.DTrans(element.offset) * element.extent()
    return box


@dataclass
class Placed:
    row: Row
    elements: list
    frame: db.DTrans
    width: db.DBox


def channel_pins(placed, side):
    pins = []
    for element in placed.elements:
        trans = placed.frame * db.DTrans(element.offset)
        for strap in element.straps:
            point = trans * db.DPoint(strap.x_um, strap.y_um)
            pins.append((strap.net, geometry.snap(point.x), point.y, side))
    return pins


def assign_tracks(pins):
    """Left-edge channel routing with vertical constraints.

    Each pin is (net, x_um, y_um, side), side "bottom", "top" or "link". Returns the
    track of each net, counted from the top, and the number of tracks.
    """
    spans = {}
    for net, x, _, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    above = {net: set() for net in spans}
    tops = [(net, x) for net, x, _, side in pins if side == "top"]
    bottoms = [(net, x) for net, x, _, side in pins if side == "bottom"]
    for upper, x_upper in tops:
        for lower, x_lower in bottoms:
            if upper != lower and abs(x_upper - x_lower) < STRAP_CLEARANCE_UM:
                above[lower].add(upper)
    for group in (tops, bottoms):
        for (first, x_first), (second, x_second) in zip(sorted(group, key=lambda pin: pin[1]),
                                                          sorted(group, key=lambda pin: pin[1])[1:]):
            if first != second and x_second - x_first < STRAP_CLEARANCE_UM - 0.04:
                raise LayoutError(f"straps of {first} and {second} enter the channel "
                                  f"{x_second - x_first:.3f} um apart from one side")

    tracks, track = {}, 0
    while len(tracks) < len(spans):
        ready = sorted((net for net in spans if net not in tracks and above[net] <= tracks.keys()),
                       key=lambda net: (spans[net], net))
        if not ready:
            waiting = sorted(net for net in spans if net not in tracks)
            raise LayoutError(f"the channel has a cycle of vertical constraints among {', '.join(waiting)}")
        end = None
        for net in ready:
            if end is None or spans[net][0] >= end + TRACK_GAP_UM:
                tracks[net] = track
                end = spans[net][1]
        track += 1
    return tracks, track


def rail_pins(cell_name, pins, lower_row, lower, upper_row, upper):
    """A terminal on a rail that is not its own row's reaches that rail through the channel:
    a strap from the rail beyond the end of both rows."""
    drops = []
    end = max(row_extent(lower).right, row_extent(upper).right)
    for net in sorted({pin[0] for pin in pins} & set(RAILS.values())):
        if net == lower_row.rail:
            side = "bottom"
        elif net == upper_row.rail:
            side = "top"
        else:
            raise LayoutError(f"{cell_name}: {net} enters a channel between two rows of another rail")
        drops.append((net, geometry.snap(end + EXIT_UM + len(drops) * LINK_PITCH_UM), 0.0, side))
    return drops


def face(cell_name, pins, row, elements):
    """Moves the upper row along the lower one until the channel between them can be routed,
    with the fewest tracks and then the least move."""
    best, reason = None, ""
    for step in range(SHIFT_STEPS + 1):
        for shift in sorted({step * SHIFT_UM, -step * SHIFT_UM}):
            probe = Placed(row, elements, db.DTrans(0, True, shift, 0), row_extent(elements))
            try:
                _, count = assign_tracks(pins + channel_pins(probe, "top"))
            except LayoutError as error:
                reason = reason or str(error)
                continue
            if best is None or count < best[1]:
                best = (shift, count)
    if best is None:
        raise LayoutError(f"{cell_name}: no move of the {row.polarity} row lets its channel be routed ({reason})")
    return best[0]


def draw(cell, name, box):
    geometry.rect(cell, name, box.left, box.bottom, box.right, box.top)


def draw_channel(top, pins, tracks, channel_top):
    """Straps from both rows to their tracks; returns each net's track as a box."""
    found = {}
    for net, track in tracks.items():
        y = channel_top - CHANNEL_MARGIN_UM - TRACK_UM / 2 - track * TRACK_PITCH_UM
        mine = sorted((pin for pin in pins if pin[0] == net), key=lambda pin: pin[1])
        cluster = None
        for _, x, start, side in mine:
            if side == "link":
                continue
            draw(top, "met2", db.DBox(x - STRAP_UM / 2, min(start, y), x + STRAP_UM / 2, max(start, y)))
            # straps of one net closer than two via2 can be are joined in met2 under one via2
            if cluster is not None and x - cluster < VIA2_CLUSTER_UM:
                draw(top, "met2", db.DBox(cluster, y - VIA2_MET2_PAD_UM[1] / 2, x, y + VIA2_MET2_PAD_UM[1] / 2))
                continue
            cluster = x
            draw(top, "met2", centred(x, y, *VIA2_MET2_PAD_UM))
            draw(top, "via2", centred(x, y, VIA2_CUT_UM, VIA2_CUT_UM))
        low, high = mine[0][1], mine[-1][1]
        reach = max(TRACK_OVERHANG_UM, (TRACK_MIN_UM - (high - low)) / 2)
        box = db.DBox(geometry.snap(low - reach), y - TRACK_UM / 2, geometry.snap(high + reach), y + TRACK_UM / 2)
        draw(top, "met3", box)
        found[net] = box
    return found


# rails and taps

def draw_rail(top, trans, row, left, right, taps):
    draw(top, "met1", trans * db.DBox(left, 0, right, RAIL_UM))
    if not taps:
        return
    centre = TAP_CENTRE_UM
    if row.polarity == "pfet":
        centre = BODY_CENTRE_UM
        draw(top, "met1", trans * db.DBox(left, centre - BODY_UM / 2, right, centre + BODY_UM / 2))
    implant = TAP_IMPLANT[row.polarity]
    count = max(1, int((right - left - 2 * CELL_MARGIN_UM) / TAP_PITCH_UM) + 1)
    span = (count - 1) * TAP_PITCH_UM
    start = geometry.snap((left + right - span) / 2)
    for index in range(count):
        x = start + index * TAP_PITCH_UM
        tap = centred(x, centre, TAP_LENGTH_UM, TAP_UM)
        draw(top, "tap", trans * tap)
        draw(top, implant, trans * tap.enlarged(IMPLANT_OVER_TAP_UM, IMPLANT_OVER_TAP_UM))
        draw(top, "li1", trans * centred(x, centre, LICON_UM + 0.16, LICON_UM))
        draw(top, "licon", trans * centred(x, centre, LICON_UM, LICON_UM))
        draw(top, "mcon", trans * centred(x, centre, MCON_UM, MCON_UM))


def body_box(row, left, right):
    """The body line of a pfet row in its own frame, None for an nfet row."""
    if row.polarity != "pfet":
        return None
    return db.DBox(left, BODY_CENTRE_UM - BODY_UM / 2, right, BODY_CENTRE_UM + BODY_UM / 2)


def draw_nwell(top, placed, left, right):
    reach = 0.0
    layout = top.layout()
    for element in placed.elements:
        wells = db.Region(element.cell.begin_shapes_rec(geometry.layer(layout, "nwell")))
        if not wells.is_empty():
            box = db.DTrans(element.offset) * element.orient * dbox(wells.bbox())
            reach = max(reach, box.top)
    if reach:
        bottom = BODY_CENTRE_UM - TAP_UM / 2 - NWELL_OVER_TAP_UM if placed.row.polarity == "pfet" else 0
        draw(top, "nwell", placed.frame * db.DBox(left, bottom, right, reach))


def via_stack(top, x, y, upper):
    """Cuts and pads from met1 up to upper at one point."""
    draw(top, "via", centred(x, y, VIA1_CUT_UM, VIA1_CUT_UM))
    draw(top, "met1", centred(x, y, *VIA1_PAD_UM))
    draw(top, "met2", centred(x, y, *VIA2_MET2_PAD_UM[::-1]) + centred(x, y, *VIA1_PAD_UM))
    draw(top, "via2", centred(x, y, VIA2_CUT_UM, VIA2_CUT_UM))
    draw(top, "met3", centred(x, y, STACK_MET3_UM, STACK_MET3_UM))
    if upper == "met4":
        draw(top, "via3", centred(x, y, VIA3_CUT_UM, VIA3_CUT_UM))
        draw(top, "met4", centred(x, y, VIA3_MET4_PAD_UM, VIA3_MET4_PAD_UM))


def via3(top, x, y):
    draw(top, "via3", centred(x, y, VIA3_CUT_UM, VIA3_CUT_UM))
    draw(top, "met3", centred(x, y, *VIA3_MET3_PAD_UM))
    draw(top, "met4", centred(x, y, VIA3_MET4_PAD_UM, VIA3_MET4_PAD_UM))


# the cell

def build(cell, sizes, schematic, folder):
    ports, devices = read_schematic(schematic, cell.name)
    check_schematic(cell, ports, devices, sizes)
    device_sizes(cell, sizes)
    if len(cell.rows) % 2:
        raise LayoutError(f"{cell.name}: rows come in pairs that face a channel, {len(cell.rows)} given")

    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    top = layout.create_cell(cell.name)
    rows = [(row, build_row(layout, cell, row, folder)) for row in cell.rows]

    # each upper row moves along its lower row until their channel routes
    pairs = []
    for index in range(0, len(rows), 2):
        (lower_row, lower), (upper_row, upper) = rows[index], rows[index + 1]
        pins = channel_pins(Placed(lower_row, lower, db.DTrans(), row_extent(lower)), "bottom")
        shift = face(cell.name, pins, upper_row, upper)
        for element in upper:
            element.offset += db.DVector(shift, 0)
        upper_pins = channel_pins(Placed(upper_row, upper, db.DTrans(0, True, 0, 0), row_extent(upper)), "top")
        pairs.append((lower_row, lower, upper_row, upper, pins + upper_pins,
                      rail_pins(cell.name, pins + upper_pins, lower_row, lower, upper_row, upper)))
    links = link_places([pins for *_, pins, _ in pairs])

    # stack the pairs, each lower row facing up and each upper row down
    placed, channels, base = [], [], 0.0
    for index, (lower_row, lower, upper_row, upper, pins, drops) in enumerate(pairs):
        if placed:
            # two nfet rows share their rail, two pfet rows their body line
            shared = placed[-1].row.rail == lower_row.rail
            if shared and lower_row.polarity == "pfet":
                base = placed[-1].frame.disp.y - 2 * BODY_CENTRE_UM
            else:
                base = placed[-1].frame.disp.y - (RAIL_UM if shared else -STACK_GAP_UM)
        joins = [(net, x, 0.0, "link") for net, x in links.items() if any(pin[0] == net for pin in pins)]
        tracks, count = assign_tracks(pins + joins + drops)
        below = Placed(lower_row, lower, db.DTrans(0, False, 0, base), row_extent(lower))
        height = max(2 * CHANNEL_MARGIN_UM + (count - 1) * TRACK_PITCH_UM + TRACK_UM, 1.0)
        channel_top = geometry.snap(base + below.width.top + height)
        width = row_extent(upper)
        above = Placed(upper_row, upper, db.DTrans(0, True, 0, geometry.snap(channel_top + width.top)), width)
        placed += [below, above]
        rail_drops = []
        for net, x, _, side in drops:
            frame = below.frame if side == "bottom" else above.frame
            y = (frame * db.DPoint(x, RAIL_UM / 2)).y
            draw(top, "via", centred(x, y, VIA1_CUT_UM, VIA1_CUT_UM))
            draw(top, "met2", centred(x, y, *VIA1_PAD_UM))
            rail_drops.append((net, x, y, side))
        channels.append((channel_pins(below, "bottom") + channel_pins(above, "top") + joins + rail_drops,
                         tracks, channel_top))
    left = geometry.snap(min(entry.width.left for entry in placed) - CELL_MARGIN_UM)
    right = max(entry.width.right for entry in placed)
    right = geometry.snap(max([right] + [x for *_, drops in pairs for _, x, _, _ in drops]) + CELL_MARGIN_UM)

    for entry in placed:
        for element in entry.elements:
            trans = entry.frame * element.place()
            top.insert(db.DCellInstArray(element.cell.cell_index(), trans))
            shift = entry.frame * db.DTrans(element.offset)
            for name, shape in element.shapes:
                draw(top, name, shift * shape)

    # rails, and where two rows of one rail meet, one rail or body line between them
    for index, entry in enumerate(placed):
        shared_below = index % 2 == 0 and index > 0 and placed[index - 1].row.rail == entry.row.rail
        if shared_below and entry.row.polarity == "pfet":
            draw(top, "met1", entry.frame * db.DBox(left, 0, right, RAIL_UM))
        else:
            draw_rail(top, entry.frame, entry.row, left, right, taps=not shared_below)
        draw_nwell(top, entry, left, right)
    for lower, upper in zip(placed[::2], placed[1::2]):
        if lower.row.polarity == upper.row.polarity == "pfet":
            bottom, top_edge = lower.frame.disp.y + lower.width.top, upper.frame.disp.y - upper.width.top
            draw(top, "nwell", db.DBox(left, bottom - 0.5, right, top_edge + 0.5))

    tracks_by_net = {}
    for pins, tracks, channel_top in channels:
        for net, box in draw_channel(top, pins, tracks, channel_top).items():
            tracks_by_net.setdefault(net, []).append(box)
    link_channels(top, tracks_by_net, links)
    link_rails(top, placed, left, right)

    rails = {}
    for entry in placed:
        rails.setdefault(entry.row.rail, entry.frame * db.DBox(left, 0, right, RAIL_UM))
    found = {net: ("met3", boxes[0]) for net, boxes in tracks_by_net.items()}
    found.update({net: ("met1", box) for net, box in rails.items()})
    missing = [net for net in ports if net not in found]
    if missing:
        raise LayoutError(f"{cell.name}: port {', '.join(missing)} reaches no track or rail")
    port_shapes = {net: found[net] for net in ports}
    # the nets of every matched array are named too, so that its fingers can be told apart
    # when the drawn layout is read back
    matched = [device.drain for row in cell.rows for entry in row.entries if isinstance(entry, Matched)
               for device in entry.devices]
    probe_shapes = {net: found[net] for net in dict.fromkeys([*cell.probes, *matched]) if net not in ports}
    for net, (name, box) in {**port_shapes, **probe_shapes}.items():
        centre = box.center()
        geometry.label(top, name, geometry.snap(centre.x), geometry.snap(centre.y), net, PIN_UM)

    # each body line is a labelled piece of VDDH, joined to the others in the top cell
    for index, entry in enumerate(placed):
        box = body_box(entry.row, left, right)
        if box is None or (index % 2 == 0 and index > 0 and placed[index - 1].row.rail == entry.row.rail):
            continue
        centre = (entry.frame * box).center()
        geometry.label(top, "met1", geometry.snap(centre.x), geometry.snap(centre.y), entry.row.rail, PIN_UM)
    return Built(layout, top, port_shapes, probe_shapes)


def link_places(channels):
    """The x of a met4 link for each net that enters more than one channel, at one of its
    straps in the channel where it has the fewest, clear of every other link."""
    counts = {}
    for index, pins in enumerate(channels):
        for net, x, _, _ in pins:
            counts.setdefault(net, {}).setdefault(index, []).append(x)
    places = {}
    for net in sorted(counts):
        if len(counts[net]) < 2:
            continue
        fewest = min(counts[net].values(), key=len)
        start = sorted(fewest)[len(fewest) // 2]
        for step in range(200):
            x = geometry.snap(start + (step + 1) // 2 * LINK_PITCH_UM * (1 if step % 2 else -1))
            if all(abs(x - other) >= LINK_PITCH_UM for other in places.values()):
                places[net] = x
                break
    return places


def link_channels(top, tracks_by_net, links):
    """A net in more than one channel: a met4 link through its tracks."""
    for net, x in links.items():
        boxes = sorted(tracks_by_net[net], key=lambda box: box.bottom)
        for box in boxes:
            via3(top, x, box.center().y)
        draw(top, "met4", db.DBox(x - LINK_UM / 2, boxes[0].center().y, x + LINK_UM / 2, boxes[-1].center().y))


def link_rails(top, placed, left, right):
    """Rails of one net in several rows are joined at both ends of the cell."""
    by_net = {}
    for entry in placed:
        box = entry.frame * db.DBox(left, 0, right, RAIL_UM)
        if not any(box.overlaps(other) for other in by_net.get(entry.row.rail, [])):
            by_net.setdefault(entry.row.rail, []).append(box)
    for boxes in by_net.values():
        if len(boxes) < 2:
            continue
        boxes.sort(key=lambda box: box.bottom)
        for x in (left + 0.4, right - 0.4):
            for box in boxes:
                via_stack(top, x, box.center().y, "met4")
            draw(top, "met4", db.DBox(x - LINK_UM / 2, boxes[0].center().y, x + LINK_UM / 2, boxes[-1].center().y))


def write(built, path):
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(path).with_suffix(".partial.gds")
    built.layout.write(str(partial), options)
    partial.replace(path)


def main(cell, argv):
    usage = (f"usage: {cell.name}.py devices SIZING NETLIST OUTPUT_TCL\n"
             f"       {cell.name}.py gds SIZING NETLIST DEVICE_FOLDER OUTPUT_GDS")
    try:
        if len(argv) == 5 and argv[1] == "devices":
            sizes = sizing.load(argv[2]).cell_devices(cell.name)
            ports, devices = read_schematic(argv[3], cell.name)
            check_schematic(cell, ports, devices, sizes)
            text = devices_tcl(cell, sizes)
            Path(argv[4]).parent.mkdir(parents=True, exist_ok=True)
            Path(argv[4]).write_text(text)
        elif len(argv) == 6 and argv[1] == "gds":
            sizes = sizing.load(argv[2]).cell_devices(cell.name)
            built = build(cell, sizes, argv[3], argv[4])
            write(built, argv[5])
            box = built.top.dbbox()
            print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
        else:
            sys.exit(usage)
    except (LayoutError, sizing.SizingError) as error:
        message = str(error)
        sys.exit(message if message.startswith(f"{cell.name}:") else f"{cell.name}: {message}")
