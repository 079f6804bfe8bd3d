import argparse
import importlib
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout import geometry, rows

GDS_HEADER = b"\x00\x06\x00\x02"

# lower layer, cut, upper layer
STACK = (
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
)


class MatchingError(Exception):
    pass


@dataclass
class Finger:
    gate: frozenset
    sides: tuple
    x_um: float
    y_um: float
    area_um2: float


@dataclass
class PairOffset:
    first: str
    second: str
    first_fingers: int
    second_fingers: int
    first_centroid_um: tuple
    second_centroid_um: tuple
    dx_um: float
    dy_um: float
    offset_um: float
    pitch_um: float
    limit_um: float
    ok: bool


def read_top(gds_path, top=None):
    path = Path(gds_path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MatchingError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable GDS ({error})") from None

    if top is not None:
        if not layout.has_cell(top):
            raise MatchingError(f"{path}: no cell {top}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if not tops:
            raise MatchingError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise MatchingError(f"{path}: several top cells ({names}), name one as top")
        cell = tops[0]

    if cell.bbox().empty():
        raise MatchingError(f"{path}: top cell {cell.name} is empty")
    return layout, cell


def flat(layout, cell, name, table=geometry.LAYERS, kind=db.Region):
    number, datatype = table[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kind()
    return kind(layout.begin_shapes(cell, index))


def net_names(net):
    # the extractor joins the labels of one net with commas
    if net is None or not net.name:
        return frozenset()
    return frozenset(name for name in net.name.split(",") if name)


def extract_fingers(layout, cell):
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)

    # base layers
    diff = flat(layout, cell, "diff")
    poly = flat(layout, cell, "poly")
    gate = diff & poly
    sd = diff - poly
    tap = flat(layout, cell, "tap")
    licon = flat(layout, cell, "licon")
    metals = {name: flat(layout, cell, name) for name in geometry.ROUTING}
    cuts = {cut: flat(layout, cell, cut) for _, cut, _ in STACK}
    capm = flat(layout, cell, "capm")

    # via3 on capm lands on the top plate of the capacitor, so keep it off met3
    # to avoid joining the two plates
    via3_cap = cuts["via3"].interacting(capm)
    cuts["via3"] = cuts["via3"].not_interacting(capm)

    layers = [("poly", poly), ("gate", gate), ("sd", sd), ("tap", tap), ("licon", licon), ("capm", capm),
              ("via3_cap", via3_cap)]
    layers += list(metals.items()) + list(cuts.items())
    for name, region in layers:
        l2n.register(region, name)

    labels = {name: flat(layout, cell, name, geometry.LABELS, db.Texts) for name in geometry.LABELS}
    for name, texts in labels.items():
        l2n.register(texts, f"{name}_label")

    # fingers
    extractor = db.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(extractor, {"SD": sd, "G": gate, "P": poly})

    # contact and via stack
    for region in [poly, sd, tap, licon, capm, via3_cap] + list(metals.values()) + list(cuts.values()):
        l2n.connect(region)
    for region in (poly, sd, tap, metals["li1"]):
        l2n.connect(licon, region)
    for lower, cut, upper in STACK:
        l2n.connect(metals[lower], cuts[cut])
        l2n.connect(cuts[cut], metals[upper])
    l2n.connect(capm, via3_cap)
    l2n.connect(via3_cap, metals["met4"])
    for name, texts in labels.items():
        l2n.connect(metals[name], texts)

    l2n.extract_netlist()

    fingers = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            gate_net = device.net_for_terminal(db.DeviceClassMOS3Transistor.TERMINAL_G)
            source = device.net_for_terminal(db.DeviceClassMOS3Transistor.TERMINAL_S)
            drain = device.net_for_terminal(db.DeviceClassMOS3Transistor.TERMINAL_D)
            width_um = device.parameter("W")
            length_um = device.parameter("L")
            position = device.trans.disp
            fingers.append(Finger(
                gate=net_names(gate_net),
                sides=(net_names(source), net_names(drain)),
                x_um=position.x,
                y_um=position.y,
                area_um2=width_um * length_um,
            ))
    return fingers


def belongs(finger, nets):
    drain, gate, source = ({name} for name in nets)
    return finger.gate == gate and finger.sides in ((drain, source), (source, drain))


def joined_labels(fingers, nets):
    for finger in fingers:
        for names in (finger.gate, *finger.sides):
            if len(names) > 1 and names & nets:
                return sorted(names)
    return None


def centroid(fingers):
    area_um2 = sum(finger.area_um2 for finger in fingers)
    x_um = sum(finger.area_um2 * finger.x_um for finger in fingers) / area_um2
    y_um = sum(finger.area_um2 * finger.y_um for finger in fingers) / area_um2
    return round(x_um, 6) + 0.0, round(y_um, 6) + 0.0


def least_pitch(fingers):
    return min(
        math.hypot(one.x_um - other.x_um, one.y_um - other.y_um)
        for index, one in enumerate(fingers)
        for other in fingers[index + 1:])


def signature(nets):
    drain, gate, source = nets
    return gate, frozenset((drain, source))


def check_request(devices, pairs):
    for name, nets in devices.items():
        if len(nets) != 3:
            raise MatchingError(f"device {name} needs drain, gate and source, not {nets}")
    if not pairs:
        raise MatchingError("no pair to check")

    for pair in pairs:
        if len(pair) != 2:
            raise MatchingError(f"pair {pair} does not name two devices")
        first, second = pair
        for name in pair:
            if name not in devices:
                raise MatchingError(f"pair {first}/{second} names device {name}, which is not defined")
        if first == second:
            raise MatchingError(f"pair {first}/{second} names one device twice")
        if signature(devices[first]) == signature(devices[second]):
            raise MatchingError(f"{first} and {second} have the same nets, so their fingers cannot be told apart")


def pair_offsets(gds_path, devices, pairs, top=None):
    check_request(devices, pairs)
    layout, cell = read_top(gds_path, top)
    fingers = extract_fingers(layout, cell)

    # a short would hand the same fingers to both devices of a pair
    checked = {name for pair in pairs for name in pair}
    joined = joined_labels(fingers, {net for name in checked for net in devices[name]})
    if joined:
        raise MatchingError(f"labels {', '.join(joined)} sit on one net in {cell.name}")

    owned = {}
    for name in sorted(checked):
        owned[name] = [finger for finger in fingers if belongs(finger, devices[name])]
        if not owned[name]:
            drain, gate, source = devices[name]
            raise MatchingError(
                f"{name} (drain {drain}, gate {gate}, source {source}) has no finger in {cell.name}")

    results = []
    for first, second in pairs:
        first_centroid = centroid(owned[first])
        second_centroid = centroid(owned[second])
        dx_um = round(second_centroid[0] - first_centroid[0], 6) + 0.0
        dy_um = round(second_centroid[1] - first_centroid[1], 6) + 0.0
        offset_um = math.hypot(dx_um, dy_um)
        pitch_um = round(least_pitch(owned[first] + owned[second]), 6)
        limit_um = pitch_um / 2
        results.append(PairOffset(
            first=first,
            second=second,
            first_fingers=len(owned[first]),
            second_fingers=len(owned[second]),
            first_centroid_um=first_centroid,
            second_centroid_um=second_centroid,
            dx_um=dx_um,
            dy_um=dy_um,
            offset_um=offset_um,
            pitch_um=pitch_um,
            limit_um=limit_um,
            ok=offset_um < limit_um,
        ))
    return results


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: {message}", file=sys.stderr)
        print("matching FAIL: bad command line")
        sys.exit(1)


def parse_device(text):
    name, equals, nets = text.partition("=")
    nets = tuple(net.strip() for net in nets.split(","))
    if not equals or not name.strip() or len(nets) != 3 or not all(nets):
        raise MatchingError(f"device {text!r} is not NAME=DRAIN,GATE,SOURCE")
    return name.strip(), nets


def parse_pair(text):
    names = tuple(name.strip() for name in text.split(","))
    if len(names) != 2 or not all(names):
        raise MatchingError(f"pair {text!r} is not FIRST,SECOND")
    return names


def cell_pairs(name):
    """Devices and pairs of every matched array that a cell script draws, the first device of
    each array paired with every other."""
    try:
        script = importlib.import_module(f"layout.{name}")
    except ModuleNotFoundError:
        raise MatchingError(f"no cell script layout/{name}.py") from None
    devices, pairs = {}, []
    for row in script.CELL.rows:
        for entry in row.entries:
            if isinstance(entry, rows.Matched):
                for device in entry.devices:
                    devices[device.name] = (device.drain, device.gate, device.source)
                pairs += [(entry.devices[0].name, other.name) for other in entry.devices[1:]]
    if not pairs:
        raise MatchingError(f"cell {name} draws no matched array")
    return devices, pairs


def report(result):
    verdict = "ok" if result.ok else "FAIL"
    return (f"{result.first}/{result.second}  {result.first_fingers} and {result.second_fingers} fingers  "
            f"offset {result.offset_um:.3f} um (dx {result.dx_um:.3f}, dy {result.dy_um:.3f})  "
            f"limit {result.limit_um:.3f} um  {verdict}")


def main(argv=None):
    parser = Parser(prog="python3 -m layout.matching",
                    description="Centroid offset of matched transistor pairs in a drawn GDS.")
    parser.add_argument("gds")
    parser.add_argument("--device", action="append", default=[], metavar="NAME=DRAIN,GATE,SOURCE")
    parser.add_argument("--pair", action="append", default=[], metavar="FIRST,SECOND")
    parser.add_argument("--top", default=None)
    parser.add_argument("--cell", default=None, help="take the devices and pairs from layout/CELL.py")
    arguments = parser.parse_args(argv)

    try:
        devices = dict(parse_device(text) for text in arguments.device)
        pairs = [parse_pair(text) for text in arguments.pair]
        if arguments.cell:
            found, matched = cell_pairs(arguments.cell)
            devices.update(found)
            pairs += matched
        results = pair_offsets(arguments.gds, devices, pairs, arguments.top)
    except MatchingError as error:
        print(f"matching FAIL: {error}")
        return 1

    for result in results:
        print(report(result))

    failed = [f"{result.first}/{result.second}" for result in results if not result.ok]
    if failed:
        print(f"matching FAIL: offset over limit in {', '.join(failed)}")
        return 1
    print("matching PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
