import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import geometry
from ortolan import placement, sizing

TOP_NET = {placement.CSET: "XSET", placement.CRST: "XRST", placement.CCM: "XCM"}
BOTTOM_NET = {placement.CSET: "VPS", placement.CRST: "VPR", placement.CCM: "VCC"}
GROUND = "GND"
# the compensation net takes the middle of the port fan, so that its route leaves
# between the other two without crossing them
FAN_ORDER = (placement.CSET, placement.CCM, placement.CRST)

TRACK_UM = 0.4
# every gap keeps the spacing of metal wider than 3 um, which the plates are
GAP_UM = 0.4
SLOT_UM = TRACK_UM + GAP_UM
SIDE_RAIL_UM = 1.0

# kit rules that the unit cell does not show
MIMCAP_TO_METAL3_UM = 1.34
LARGE_METAL_HALO_UM = 0.4
# Magic holds a via2 as its cut grown by 0.04 um a side, so its 0.1 um rule
# to the MIM plate is met from the cut at 0.14 um
VIA2_TO_MIMCAP_UM = 0.15
LICON_UM = 0.17
PSDM_ENCLOSURE_UM = 0.125

# substrate ring
TAP_UM = 0.5
CONTACT_PITCH_UM = 0.6
RING_VIA_PITCH_UM = 2.0


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def overlaps(self, other):
        return (self.left < other.right and other.left < self.right
                and self.bottom < other.top and other.bottom < self.top)


@dataclass(frozen=True)
class UnitCell:
    cell: db.Cell
    metal3: Box
    capm: Box
    plate: Box
    contact: Box


@dataclass(frozen=True)
class Pair:
    group: str
    units: tuple


@dataclass
class Floorplan:
    grid: list
    unit: UnitCell
    pairs: list
    core_rows: int
    pitch_x_um: float
    pitch_y_um: float
    array: Box = None
    bottom_rail: Box = None
    top_rail: Box = None
    side_rails: list = field(default_factory=list)
    shields: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    plate_bars: dict = field(default_factory=dict)
    lane_end_um: float = 0.0
    fan_x_um: list = field(default_factory=list)
    guard_x_um: list = field(default_factory=list)
    ring: Box = None
    edge_um: float = 0.0

    def origin(self, row, column):
        return column * self.pitch_x_um, row * self.pitch_y_um

    def units(self, dummy):
        for row, names in enumerate(self.grid):
            for column, name in enumerate(names):
                if (name == placement.DUMMY) == dummy:
                    yield row, column, name


def snap_up(value_um):
    return math.ceil(round(value_um / geometry.GRID_UM, 6)) * geometry.GRID_UM


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def draw(cell, name, box):
    geometry.rect(cell, name, box.left, box.bottom, box.right, box.top)


def cut(cell, name, x, y):
    lower = {"via2": "met2", "via3": "met3"}[name]
    upper = geometry.ROUTING[geometry.ROUTING.index(lower) + 1]
    geometry.square(cell, name, x, y, geometry.CUTS[(lower, upper)][1])


def shape_boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(geometry.layer(cell.layout(), name))).merged()
    boxes = []
    for polygon in region.each():
        bounds = polygon.bbox()
        boxes.append(Box(*(value * geometry.DBU_UM for value in (bounds.left, bounds.bottom, bounds.right, bounds.top))))
    return boxes


def region_boxes(region):
    return [Box(*(value * geometry.DBU_UM for value in (polygon.bbox().left, polygon.bbox().bottom,
                                                         polygon.bbox().right, polygon.bbox().top)))
            for polygon in region.each()]


def read_unit(layout, folder):
    path = Path(folder) / "cap_array_UNIT.gds"
    cell = geometry.read_device(layout, path)
    metal3, capm = (shape_boxes(cell, name) for name in ("met3", "capm"))

    # the top plate is the met4 whose vias land on capm, the bottom-plate contact the met4
    # whose vias land on met3 beside it
    region = {name: db.Region(cell.begin_shapes_rec(geometry.layer(layout, name))).merged()
              for name in ("capm", "via3", "met4")}
    on_plate = region["via3"].interacting(region["capm"])
    beside = region["via3"].not_interacting(region["capm"])
    plates = region_boxes(region["met4"].interacting(on_plate))
    contacts = region_boxes(region["met4"].interacting(beside))
    if len(metal3) != 1 or len(capm) != 1 or len(plates) != 1 or len(contacts) != 1:
        raise RuntimeError(f"{path}: expected one met3 plate, one capm, a met4 top plate with its vias "
                           f"on capm and a met4 bottom-plate contact with its vias on met3")
    return UnitCell(cell, metal3[0], capm[0], plates[0], contacts[0])


