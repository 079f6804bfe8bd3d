import heapq
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field

from ortolan.cost import CostError, spice_number

RAILS = ("VDDH", "VSSH")
# the tub's capacitance to the substrate, spread over the nodes of its rail
TUB = ("VDDH", "GND")
GEOMETRY = ("ad", "as", "pd", "ps")

# A rail resistor under this is shorted: the tub's whole charging current, 46 mA
# at 20 V/ns, drops under 2.5 mV across it.
SHORT_OHM = 0.05

PIECE = re.compile(r"^(.+)\.([nt]\d+)$")
FLOATING = re.compile(r"\s\$\s*\*\*FLOATING\s*$")
INLINE_COMMENT = re.compile(r"\s(?:\$|;).*$")


class RailError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: list

    def key(self, net):
        """Equal for one device in both runs; Magic shares the diffusion areas out differently in each."""
        kept = tuple(sorted(word.lower() for word in self.parameters if word.partition("=")[0].lower() not in GEOMETRY))
        return self.model.lower(), tuple(net(node) for node in self.nodes), kept


@dataclass
class Run:
    path: str
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    floating: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def nets(self):
        nodes = [node for a, b, *_ in self.resistors + self.capacitors + self.floating for node in (a, b)]
        nodes += [node for device in self.devices for node in device.nodes]
        return {net_of(node) for node in nodes}


def rail_of(node):
    return node.split("__")[0]


def net_of(node):
    """Magic names the pieces of a net's resistance network NET.nK and NET.tK."""
    match = PIECE.match(node)
    return match.group(1) if match else node


def read(body, path):
    """The elements of a flat subcircuit's body, a list of (line number, line)."""
    run = Run(str(path))
    for number, line in body:
        floating = bool(FLOATING.search(line))
        text = INLINE_COMMENT.sub("", line).strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        letter = words[0][0].upper()

        def unparsed(why):
            return RailError(f"{path}:{number}: unparsed element line ({why}): {line[:100]}")

        if letter in "RC":
            if len(words) < 4:
                raise unparsed("a resistor or capacitor has two nodes and a value")
            try:
                value = spice_number(words[3])
            except CostError as error:
                raise unparsed(str(error)) from None
            if value < 0:
                raise unparsed("a negative value")
            element = (words[1], words[2], value)
            if letter == "R":
                run.resistors.append(element)
            elif floating:
                run.floating.append(element)
            else:
                run.capacitors.append((*element, words[3]))
        elif letter in "XM":
            positional = [word for word in words if "=" not in word]
            parameters = words[len(positional):]
            if len(positional) < 4 or any("=" not in word for word in parameters):
                raise unparsed("an instance has nodes, a model and name=value parameters")
            run.devices.append(Device(positional[0], tuple(positional[1:-1]), positional[-1], parameters))
        else:
            raise unparsed("only R, C, X and M elements are read")
    return run


class Nodes:
    """Union-find over the rails' nodes; the port's own name wins, then the lowest name."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            kept, lost = sorted((first, second), key=lambda node: ("__" in node, node))
            self.parent[lost] = kept


@dataclass
class Network:
    """A rail's resistor network as conductances, and the capacitance on each node."""
    conductance: dict = field(default_factory=lambda: defaultdict(dict))
    capacitance: dict = field(default_factory=lambda: defaultdict(dict))

    def add(self, first, second, siemens):
        if first == second:
            return
        self.conductance[first][second] = self.conductance[first].get(second, 0.0) + siemens
        self.conductance[second][first] = self.conductance[second].get(first, 0.0) + siemens

    def add_capacitor(self, node, other, farads):
        self.capacitance[node][other] = self.capacitance[node].get(other, 0.0) + farads

    def fill(self, node):
        """The resistors that eliminating the node writes between neighbours not yet joined."""
        neighbours = sorted(self.conductance[node])
        return sum(1 for index, first in enumerate(neighbours) for second in neighbours[index + 1:]
                   if second not in self.conductance[first])

    def eliminate(self, node):
        """Star-mesh transform, exact at DC: each pair of neighbours is joined by g1 g2 / sum g,
        and the node's capacitance goes to the neighbours in proportion to conductance."""
        neighbours = sorted(self.conductance.pop(node).items())
        total = sum(siemens for _, siemens in neighbours)
        for neighbour, _ in neighbours:
            del self.conductance[neighbour][node]
        for index, (first, first_siemens) in enumerate(neighbours):
            for second, second_siemens in neighbours[index + 1:]:
                self.add(first, second, first_siemens * second_siemens / total)
        for other, farads in sorted(self.capacitance.pop(node, {}).items()):
            for neighbour, siemens in neighbours:
                self.add_capacitor(neighbour, other, farads * siemens / total)
        return [neighbour for neighbour, _ in neighbours]

    def reduce(self, kept):
        """Eliminate nodes outside kept, fewest neighbours first, wherever that writes
        no more resistors than it removes; a pass may open the way for another."""
        queue = [(len(self.conductance[node]), node) for node in sorted(self.conductance) if node not in kept]
        heapq.heapify(queue)
        eliminated = 0
        while queue:
            degree, node = heapq.heappop(queue)
            if node not in self.conductance or len(self.conductance[node]) != degree:
                continue
            if self.fill(node) > degree:
                continue
            for neighbour in self.eliminate(node):
                if neighbour not in kept:
                    heapq.heappush(queue, (len(self.conductance[neighbour]), neighbour))
            eliminated += 1
        return eliminated


