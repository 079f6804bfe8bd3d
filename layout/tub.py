import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout import geometry

# taps reach the metal through their contacts only; diffusion and poly are left out, so
# that no device joins its source to its drain through the channel
STACK = ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")

# a ring is tied along its length: no side may run further than this without a contact
CONTACT_GAP_UM = 2.0


class TubError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    message: str
    x_um: float
    y_um: float

    def __str__(self):
        return f"{self.message} at ({self.x_um:.3f}, {self.y_um:.3f}) um"


class Layout:
    """The flattened shapes of a top cell, and the nets of its taps read from its labels."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise TubError(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise TubError(f"{path} is not a readable layout ({str(error).splitlines()[0]})") from None
        tops = list(self.layout.top_cells())
        if cell:
            found = self.layout.cell(cell)
            if found is None:
                raise TubError(f"{path} holds no cell {cell}")
            self.top = found
        elif len(tops) == 1:
            self.top = tops[0]
        else:
            raise TubError(f"{path} holds {len(tops)} top cells; name one")
        if self.top.bbox().empty():
            raise TubError(f"the cell {self.top.name} of {path} is empty")
        self.dbu = self.layout.dbu
        self.regions = {name: self.region(name) for name in geometry.LAYERS}
        self.nets = self.extract()

    def region(self, name):
        index = self.layout.find_layer(*geometry.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {}
        for name in STACK:
            layers[name] = l2n.make_layer(self.layout.layer(*geometry.LAYERS[name]), name)
        for name in STACK:
            l2n.connect(layers[name])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        for name, pair in geometry.LABELS.items():
            texts = l2n.make_text_layer(self.layout.layer(*pair), f"{name}_label")
            l2n.connect(layers[name], texts)
        l2n.extract_netlist()
        self.l2n, self.layers = l2n, layers
        return l2n

    def net_at(self, name, point):
        net = self.l2n.probe_net(self.layers[name], point)
        return net.name if net is not None and net.name else None

    def um(self, point):
        return point.x * self.dbu, point.y * self.dbu


def rings(region):
    """The polygons of a region that close around a hole."""
    return [polygon for polygon in region.each() if polygon.holes() > 0]


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def hole(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def contact_gaps(drawn, ring_polygon, contacts):
    """The longest run along any side of a ring without a contact, and where it lies."""
    box = ring_polygon.bbox()
    inner = hole(ring_polygon).bbox()
    width = min(inner.left - box.left, box.right - inner.right, inner.bottom - box.bottom, box.top - inner.top)
    centres = [polygon.bbox().center() for polygon in (contacts & db.Region(ring_polygon)).each()]
    worst = (0, box.center())
    sides = [("x", box.bottom, box.bottom + width), ("x", box.top - width, box.top),
             ("y", box.left, box.left + width), ("y", box.right - width, box.right)]
    for axis, low, high in sides:
        if axis == "x":
            along = sorted(point.x for point in centres if low <= point.y <= high)
            start, end = box.left + width, box.right - width
        else:
            along = sorted(point.y for point in centres if low <= point.x <= high)
            start, end = box.bottom + width, box.top - width
        marks = [start, *[value for value in along if start <= value <= end], end]
        for first, second in zip(marks, marks[1:]):
            if second - first > worst[0]:
                middle = (first + second) // 2
                place = db.Point(middle, (low + high) // 2) if axis == "x" else db.Point((low + high) // 2, middle)
                worst = (second - first, place)
    return worst[0] * drawn.dbu, worst[1]


def check(drawn):
    """Every violation of the tub and its rings, and the lines that say what was checked."""
    violations, checked = [], []
    regions = drawn.regions
    dnwell = regions["dnwell"]
    gates = regions["poly"] & regions["diff"]
    nfets = (gates & regions["nsdm"]) - regions["nwell"]
    ntap = regions["tap"] & regions["nsdm"]
    ptap = regions["tap"] & regions["psdm"]

    # the tub
    tubs = list(dnwell.each())
    checked.append(f"deep n-wells: {len(tubs)}; nfet gates: {nfets.count()}")
    if not tubs:
        box = drawn.top.bbox()
        violations.append(Violation("no deep n-well: the floating domain has no tub", *drawn.um(box.center())))
        return violations, checked
    if len(tubs) > 1:
        for polygon in tubs:
            violations.append(Violation(f"{len(tubs)} deep n-wells where the tub must be the only one",
                                        *drawn.um(polygon.bbox().center())))
        return violations, checked
    tub = db.Region(tubs[0])
    for polygon in (nfets - tub).each():
        violations.append(Violation("nfet gate outside the tub", *drawn.um(polygon.bbox().center())))

    # the n-well ring over the tub's edge, on VDDH
    found = [polygon for polygon in rings(regions["nwell"])
             if (tub - hull(polygon)).is_empty() and (hole(polygon) - tub).is_empty()]
    checked.append(f"n-well rings over the tub's edge: {len(found)}")
    violations += judge(drawn, found, ntap, "VDDH", "n-well ring on VDDH around the tub")

    # the p+ ring inside the tub around every nfet, on VSSH
    found = [polygon for polygon in rings(ptap)
             if (hull(polygon) - tub).is_empty() and (nfets - hole(polygon)).is_empty()]
    checked.append(f"p+ rings inside the tub around every nfet: {len(found)}")
    violations += judge(drawn, found, ptap, "VSSH", "p+ ring on VSSH inside the tub")

    # the p+ ring on GND around the tub and the capacitor array together
    enclosed = tub + regions["capm"]
    found = [polygon for polygon in rings(ptap) if (enclosed - hole(polygon)).is_empty()]
    checked.append(f"p+ rings around the tub and {regions['capm'].count()} capacitor plates: {len(found)}")
    violations += judge(drawn, found, ptap, "GND", "p+ ring on GND around the tub and the capacitor array")
    return violations, checked


def judge(drawn, found, taps, net, what):
    if not found:
        box = drawn.top.bbox()
        return [Violation(f"no {what} closes", *drawn.um(box.center()))]
    failures = []
    for polygon in found:
        ring_taps = taps & db.Region(polygon)
        contacts = drawn.regions["licon"] & ring_taps
        if contacts.is_empty():
            failures.append(Violation(f"the {what} has no contact", *drawn.um(polygon.bbox().center())))
            continue
        names = {drawn.net_at("tap", contact.bbox().center()) for contact in contacts.each()}
        if names != {net}:
            named = ", ".join(sorted(str(name) for name in names))
            failures.append(Violation(f"the {what} is tied to {named}, not {net} alone",
                                      *drawn.um(polygon.bbox().center())))
            continue
        gap_um, place = contact_gaps(drawn, polygon, contacts)
        if gap_um > CONTACT_GAP_UM:
            failures.append(Violation(f"the {what} runs {gap_um:.2f} um without a contact", *drawn.um(place)))
            continue
        return []
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.tub",
                                     description="the tub of the floating domain and its rings")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        drawn = Layout(args.gds, args.cell)
        violations, checked = check(drawn)
    except TubError as error:
        print(f"tub: {error}")
        print("tub check: FAIL (not run)")
        return 1
    for line in checked:
        print(f"checked: {line}")
    for violation in violations:
        print(f"violation: {violation}")
    if violations:
        print(f"tub check: FAIL ({len(violations)} violations in {drawn.top.name})")
        return 1
    print(f"tub check: PASS ({drawn.top.name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
