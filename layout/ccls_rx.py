import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import cap_array, geometry, rows

TRANSISTOR_CELLS = ("rx_path", "comp_input", "bias", "por", "latch")

# rows of the floating domain, from the bottom up
LANE_UM = 6.0
SIDE_GAP_UM = 1.0
GAP_MARGIN_UM = 0.80
GAP_PITCH_UM = 0.64
GAP_TRACK_UM = 0.34
COLUMN_UM = 0.40
# met4 columns keep their via stacks' met3 pads clear of each other
COLUMN_PITCH_UM = 0.90
LANDING_MARGIN_UM = 0.45

# top-plate routes and their shield of VSSH metal
ROUTE_UM = 0.40
SHIELD_OVERHANG_UM = 2.00
BAND_UM = 4.40
BAND_GAP_UM = 1.10
JOINT_RISE_UM = 0.60
# the shields are wide metal, which keeps 0.4 um from other met3
SHIELD_SPACE_UM = 0.45
# a landing pad runs along its track, long enough for the met3 area rule
LANDING_PAD_UM = (0.80, 0.32)
# Magic gives a met4 wire over a met3 plate its whole fringe to the substrate unless a
# neighbour on met4 ends the fringe, so every route runs between met4 guards as well
GUARD_SPACE_UM = 0.40
GUARD_UM = 0.40
GUARD_VIA_PITCH_UM = 3.0

# supplies
STRAP_UM = 1.50
STRAP_GAP_UM = 0.50
BUS_UM = 1.50
BUS_GAP_UM = 1.00

# n-tap lines under the nfet rows that face a gap, so that no part of the tub's
# floor lies far from a tap
TAP_LINE_UM = 1.50
TAP_LINE_CLEAR_UM = 0.50
TAP_LINE_METAL_UM = 0.70
FEED_UM = 4.00
FEED_OVER_RING_UM = 0.80
FEED_CUT_PITCH_UM = 0.50
FEED_CUT_MARGIN_UM = 0.30
BRIDGE_UM = 1.00
BRIDGE_PITCH_UM = 8.0
BRIDGE_END_UM = 3.0

# tub and rings, measured out from the box of everything inside the tub
TAP_UM = 0.50
IMPLANT_UM = 0.125
CONTACT_PITCH_UM = 0.60
LICON_UM = 0.17
MCON_UM = 0.17
PWELL_RING_UM = 1.20
NWELL_INNER_UM = 2.40
NWELL_WIDTH_UM = 2.50
# the kit wants the n-well over the tub's edge by 0.4 um outside and 1.03 um inside
DNWELL_EDGE_UM = NWELL_INNER_UM + 1.90
GROUND_RING_UM = 2.50
# the rings carry the tub's displacement current, so their metal is wide and doubled
PWELL_METAL_UM = 1.00
NWELL_METAL_UM = 2.00
GROUND_METAL_UM = 2.00
ARRAY_GAP_UM = 1.20


@dataclass
class Instance:
    name: str
    cell: db.Cell
    trans: db.DTrans
    pins: dict = field(default_factory=dict)
    rails: list = field(default_factory=list)
    bodies: list = field(default_factory=list)
    metal3: db.Region = None
    metal4: db.Region = None

    @property
    def box(self):
        return self.trans * self.cell.dbbox()


@dataclass
class Column:
    net: str
    x_um: float
    low_um: float
    high_um: float
    keep_um: float = COLUMN_PITCH_UM


@dataclass
class Plan:
    instances: dict
    lane_x_um: float
    gaps: dict
    tracks: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)


# cells

def read_cells(layout, folder):
    cells = {}
    for name in TRANSISTOR_CELLS:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"ccls_rx: {path} is missing")
        cells[name] = geometry.read_device(layout, path)
    return cells


def cell_pins(cell):
    """Every labelled met3 track of a cell, by net, in the cell's own frame."""
    layout = cell.layout()
    tracks = rows.region(cell, "met3")
    pins = {}
    for shape in cell.shapes(geometry.layer(layout, "met3", geometry.LABELS)).each():
        if not shape.is_text():
            continue
        point = db.Point(shape.text.x, shape.text.y)
        hits = [polygon.bbox() for polygon in tracks.each() if polygon.bbox().contains(point)]
        if len(hits) != 1:
            raise SystemExit(f"ccls_rx: label {shape.text.string} of {cell.name} lies on no single met3 track")
        pins[shape.text.string] = hits[0].to_dtype(layout.dbu)
    return pins