def point_symmetric_pairs(grid):
    rows, columns = len(grid), len(grid[0])
    pairs, seen = [], set()
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name == placement.DUMMY or (row, column) in seen:
                continue
            partner = placement.partner(row, column, rows, columns)
            if partner == (row, column) or grid[partner[0]][partner[1]] != name:
                raise RuntimeError(f"{name} at row {row}, column {column} has no point-symmetric partner")
            seen |= {(row, column), partner}
            pairs.append(Pair(name, ((row, column), partner)))
    return sorted(pairs, key=lambda pair: FAN_ORDER.index(pair.group))


def stack(edge_um, count, downward):
    """Horizontal tracks one after another from edge_um, as (bottom, top) spans."""
    step = -SLOT_UM if downward else SLOT_UM
    first = (edge_um - TRACK_UM, edge_um) if downward else (edge_um, edge_um + TRACK_UM)
    return [(first[0] + index * step, first[1] + index * step) for index in range(count)]


def channel_um(core_rows):
    return (2 * core_rows - 1) * TRACK_UM + (2 * core_rows - 2) * GAP_UM


def lane_right(plan, row, column, slot):
    """Right edge of a track in the channel left of a unit, slot 0 being next to the unit."""
    x0, _ = plan.origin(row, column)
    return x0 + plan.unit.plate.left - GAP_UM - slot * SLOT_UM


def floorplan(grid, unit):
    core_rows = len(grid) - 2
    pairs = point_symmetric_pairs(grid)
    capm, metal3, plate, contact = unit.capm, unit.metal3, unit.plate, unit.contact
    fan_tracks = 2 * len(pairs) + 1
    fan_um = fan_tracks * TRACK_UM + (fan_tracks - 1) * GAP_UM
    pitch_x = max(contact.right - plate.left + channel_um(core_rows) + 2 * GAP_UM,
                  channel_um(core_rows) + fan_um + 2 * GAP_UM,
                  capm.right + MIMCAP_TO_METAL3_UM - metal3.left,
                  metal3.right + MIMCAP_TO_METAL3_UM - capm.left)
    # the side rails bridge the gaps between rows, and Magic flags a narrow
    # bridge between plates unless the gap spans three large-metal halos (met3.3c)
    pitch_y = max(capm.top + MIMCAP_TO_METAL3_UM - metal3.bottom,
                  metal3.top + MIMCAP_TO_METAL3_UM - capm.bottom,
                  metal3.top - metal3.bottom + 3 * LARGE_METAL_HALO_UM)
    plan = Floorplan(grid, unit, pairs, core_rows, snap_up(pitch_x), snap_up(pitch_y))

    last_row, last_column = len(grid) - 1, len(grid[0]) - 1
    (first_x, first_y), (last_x, last_y) = plan.origin(0, 0), plan.origin(last_row, last_column)
    plan.array = Box(first_x + metal3.left, first_y + metal3.bottom, last_x + metal3.right, last_y + metal3.top)
    outer_left, outer_right = plan.array.left - SIDE_RAIL_UM, plan.array.right + SIDE_RAIL_UM

    # ground rails merged with the dummy ring, and the first bars as close to
    # the outer MIM plates as unrelated metal3 may come
    first_bar = first_y + capm.bottom - MIMCAP_TO_METAL3_UM
    first_plate_bar = last_y + capm.top + MIMCAP_TO_METAL3_UM
    plan.bottom_rail = Box(outer_left, first_bar + GAP_UM, outer_right, plan.array.bottom)
    plan.top_rail = Box(outer_left, plan.array.top, outer_right, first_plate_bar - GAP_UM)

    # the port fan sits under the middle column, its outer ground stubs in
    # the guard slots beside the lanes of the two channels around it
    column = last_column // 2
    fan_left = lane_right(plan, 0, column, -1) - TRACK_UM
    plan.fan_x_um = [fan_left + index * SLOT_UM + TRACK_UM / 2 for index in range(fan_tracks)]

    # every channel gets a ground guard on both sides of its lanes below the
    # array, so the lanes beside the fan see the same neighbours as the rest
    guards = set()
    for column in range(1, last_column):
        for slot in (-1, 2 * core_rows - 1):
            guards.add(round(lane_right(plan, 0, column, slot) - TRACK_UM / 2, 3))
    plan.guard_x_um = sorted(guards - {round(x, 3) for x in plan.fan_x_um[0::2]})
    tracks = sorted(plan.guard_x_um + plan.fan_x_um)
    if any(right - left < SLOT_UM - 1e-6 for left, right in zip(tracks, tracks[1:])):
        raise RuntimeError("the ground guards of the channels collide with the port fan")

    # below the array one bar per top-plate pair, each with a ground rail
    # under it; every bar reaches exactly across the outermost guards
    spans = stack(first_bar, 2 * len(pairs), downward=True)
    plan.bars = [Box(tracks[0] - TRACK_UM / 2, low, tracks[-1] + TRACK_UM / 2, high) for low, high in spans[0::2]]
    plan.shields = [Box(outer_left, low, outer_right, high) for low, high in spans[1::2]]
    plan.lane_end_um = plan.bars[-1].bottom
    stack_bottom = plan.shields[-1].bottom
    plan.side_rails = [Box(outer_left, stack_bottom, plan.array.left, plan.top_rail.top),
                       Box(plan.array.right, stack_bottom, outer_right, plan.top_rail.top)]

    # above the array one bar per bottom-plate net
    nets = [BOTTOM_NET[group] for group in placement.GROUPS]
    plan.plate_bars = {net: Box(plan.array.left, low, plan.array.right, high)
                       for net, (low, high) in zip(nets, stack(first_plate_bar, len(nets), downward=False))}

    half = TAP_UM / 2
    plan.ring = Box(plan.array.left - SIDE_RAIL_UM / 2, stack_bottom - GAP_UM - half,
                    plan.array.right + SIDE_RAIL_UM / 2, max(bar.top for bar in plan.plate_bars.values()) + GAP_UM + half)
    plan.edge_um = plan.ring.bottom - half - PSDM_ENCLOSURE_UM
    return plan