def weights(run, rail):
    """Each node's FLOATING capacitance, Magic's share of the rail's capacitance where that node lies."""
    found = defaultdict(list)
    for a, b, farads in run.floating:
        for node in (a, b):
            if net_of(node) == rail:
                found[node].append(farads)
    return {node: math.fsum(found[node]) for node in sorted(found)}


def spread(total_farads, shares):
    weight = math.fsum(shares.values())
    if weight <= 0:
        raise RailError(f"no node carries a weight to spread {total_farads * 1e15:.4g} fF over")
    return {node: total_farads * share / weight for node, share in shares.items()}


def matched(capacitance, resistance, node):
    """The capacitance run's devices on the nodes where the resistance run lands their terminals."""
    groups = defaultdict(lambda: ([], []))
    for index, run in enumerate((capacitance, resistance)):
        for device in run.devices:
            groups[device.key(net_of)][index].append(device)
    devices = []
    for key in sorted(groups):
        ours, theirs = groups[key]
        if len(ours) != len(theirs):
            model, nets, _ = key
            raise RailError(f"{capacitance.path} holds {len(ours)} and {resistance.path} {len(theirs)} "
                            f"of {model} on {' '.join(nets)}")
        ours = sorted(ours, key=lambda device: device.parameters)
        theirs = sorted(theirs, key=lambda device: device.nodes)
        for own, other in zip(ours, theirs):
            nodes = tuple(node(terminal) for terminal in other.nodes)
            devices.append(Device(own.name, nodes, own.model, own.parameters))
    return devices


def joined(network, port, nodes):
    """The nodes that no resistor path joins to the port."""
    reached, stack = {port}, [port]
    while stack:
        for neighbour in network.conductance.get(stack.pop(), {}):
            if neighbour not in reached:
                reached.add(neighbour)
                stack.append(neighbour)
    return sorted(set(nodes) - reached)


def combine(capacitance, resistance, rails=RAILS, tub=TUB, short_ohm=SHORT_OHM):
    """The capacitance run's devices and capacitors with the rails' resistor networks of the
    resistance run, reduced. Every other net is one node."""
    if capacitance.resistors:
        raise RailError(f"{capacitance.path} holds resistors; it must be a run without resistance")
    for first, second in ((capacitance, resistance), (resistance, capacitance)):
        missing = sorted(first.nets() - second.nets())
        if missing:
            raise RailError(f"the net {missing[0]} of {first.path} is not in {second.path}"
                            + (f" ({len(missing) - 1} more)" if len(missing) > 1 else ""))
    for rail in rails:
        if not any(net_of(a) == rail for a, _, _ in resistance.resistors):
            raise RailError(f"{resistance.path} holds no resistor of the rail {rail}")

    # rail pieces
    def piece(node):
        net = net_of(node)
        if net not in rails:
            return net
        return node if node == net else f"{net}__{PIECE.match(node).group(2)}"

    nodes, kept_resistors = Nodes(), []
    for a, b, ohms in resistance.resistors:
        if net_of(a) != net_of(b):
            raise RailError(f"{resistance.path}: a resistor joins {a} of one net to {b} of another")
        if net_of(a) not in rails:
            continue
        a, b = piece(a), piece(b)
        if ohms == 0 or ohms < short_ohm:
            nodes.join(a, b)
        else:
            kept_resistors.append((a, b, ohms))

    # the tub's share of each node
    tub_farads = math.fsum(farads for a, b, farads, _ in capacitance.capacitors if {a, b} == set(tub))
    shares = spread(tub_farads, weights(resistance, tub[0])) if tub_farads > 0 else {}

    networks = {rail: Network() for rail in rails}
    # sorted, so that no sum follows Magic's element order
    for a, b, ohms in sorted(kept_resistors):
        networks[rail_of(a)].add(nodes.find(a), nodes.find(b), 1.0 / ohms)
    for node, farads in shares.items():
        node = nodes.find(piece(node))
        networks[tub[0]].add_capacitor(node, tub[1], farads)
    devices = matched(capacitance, resistance, lambda terminal: nodes.find(piece(terminal)))

    for rail, network in networks.items():
        terminals = {node for device in devices for node in device.nodes if rail_of(node) == rail}
        apart = joined(network, rail, terminals | set(network.conductance) | set(network.capacitance))
        if apart:
            raise RailError(f"{resistance.path}: {apart[0]} of {rail} is joined to its port by no resistor")
        while network.reduce(terminals | {rail}):
            pass

    lines = []
    for network in networks.values():
        for first in sorted(network.conductance):
            for second, siemens in sorted(network.conductance[first].items()):
                if first < second:
                    lines.append(f"R {first} {second} {1.0 / siemens:.6g}")
        for node in sorted(network.capacitance):
            for other, farads in sorted(network.capacitance[node].items()):
                if farads > 0:
                    lines.append(f"C {node} {other} {farads * 1e15:.6g}f")
    lines += [f"C {a} {b} {text}" for a, b, farads, text in capacitance.capacitors if {a, b} != set(tub)]
    lines += [" ".join([device.name, *device.nodes, device.model, *device.parameters]) for device in devices]
    return lines