def find_rails(instance):
    """The labelled supply rails and the pfet rows' body lines of the cell, in the top cell's frame."""
    layout = instance.cell.layout()
    metal1 = instance.cell.shapes(geometry.layer(layout, "met1"))
    width = instance.cell.dbbox().width()
    labels = [(shape.text.string, db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu))
              for shape in instance.cell.shapes(geometry.layer(layout, "met1", geometry.LABELS)).each()
              if shape.is_text()]
    for shape in metal1.each():
        box = shape.dbbox()
        if box.width() < width - 0.01:
            continue
        nets = {net for net, point in labels if box.contains(point)}
        if len(nets) != 1:
            continue
        if abs(box.height() - rows.RAIL_UM) < 0.01:
            instance.rails.append((nets.pop(), instance.trans * box))
        elif abs(box.height() - rows.BODY_UM) < 0.01:
            instance.bodies.append(instance.trans * box)


# floorplan

def gap_height(count):
    return 2 * GAP_MARGIN_UM + (count - 1) * GAP_PITCH_UM + GAP_TRACK_UM


GAP_NETS = {
    "lower": ("NB", "PB", "ASET1", "ASET2", "ARST1", "ARST2", "SET", "RESET"),
    "upper": ("NB", "PB", "SET", "RESET", "POR"),
}


def place(cells):
    rx = cells["rx_path"].dbbox()
    instances = {}

    # the two paths mirror each other about the lane of the compensation route
    instances["xset"] = Instance("xset", cells["rx_path"], db.DTrans(-rx.left, 0))
    rst_left = rx.width() + LANE_UM
    instances["xrst"] = Instance("xrst", cells["rx_path"], db.DTrans(2, True, rst_left + rx.right, 0))
    lane_x = geometry.snap(rx.width() + LANE_UM / 2)
    right = rst_left + rx.width()

    # the compensation input, mirrored, with its XC track over the lane
    lower_top = rx.height()
    gaps = {"lower": (lower_top, lower_top + gap_height(len(GAP_NETS["lower"])))}
    comp = cells["comp_input"]
    xc = cell_pins(comp)["XC"]
    origin = geometry.snap(lane_x + xc.right - LANDING_MARGIN_UM)
    row_y = gaps["lower"][1]
    instances["xcomp"] = Instance("xcomp", comp, db.DTrans(2, True, origin, row_y))
    por = cells["por"].dbbox()
    instances["xpor"] = Instance("xpor", cells["por"], db.DTrans(right - por.right, row_y))

    middle_top = max(instances["xcomp"].box.top, instances["xpor"].box.top)
    gaps["upper"] = (middle_top, middle_top + gap_height(len(GAP_NETS["upper"])))
    row_y = gaps["upper"][1]
    bias, latch = cells["bias"].dbbox(), cells["latch"].dbbox()
    instances["xbias"] = Instance("xbias", cells["bias"], db.DTrans(-bias.left, row_y))
    instances["xlatch"] = Instance("xlatch", cells["latch"], db.DTrans(right - latch.right, row_y))

    pins = {cell.name: cell_pins(cell) for cell in cells.values()}
    for instance in instances.values():
        instance.pins = {net: instance.trans * box for net, box in pins[instance.cell.name].items()}
        find_rails(instance)
        trans = db.DCplxTrans(instance.trans).to_itrans(instance.cell.layout().dbu)
        instance.metal3 = rows.region(instance.cell, "met3").transformed(trans)
        instance.metal4 = rows.region(instance.cell, "met4").transformed(trans)
    return Plan(instances, lane_x, gaps)


def track_y(plan, gap, net):
    low, _ = plan.gaps[gap]
    index = GAP_NETS[gap].index(net)
    return geometry.snap(low + GAP_MARGIN_UM + GAP_TRACK_UM / 2 + index * GAP_PITCH_UM)


# met4 columns of the floating domain