def place_units(top, plan):
    for row, names in enumerate(plan.grid):
        for column, _ in enumerate(names):
            geometry.place(top, plan.unit.cell, *plan.origin(row, column))


def route_bottom_plates(top, plan):
    # dummies: merged into the ground rails around the array
    for box in [plan.bottom_rail, plan.top_rail, *plan.side_rails]:
        draw(top, "met3", box)

    # core: down to met2 beside the MIM top plate and under the column to the net's bar
    for box in plan.plate_bars.values():
        draw(top, "met3", box)
    via2_x = plan.unit.capm.right + VIA2_TO_MIMCAP_UM + geometry.CUTS[("met2", "met3")][1] / 2
    for row, column, group in plan.units(dummy=False):
        x0, y0 = plan.origin(row, column)
        x = x0 + via2_x + (row - 1) * SLOT_UM
        if x + geometry.CUTS[("met2", "met3")][3] / 2 > x0 + plan.unit.metal3.right:
            raise RuntimeError("the bottom-plate lanes do not fit beside the MIM top plate")
        _, bar_y = centre(plan.plate_bars[BOTTOM_NET[group]])
        geometry.via(top, x, y0, "met2", "met3")
        geometry.wire(top, "met2", [(x, y0), (x, bar_y)], TRACK_UM)
        cut(top, "via2", x, bar_y)


def route_top_plates(top, plan):
    unit = plan.unit
    pair_of = {position: index for index, pair in enumerate(plan.pairs) for position in pair.units}
    rails = [plan.bottom_rail, *plan.shields[:-1]]
    for box in plan.bars + plan.shields:
        draw(top, "met3", box)

    # core: the same stub from every top plate to its lane, the lane of core
    # row k in slot 2k of the channel and a ground shield in slot 2k + 1
    for row, column, _ in plan.units(dummy=False):
        x0, y0 = plan.origin(row, column)
        slot = 2 * (row - 1)
        right = lane_right(plan, row, column, slot)
        draw(top, "met4", Box(right - TRACK_UM, y0 - TRACK_UM / 2, x0 + unit.plate.left + TRACK_UM, y0 + TRACK_UM / 2))
        draw(top, "met4", Box(right - TRACK_UM, plan.lane_end_um, right, y0 + TRACK_UM / 2))
        _, bar_y = centre(plan.bars[pair_of[(row, column)]])
        cut(top, "via3", right - TRACK_UM / 2, bar_y)

        if slot < 2 * (plan.core_rows - 1):
            shield = lane_right(plan, row, column, slot + 1)
            draw(top, "met4", Box(shield - TRACK_UM, plan.lane_end_um, shield, y0 + TRACK_UM / 2))
            for rail in rails:
                cut(top, "via3", shield - TRACK_UM / 2, centre(rail)[1])

    # dummies: top plate strapped to the unit's own bottom-plate contact
    for row, column, _ in plan.units(dummy=True):
        x0, y0 = plan.origin(row, column)
        draw(top, "met4", Box(x0 + unit.plate.right - TRACK_UM, y0 - TRACK_UM / 2,
                              x0 + unit.contact.left + TRACK_UM, y0 + TRACK_UM / 2))


