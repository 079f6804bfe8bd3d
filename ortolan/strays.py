import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ortolan import cost, sizing

SUBSTRATE = "gnd"
TUB = "vddh"
# nets of the low side, which move against the floating domain in a ramp
LOW_SIDE = ("gnd", "vps", "vpr", "vcc")
TOP_PLATES = ("xset", "xrst", "xcm")
# the node that each hold source keeps at its rail, and the source's current key
DECISION_NODES = {"set1": "idwn_ua", "set2": "iup_ua"}
PATHS = ("xset", "xrst")


class StrayError(Exception):
    pass


@dataclass(frozen=True)
class Stray:
    name: str
    stray_ff: float
    current_ua: float
    source_ua: float


def net_of(node):
    """Magic names the pieces of one net NET__suffix; the net is the part before."""
    return node.split("__")[0].lower()


def capacitances(netlist, cell):
    """Capacitance between each pair of nets, in fF, keyed by the sorted pair."""
    try:
        lines = cost.subcircuit(netlist, cell)
    except cost.CostError as error:
        raise StrayError(str(error)) from None
    pairs = {}
    for line in lines:
        if line[0].upper() != "C":
            continue
        words = line.split()
        if len(words) < 4:
            raise StrayError(f"{netlist}: capacitor line without a value: {line}")
        try:
            value_ff = cost.spice_number(words[3]) * 1e15
        except cost.CostError as error:
            raise StrayError(f"{netlist}: {error} in {line}") from None
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value_ff
    return pairs


def between(pairs, net, other):
    nets = {name for pair in pairs for name in pair}
    for name in (net, other):
        if name not in nets:
            raise StrayError(f"the netlist has no net {name}")
    return pairs.get(tuple(sorted((net, other))), 0.0)


def to_substrate(pairs, net):
    return between(pairs, net, SUBSTRATE)


def low_side(pairs):
    """Each top-plate net's parasitic capacitance to the low-side nets, in fF."""
    return {plate: sum(between(pairs, plate, net) for net in LOW_SIDE) for plate in TOP_PLATES}


def strays(pairs, currents, slew_vns):
    """The tub's and each decision node's capacitance to the substrate, and the current that
    a ramp of the floating domain at slew_vns drives through it (1 fF at 1 V/ns is 1 uA)."""
    tub_ff = to_substrate(pairs, TUB)
    found = [Stray("tub", tub_ff, tub_ff * slew_vns, 0.0)]
    for path in PATHS:
        for node, source in DECISION_NODES.items():
            stray_ff = to_substrate(pairs, f"{path}_{node}")
            found.append(Stray(f"{path}_{node}", stray_ff, stray_ff * slew_vns, currents[source]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.strays",
                                     description="strays to the substrate in an extracted ccls_rx")
    parser.add_argument("netlist")
    parser.add_argument("sizing")
    parser.add_argument("--cell", default="ccls_rx")
    parser.add_argument("--slew-vns", type=float, default=20.0)
    args = parser.parse_args(argv)
    if not args.slew_vns > 0:
        sys.exit("strays: --slew-vns must be positive")
    try:
        sizes = sizing.load(args.sizing)
        pairs = capacitances(Path(args.netlist), args.cell)
        found = strays(pairs, sizes.currents, args.slew_vns)
        plates = low_side(pairs)
    except (StrayError, sizing.SizingError) as error:
        sys.exit(f"strays: {error}")

    print(f"slew_vns = {args.slew_vns:g}")
    for stray in found:
        print(f"{stray.name}_substrate_ff = {stray.stray_ff:.4g}")
        if stray.name == "tub":
            print(f"tub_current_ma = {stray.current_ua / 1000:.4g}")
        else:
            print(f"{stray.name}_current_ua = {stray.current_ua:.4g}")
            print(f"{stray.name}_of_source_pct = {100 * stray.current_ua / stray.source_ua:.4g}")
    for plate, stray_ff in plates.items():
        print(f"{plate}_low_side_ff = {stray_ff:.4g}")


if __name__ == "__main__":
    main()