def blocked(plan, x, low, high, keep):
    for column in plan.columns:
        if low < column.high_um + keep and column.low_um - keep < high:
            if abs(x - column.x_um) < max(COLUMN_PITCH_UM, column.keep_um, keep):
                return True
    reach = COLUMN_UM / 2 + geometry.MIN_SPACE_UM["met4"]
    probe = db.Region(db.DBox(x - reach, low - reach, x + reach, high + reach).to_itype(geometry.DBU_UM))
    return any(not instance.metal4.interacting(probe).is_empty() for instance in plan.instances.values())


def choose_x(plan, what, left, right, prefer, low, high, keep=COLUMN_PITCH_UM):
    left, right = left + LANDING_MARGIN_UM, right - LANDING_MARGIN_UM
    start = min(max(prefer, left), right)
    for step in range(4000):
        x = geometry.snap(start + (step + 1) // 2 * geometry.GRID_UM * 10 * (1 if step % 2 else -1))
        if left <= x <= right and not blocked(plan, x, low, high, keep):
            return x
    raise SystemExit(f"ccls_rx: no free met4 column for {what} between x = {left:.2f} and {right:.2f} um")


def add_column(plan, net, x, low, high, keep=COLUMN_PITCH_UM):
    column = Column(net, x, min(low, high), max(low, high), keep)
    plan.columns.append(column)
    return column


# top-plate routes

@dataclass
class Feed:
    trans: db.DTrans
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def draw(self, name, box):
        self.shapes.append((name, box))


def lowest_metal3(instance, x, above_um):
    reach = SHIELD_OVERHANG_UM + SHIELD_SPACE_UM
    boxes = [polygon.bbox().to_dtype(geometry.DBU_UM) for polygon in instance.metal3.each()]
    return min(box.bottom for box in boxes if box.left < x + reach and box.right > x - reach and box.bottom > above_um)


def landing_via(feed, x, y):
    feed.draw("via3", rows.centred(x, y, rows.VIA3_CUT_UM, rows.VIA3_CUT_UM))
    feed.draw("met3", rows.centred(x, y, *LANDING_PAD_UM))
    feed.draw("met4", rows.centred(x, y, rows.VIA3_MET4_PAD_UM, rows.VIA3_MET4_PAD_UM))


def vertical(x, low, high, width=ROUTE_UM):
    return db.DBox(x - width / 2, min(low, high) - width / 2, x + width / 2, max(low, high) + width / 2)


def horizontal(y, left, right, width=ROUTE_UM):
    return db.DBox(min(left, right) - width / 2, y - width / 2, max(left, right) + width / 2, y + width / 2)


def plan_feed(plan, array_plan, band_left, band_right):
    """Routes from the array's port fan up to the input tracks, all over VSSH metal."""
    by_net = {}
    for pair, x in zip(array_plan.pairs, array_plan.fan_x_um[1::2]):
        by_net.setdefault(cap_array.TOP_NET[pair.group], []).append(x)
    compensation = by_net["XCM"]
    if len(compensation) != 2 or len(by_net["XSET"]) != 1 or len(by_net["XRST"]) != 1:
        raise SystemExit("ccls_rx: the port fan must hold one XSET, one XRST and two XCM stubs")

    band_top = -BAND_GAP_UM
    band_bottom = band_top - BAND_UM
    route_y = geometry.snap((band_top + band_bottom) / 2)
    fan_y = band_bottom - PWELL_RING_UM - NWELL_INNER_UM - NWELL_WIDTH_UM - ARRAY_GAP_UM
    origin_x = geometry.snap(plan.lane_x_um - sum(compensation) / 2)
    feed = Feed(db.DTrans(0, True, origin_x, geometry.snap(fan_y + array_plan.edge_um)))
    stub = {net: [origin_x + x for x in xs] for net, xs in by_net.items()}

    # the two paths, each from its stub out along the band and up to its X track
    for net, instance, end in (("XSET", plan.instances["xset"], "right"), ("XRST", plan.instances["xrst"], "left")):
        track = instance.pins["X"]
        x_stub = stub[net][0]
        x_land = geometry.snap(track.right - LANDING_MARGIN_UM if end == "right" else track.left + LANDING_MARGIN_UM)
        y_land = track.center().y
        feed.draw("met4", vertical(x_stub, fan_y, route_y))
        feed.draw("met4", horizontal(route_y, x_stub, x_land))
        feed.draw("met4", vertical(x_land, route_y, y_land))
        landing_via(feed, x_land, y_land)
        shield_top = lowest_metal3(instance, x_land, 0.0) - SHIELD_SPACE_UM
        feed.draw("met3", db.DBox(x_land - SHIELD_OVERHANG_UM, band_top - 0.01, x_land + SHIELD_OVERHANG_UM, shield_top))
        add_column(plan, net, x_land, route_y, y_land, keep=2 * SHIELD_OVERHANG_UM)
        feed.labels.append((net, "met4", db.DPoint((x_stub + x_land) / 2, route_y)))

    # the compensation net joins its two stubs and rises in the lane
    joint_y = fan_y + JOINT_RISE_UM
    for x in stub["XCM"]:
        feed.draw("met4", vertical(x, fan_y, joint_y))
    feed.draw("met4", horizontal(joint_y, *stub["XCM"]))
    comp = plan.instances["xcomp"]
    track = comp.pins["XC"]
    lane_x = plan.lane_x_um
    if not track.left + LANDING_MARGIN_UM - 1e-6 <= lane_x <= track.right - LANDING_MARGIN_UM + 1e-6:
        raise SystemExit("ccls_rx: the XC track of comp_input does not reach over the lane")
    feed.draw("met4", vertical(lane_x, joint_y, track.center().y))
    landing_via(feed, lane_x, track.center().y)
    shield_top = lowest_metal3(comp, lane_x, comp.box.bottom) - SHIELD_SPACE_UM
    feed.draw("met3", db.DBox(lane_x - SHIELD_OVERHANG_UM, band_top - 0.01, lane_x + SHIELD_OVERHANG_UM, shield_top))
    add_column(plan, "XCM", lane_x, joint_y, track.center().y, keep=2 * SHIELD_OVERHANG_UM)
    feed.labels.append(("XCM", "met4", db.DPoint(lane_x, (joint_y + band_bottom) / 2)))

    # the shield: a plate from the fan to the band, the band along the tub, and the
    # strips under each rise
    left = min(min(xs) for xs in stub.values()) - SHIELD_OVERHANG_UM
    right = max(max(xs) for xs in stub.values()) + SHIELD_OVERHANG_UM
    feed.draw("met3", db.DBox(left, fan_y, right, band_bottom))
    feed.draw("met3", db.DBox(band_left, band_bottom, band_right, band_top))
    feed.labels.append(("VSSH", "met3", db.DPoint(band_left + STRAP_UM, (band_top + band_bottom) / 2)))
    guard_routes(feed, fan_y)
    return feed, fan_y, band_bottom


def to_region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(geometry.DBU_UM))
    return region.merged()