def route_ports(top, plan):
    # one stub per pair between ground stubs, all crossing every bar, and the
    # ground guards of the other channels
    for x in plan.fan_x_um + plan.guard_x_um:
        draw(top, "met4", Box(x - TRACK_UM / 2, plan.edge_um, x + TRACK_UM / 2, plan.bars[0].top))
    for x in plan.fan_x_um[0::2] + plan.guard_x_um:
        for rail in plan.shields:
            cut(top, "via3", x, centre(rail)[1])
    for pair, x in zip(plan.pairs, plan.fan_x_um[1::2]):
        for bar, other in zip(plan.bars, plan.pairs):
            if other.group == pair.group:
                cut(top, "via3", x, centre(bar)[1])


def draw_tap_ring(top, plan):
    ring = plan.ring
    for name, width in (("tap", TAP_UM), ("li1", TAP_UM), ("met1", TAP_UM),
                        ("psdm", TAP_UM + 2 * PSDM_ENCLOSURE_UM)):
        geometry.ring(top, name, ring.left, ring.bottom, ring.right, ring.top, width)

    # contacts along each side, clear of the corners
    for _, x, y in geometry.ring_points(ring.left, ring.bottom, ring.right, ring.top, TAP_UM, CONTACT_PITCH_UM):
        geometry.square(top, "licon", x, y, LICON_UM)
        geometry.square(top, "mcon", x, y, geometry.CUTS[("li1", "met1")][1])

    # up to the ground rails along both sides
    for rail, x in zip(plan.side_rails, (ring.left, ring.right)):
        count = int((rail.top - rail.bottom) // RING_VIA_PITCH_UM)
        first = rail.bottom + (rail.top - rail.bottom - (count - 1) * RING_VIA_PITCH_UM) / 2
        for index in range(count):
            geometry.via(top, x, first + index * RING_VIA_PITCH_UM, "met1", "met3")


def label_ports(top, plan):
    y = plan.edge_um + TRACK_UM / 2
    geometry.label(top, "met4", plan.fan_x_um[0], y, GROUND, TRACK_UM)
    for pair, x in zip(plan.pairs, plan.fan_x_um[1::2]):
        geometry.label(top, "met4", x, y, TOP_NET[pair.group], TRACK_UM)
    for net, bar in plan.plate_bars.items():
        geometry.label(top, "met3", bar.left + TRACK_UM / 2, centre(bar)[1], net, TRACK_UM)


def build(layout, sizing_path, devices):
    sizes = sizing.load(sizing_path)
    grid = placement.common_centroid(sizes.capacitors)
    offsets = placement.centroid_offsets(grid)
    if offsets:
        raise SystemExit("cap_array: " + "; ".join(offsets))

    plan = floorplan(grid, read_unit(layout, devices))
    top = layout.create_cell("cap_array")

    place_units(top, plan)
    route_bottom_plates(top, plan)
    route_top_plates(top, plan)
    route_ports(top, plan)
    draw_tap_ring(top, plan)
    label_ports(top, plan)
    return top, plan


def main(sizing_path, devices, out):
    layout = db.Layout()
    layout.dbu = geometry.DBU_UM
    top, _ = build(layout, sizing_path, devices)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    left, bottom, right, top_edge = geometry.bbox_um(top)
    print(f"cap_array: {right - left:.3f} um by {top_edge - bottom:.3f} um, "
          f"{(right - left) * (top_edge - bottom):.1f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: cap_array.py SIZING DEVICE_FOLDER OUT.gds")
    main(*sys.argv[1:])