def guard_routes(feed, fan_y):
    routes = to_region([box for name, box in feed.shapes if name == "met4"])
    plate = to_region([box for name, box in feed.shapes if name == "met3"])
    inner = int(round(GUARD_SPACE_UM / geometry.DBU_UM))
    outer = int(round((GUARD_SPACE_UM + GUARD_UM) / geometry.DBU_UM))
    guards = routes.sized(outer) - routes.sized(inner)
    # the array's own guards end at its edge
    edge = db.DBox(-1e4, -1e4, 1e4, fan_y + GUARD_SPACE_UM).to_itype(geometry.DBU_UM)
    guards -= db.Region(edge)
    half = int(round(GUARD_UM / 2 / geometry.DBU_UM)) - 1
    guards = guards.sized(-half).sized(half).merged()
    for polygon in guards.each():
        feed.shapes.append(("met4", polygon))

    # tied down to the plate along their length
    landing = plate.sized(-int(round(0.30 / geometry.DBU_UM)))
    for polygon in guards.decompose_convex():
        box = polygon.bbox().to_dtype(geometry.DBU_UM)
        along_x = box.width() >= box.height()
        length = box.width() if along_x else box.height()
        count = max(1, int(length // GUARD_VIA_PITCH_UM))
        for index in range(count):
            step = (index + 0.5) * length / count
            x, y = (box.left + step, box.center().y) if along_x else (box.center().x, box.bottom + step)
            x, y = geometry.snap(x), geometry.snap(y)
            point = db.DPoint(x, y).to_itype(geometry.DBU_UM)
            if min(box.width(), box.height()) < GUARD_UM - 0.01 or not landing.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
                continue
            feed.draw("via3", rows.centred(x, y, rows.VIA3_CUT_UM, rows.VIA3_CUT_UM))
            feed.draw("met3", rows.centred(x, y, *rows.VIA3_MET3_PAD_UM))


def add_feed(array_cell, feed):
    inverse = feed.trans.inverted()
    local = db.DCplxTrans(inverse).to_itrans(geometry.DBU_UM)
    for name, shape in feed.shapes:
        shapes = array_cell.shapes(geometry.layer(array_cell.layout(), name))
        if isinstance(shape, db.Polygon):
            shapes.insert(shape.transformed(local))
        else:
            shapes.insert(inverse * shape)
    for net, name, point in feed.labels:
        local = inverse * point
        geometry.label(array_cell, name, geometry.snap(local.x), geometry.snap(local.y), net, rows.PIN_UM)


# floating-domain routes

def route_gaps(top, plan):
    """Each pin drops on a met4 column to its net's met2 track in the gap beside its row,
    and nets in both gaps rise between the compensation input and the POR."""
    pins = [
        ("lower", "xset", "NB", "NB"), ("lower", "xrst", "NB", "NB"), ("lower", "xcomp", "NB", "NB"),
        ("lower", "xset", "PB", "PB"), ("lower", "xrst", "PB", "PB"), ("lower", "xcomp", "PB", "PB"),
        ("lower", "xset", "A1", "ASET1"), ("lower", "xcomp", "ASET1", "ASET1"),
        ("lower", "xset", "A2", "ASET2"), ("lower", "xcomp", "ASET2", "ASET2"),
        ("lower", "xrst", "A1", "ARST1"), ("lower", "xcomp", "ARST1", "ARST1"),
        ("lower", "xrst", "A2", "ARST2"), ("lower", "xcomp", "ARST2", "ARST2"),
        ("lower", "xset", "DET", "SET"), ("lower", "xrst", "DET", "RESET"),
        ("upper", "xpor", "NB", "NB"), ("upper", "xbias", "NB", "NB"), ("upper", "xbias", "PB", "PB"),
        ("upper", "xlatch", "SET", "SET"), ("upper", "xlatch", "RESET", "RESET"),
        ("upper", "xpor", "POR", "POR"), ("upper", "xlatch", "POR", "POR"),
    ]
    ends = {}
    centres = {}
    for gap, name, pin, net in pins:
        track = plan.instances[name].pins[pin]
        centres.setdefault(net, []).append(track.center().x)

    for gap, name, pin, net in pins:
        instance = plan.instances[name]
        track = instance.pins[pin]
        y_pin, y_gap = track.center().y, track_y(plan, gap, net)
        prefer = sum(centres[net]) / len(centres[net])
        x = choose_x(plan, f"{net} of {name}", track.left, track.right, prefer, y_pin, y_gap)
        add_column(plan, net, x, y_pin, y_gap)
        rows.draw(top, "met4", vertical(x, y_pin, y_gap, COLUMN_UM))
        rows.via3(top, x, y_pin)
        geometry.via(top, x, y_gap, "met2", "met4")
        ends.setdefault((gap, net), []).append(x)

    # risers between the rows' cells
    left = plan.instances["xcomp"].box.right + SIDE_GAP_UM
    right = plan.instances["xpor"].box.left - SIDE_GAP_UM
    for net in ("NB", "PB", "SET", "RESET"):
        low, high = track_y(plan, "lower", net), track_y(plan, "upper", net)
        x = choose_x(plan, f"the riser of {net}", left, right, (left + right) / 2, low, high)
        add_column(plan, net, x, low, high)
        rows.draw(top, "met4", vertical(x, low, high, COLUMN_UM))
        for y, gap in ((low, "lower"), (high, "upper")):
            geometry.via(top, x, y, "met2", "met4")
            ends.setdefault((gap, net), []).append(x)

    for (gap, net), xs in ends.items():
        y = track_y(plan, gap, net)
        reach = geometry.CUTS[("met1", "met2")][3] / 2
        rows.draw(top, "met2", db.DBox(min(xs) - reach, y - GAP_TRACK_UM / 2, max(xs) + reach, y + GAP_TRACK_UM / 2))
        plan.tracks[(gap, net)] = (min(xs), max(xs), y)


# supplies

LEFT = ("xset", "xcomp", "xbias")


def strap_boxes(contents, low, high):
    """The side straps on both sides: VSSH inside, then the VDDH supply, then the tub's own."""
    straps = {}
    for side, edge, sign in (("left", contents.left, -1), ("right", contents.right, 1)):
        for index, name in enumerate(("VSSH", "VDDH", "tub")):
            start = edge + sign * (SIDE_GAP_UM + index * (STRAP_UM + STRAP_GAP_UM))
            end = start + sign * STRAP_UM
            straps[(side, name)] = db.DBox(min(start, end), low, max(start, end), high)
    return straps


def reach_strap(top, line, strap, side):
    """A met1 line of a cell carried out to a side strap, and two via stacks up to it."""
    x = strap.center().x
    if side == "left":
        rows.draw(top, "met1", db.DBox(x, line.bottom, line.left + 1.0, line.top))
    else:
        rows.draw(top, "met1", db.DBox(line.right - 1.0, line.bottom, x, line.top))
    for offset in (-0.3, 0.3):
        rows.via_stack(top, x + offset, line.center().y, "met3")


def route_supplies(top, plan, straps, buses):
    for box in straps.values():
        rows.draw(top, "met3", box)

    # each cell's rails reach the straps of its side, and its body lines the tub's
    # straps, which carry the tub's charging current to the port apart from the supply
    for name, instance in plan.instances.items():
        side = "left" if name in LEFT else "right"
        for net, rail in instance.rails:
            reach_strap(top, rail, straps[(side, net)], side)
        for body in instance.bodies:
            reach_strap(top, body, straps[(side, "tub")], side)

    # the buses join both sides over the top row
    for net, box in buses.items():
        rows.draw(top, "met4", box)
        for side in ("left", "right"):
            strap = straps[(side, net)]
            for index in range(3):
                x = strap.left + 0.35 + index * 0.4
                rows.via3(top, x, box.center().y)


# tub and rings

def tap_lines(top, plan, straps):
    """An n-tap line on the tub's straps below each row whose nfets face the gap under it."""
    rows_y = [0.0, plan.gaps["lower"][1], plan.gaps["upper"][1]]
    left, right = straps[("left", "tub")], straps[("right", "tub")]
    for row_y in rows_y:
        top_y = row_y - TAP_LINE_CLEAR_UM
        line = db.DBox(left.left, top_y - TAP_LINE_UM, right.right, top_y)
        y = line.center().y
        rows.draw(top, "nwell", line)
        tap = db.DBox(left.center().x, y - TAP_UM / 2, right.center().x, y + TAP_UM / 2)
        for name in ("tap", "li1"):
            rows.draw(top, name, tap)
        rows.draw(top, "nsdm", tap.enlarged(IMPLANT_UM, IMPLANT_UM))
        rows.draw(top, "met1", db.DBox(left.center().x, y - TAP_LINE_METAL_UM / 2, right.center().x, y + TAP_LINE_METAL_UM / 2))
        count = int((tap.width() - 2 * TAP_UM) // CONTACT_PITCH_UM) + 1
        start = tap.left + (tap.width() - (count - 1) * CONTACT_PITCH_UM) / 2
        for index in range(count):
            x = start + index * CONTACT_PITCH_UM
            geometry.square(top, "licon", x, y, LICON_UM)
            geometry.square(top, "mcon", x, y, MCON_UM)
        for strap in (left, right):
            rows.via_stack(top, strap.center().x, y, "met3")


def tap_ring(top, box, implant, metal_um, width=TAP_UM):
    for name, size in (("tap", width), ("li1", width), (implant, width + 2 * IMPLANT_UM),
                       ("met1", metal_um), ("met2", metal_um)):
        geometry.ring(top, name, box.left, box.bottom, box.right, box.top, size)
    for index, x, y in geometry.ring_points(box.left, box.bottom, box.right, box.top, width, CONTACT_PITCH_UM):
        geometry.square(top, "licon", x, y, LICON_UM)
        geometry.square(top, "mcon", x, y, MCON_UM)
        if index % 2 == 0:
            geometry.square(top, "via", x, y, rows.VIA1_CUT_UM)


def draw_tub(top, contents, straps, buses, port_x):
    # isolated p-well ring on VSSH, tied to the inner straps on both sides
    pwell = contents.enlarged(PWELL_RING_UM, PWELL_RING_UM)
    tap_ring(top, pwell, "psdm", PWELL_METAL_UM)
    for side, x in (("left", pwell.left), ("right", pwell.right)):
        strap = straps[(side, "VSSH")]
        for y in (strap.bottom + 0.3, buses["VSSH"].center().y):
            rows.draw(top, "met1", db.DBox(min(x, strap.center().x), y - 0.25, max(x, strap.center().x), y + 0.25))
            rows.via_stack(top, strap.center().x, y, "met3")

    # the tub with its n-well ring over the edge
    middle = NWELL_INNER_UM + NWELL_WIDTH_UM / 2
    ring = contents.enlarged(middle, middle)
    geometry.ring(top, "nwell", ring.left, ring.bottom, ring.right, ring.top, NWELL_WIDTH_UM)
    tap_ring(top, ring, "nsdm", NWELL_METAL_UM)
    tub = contents.enlarged(DNWELL_EDGE_UM, DNWELL_EDGE_UM)
    rows.draw(top, "dnwell", tub)

    # the tub's straps join the ring over the p+ ring
    for side, x_ring in (("left", ring.left), ("right", ring.right)):
        strap = straps[(side, "tub")]
        count = int((strap.height() - 2 * BRIDGE_END_UM) // BRIDGE_PITCH_UM) + 1
        for index in range(count):
            y = strap.bottom + BRIDGE_END_UM + index * BRIDGE_PITCH_UM
            x_strap = strap.center().x
            rows.draw(top, "met3", db.DBox(min(x_strap, x_ring) - 0.4, y - BRIDGE_UM / 2, max(x_strap, x_ring) + 0.4, y + BRIDGE_UM / 2))
            for offset in (-0.25, 0.25):
                geometry.square(top, "via2", x_ring, y + offset, rows.VIA2_CUT_UM)

    # the ring's own strap from the VDDH port lands on an array of cuts, because the
    # whole of the tub's charging current passes there
    bus = buses["VDDH"]
    half = FEED_UM / 2
    rows.draw(top, "met4", db.DBox(port_x - half, bus.center().y, port_x + half, ring.top + FEED_OVER_RING_UM))
    rows.draw(top, "met3", db.DBox(port_x - half, ring.top - FEED_OVER_RING_UM, port_x + half, ring.top + FEED_OVER_RING_UM))
    columns = int((FEED_UM - 2 * FEED_CUT_MARGIN_UM) // FEED_CUT_PITCH_UM) + 1
    for column in range(columns):
        x = port_x - (columns - 1) * FEED_CUT_PITCH_UM / 2 + column * FEED_CUT_PITCH_UM
        for row in (-1, 0, 1):
            y = ring.top + row * FEED_CUT_PITCH_UM
            geometry.square(top, "via2", x, y, rows.VIA2_CUT_UM)
            geometry.square(top, "via3", x, y, rows.VIA3_CUT_UM)
    return ring.enlarged(NWELL_WIDTH_UM / 2, NWELL_WIDTH_UM / 2), tub


def draw_ground_ring(top, outside, array_ring):
    ring = outside.enlarged(GROUND_RING_UM, GROUND_RING_UM)
    tap_ring(top, ring, "psdm", GROUND_METAL_UM)
    y = array_ring.center().y
    for x_ring, x_array in ((ring.left, array_ring.left), (ring.right, array_ring.right)):
        rows.draw(top, "met1", db.DBox(min(x_ring, x_array), y - 0.25, max(x_ring, x_array), y + 0.25))
    return ring


# labels

PROBES = ("SET1", "SET2", "D1", "D2")
PROBE_TEXT = "{instance}_{net}"


def label(top, name, point, text):
    geometry.label(top, name, geometry.snap(point.x), geometry.snap(point.y), text, rows.PIN_UM)


def label_nets(top, plan, array_labels, ground_ring, buses, port_x, feed):
    for text, name, point in array_labels:
        if text in ("VPS", "VPR", "VCC"):
            label(top, name, point, text)
    label(top, "met1", db.DPoint(ground_ring.center().x, ground_ring.bottom), "GND")
    label(top, "met4", db.DPoint(port_x, buses["VDDH"].center().y), "VDDH")
    label(top, "met4", buses["VSSH"].center(), "VSSH")
    label(top, "met3", plan.instances["xlatch"].pins["OUT"].center(), "OUT")
    for net, name, point in feed.labels:
        if net != "VSSH":
            label(top, name, point, net)
    for net in ("SET", "RESET"):
        low, high, y = plan.tracks[("lower", net)]
        label(top, "met2", db.DPoint((low + high) / 2, y), net)
    for name in ("xset", "xrst"):
        for net in PROBES:
            label(top, "met3", plan.instances[name].pins[net].center(), PROBE_TEXT.format(instance=name, net=net.lower()))



def array_labels(cell, trans):
    found = []
    layout = cell.layout()
    for name in ("met3", "met4"):
        for shape in cell.shapes(geometry.layer(layout, name, geometry.LABELS)).each():
            if shape.is_text():
                found.append((shape.text.string, name, trans * db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)))
    return found


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    partial = Path(path).with_suffix(".partial.gds")
    layout.write(str(partial), options)
    partial.replace(path)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: ccls_rx.py SIZING ARRAY_DEVICE_FOLDER GDS_FOLDER")
    sizing_path, devices, folder = argv[1:]
    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    cells = read_cells(layout, folder)
    plan = place(cells)
    array_cell, array_plan = cap_array.build(layout, sizing_path, devices)
    top = layout.create_cell("ccls_rx")

    # place
    cells_box = db.DBox()
    for instance in plan.instances.values():
        top.insert(db.DCellInstArray(instance.cell.cell_index(), instance.trans))
        cells_box += instance.box
    band_bottom = -BAND_GAP_UM - BAND_UM
    bus_bottom = cells_box.top + BUS_GAP_UM
    buses_top = bus_bottom + 2 * BUS_UM + STRAP_GAP_UM
    straps = strap_boxes(cells_box, band_bottom, buses_top)
    buses = {
        "VSSH": db.DBox(straps[("left", "VSSH")].left, bus_bottom, straps[("right", "VSSH")].right, bus_bottom + BUS_UM),
        "VDDH": db.DBox(straps[("left", "VDDH")].left, buses_top - BUS_UM, straps[("right", "VDDH")].right, buses_top),
    }
    contents = cells_box.dup()
    for box in [*straps.values(), *buses.values()]:
        contents += box

    # route
    feed, fan_y, _ = plan_feed(plan, array_plan, straps[("left", "VSSH")].left, straps[("right", "VSSH")].right)
    labels = array_labels(array_cell, feed.trans)
    array_box = feed.trans * array_cell.dbbox()
    array_ring = feed.trans * db.DBox(array_plan.ring.left, array_plan.ring.bottom,
                                      array_plan.ring.right, array_plan.ring.top)
    add_feed(array_cell, feed)
    top.insert(db.DCellInstArray(array_cell.cell_index(), feed.trans))
    route_gaps(top, plan)
    route_supplies(top, plan, straps, buses)
    tap_lines(top, plan, straps)

    # rings
    port_x = geometry.snap(buses["VDDH"].center().x)
    outside, _ = draw_tub(top, contents, straps, buses, port_x)
    ground_ring = draw_ground_ring(top, outside + array_box, array_ring)

    label_nets(top, plan, labels, ground_ring, buses, port_x, feed)

    Path(folder).mkdir(parents=True, exist_ok=True)
    write(layout, array_cell, Path(folder) / "cap_array.gds")
    write(layout, top, Path(folder) / "ccls_rx.gds")
    box = top.dbbox()
    print(f"ccls_rx: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
