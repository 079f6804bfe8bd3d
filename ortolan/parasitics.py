import argparse
import dataclasses
import re
import sys
from pathlib import Path

from ortolan import rails
from ortolan.cost import CostError, spice_number

GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COUNTS = ("m", "mult")
INLINE_COMMENT = re.compile(r"\s(?:\$|;).*$")


class ParasiticsError(Exception):
    pass


@dataclasses.dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict
    text: str

    def count(self, key):
        return spice_number(self.parameters.get(key, "1"))

    def key(self):
        """Equal for fingers in parallel; drain and source are put in name order, with their areas."""
        drain, source, parameters = self.drain, self.source, self.parameters
        if source < drain:
            drain, source = source, drain
            parameters = {SWAPPED.get(name, name): value for name, value in parameters.items()}
        geometry = tuple(_value(parameters.get(name, "0")) for name in GEOMETRY)
        others = tuple(sorted((name, _value(value)) for name, value in parameters.items()
                              if name not in GEOMETRY and name not in COUNTS))
        return self.model.lower(), drain, self.gate, source, self.bulk, geometry, others

    def line(self, instances, multiplier):
        if instances == 1:
            return self.text
        parameters = [f"{name}={value}" for name, value in self.parameters.items() if name not in COUNTS]
        parameters += [f"m={multiplier['m']:g}", f"mult={multiplier['mult']:g}"]
        return " ".join([self.name, self.drain, self.gate, self.source, self.bulk, self.model, *parameters])


@dataclasses.dataclass
class Netlist:
    before: list
    header: str
    body: list
    footer: str
    after: list


def _value(text):
    try:
        return spice_number(text)
    except CostError:
        return text.lower()


def joined_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path} is missing")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"{path}:{number}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def read(path):
    lines = joined_lines(path)
    opened = [index for index, (_, line) in enumerate(lines) if line.lstrip().lower().startswith(".subckt")]
    if len(opened) != 1:
        raise ParasiticsError(f"{path} holds {len(opened)} .subckt lines, not exactly one")
    start = opened[0]
    closed = [index for index, (_, line) in enumerate(lines) if index > start and line.lstrip().lower().startswith(".ends")]
    if not closed:
        raise ParasiticsError(f"the subcircuit of {path} has no .ends")
    end = closed[0]
    return Netlist([line for _, line in lines[:start]], lines[start][1], lines[start + 1:end], lines[end][1],
                   [line for _, line in lines[end + 1:]])


def transistor(words, text):
    """A four-terminal fet instance, or None for any other device."""
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or "fet" not in positional[5].lower():
        return None
    name, drain, gate, source, bulk, model = positional
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return Transistor(name, drain, gate, source, bulk, model, parameters, text)


def parse(line, path, number):
    """The transistor of an element line, None for a line that is kept as it is."""
    text = INLINE_COMMENT.sub("", line).strip()
    if not text or text.startswith("*"):
        return None
    words = text.split()
    letter = words[0][0].upper()

    def unparsed(why):
        return ParasiticsError(f"{path}:{number}: unparsed element line ({why}): {line[:100]}")

    if letter in "RC":
        if len(words) < 4:
            raise unparsed("a resistor or capacitor has two nodes and a value")
        return None
    if letter not in "XM":
        raise unparsed("only R, C, X and M elements are read")
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3 or any("=" not in word or word.startswith("=") or word.endswith("=") for word in words[first:]):
        raise unparsed("an instance has nodes, a model and name=value parameters")
    keys = [word.partition("=")[0].lower() for word in words[first:]]
    if len(set(keys)) != len(keys):
        raise unparsed("a parameter is given twice")
    found = transistor(words, line)
    if found:
        for name in ("w", "l", *COUNTS):
            if name in found.parameters and not isinstance(_value(found.parameters[name]), float):
                raise unparsed(f"{name} is not a number")
    return found


def merge(netlist, path="netlist"):
    """The body with parallel fingers in one instance each, and how many fingers went into how many instances."""
    groups, order, kept = {}, [], []
    for number, line in netlist.body:
        if line.lstrip().startswith("."):
            raise ParasiticsError(f"{path}:{number}: unparsed element line (a control line inside the subcircuit): {line[:100]}")
        found = parse(line, path, number)
        if found is None:
            kept.append(line)
            continue
        key = found.key()
        if key not in groups:
            groups[key] = []
            order.append((len(kept), key))
            kept.append(None)
        groups[key].append(found)

    body = list(kept)
    for index, key in order:
        fingers = groups[key]
        multiplier = {count: sum(finger.count(count) for finger in fingers) for count in COUNTS}
        body[index] = fingers[0].line(len(fingers), multiplier)
    fingers = sum(len(group) for group in groups.values())
    return body, fingers, len(groups)


def canonical(body):
    """The elements in a fixed order and numbered in it, because Magic writes them in
    another order on every run and ngspice's result moves with the order."""
    elements = [line.split(None, 1) for line in body if line.strip() and not line.lstrip().startswith("*")]
    elements.sort(key=lambda words: (words[0][0].upper(), words[1] if len(words) > 1 else ""))
    counts, lines = {}, []
    for words in elements:
        letter = words[0][0].upper()
        counts[letter] = counts.get(letter, -1) + 1
        lines.append(" ".join([f"{letter}{counts[letter]}", *words[1:]]))
    return lines


def with_rails(netlist, path, resistance, short_ohm):
    """The netlist with the rails' resistor networks of a resistance run of the same layout."""
    lines = rails.combine(rails.read(netlist.body, path), rails.read(read(resistance).body, resistance),
                          short_ohm=short_ohm)
    note = (f"* the rails {' '.join(rails.RAILS)} keep their resistance from {resistance}, "
            f"resistors under {short_ohm:g} ohm shorted")
    return dataclasses.replace(netlist, before=[*netlist.before, note], body=list(enumerate(lines, 1)))


def write(netlist, body, path):
    lines = [*netlist.before, netlist.header, *body, netlist.footer, *netlist.after]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.parasitics",
                                     description="merge the parallel fingers of a flat extracted netlist, "
                                                 "and keep the resistance of its rails from a second run")
    parser.add_argument("netlist", help="flat netlist with one .subckt")
    parser.add_argument("out", help="netlist written")
    parser.add_argument("--resistance", help="a resistance run of the same layout, whose rails keep their resistance")
    parser.add_argument("--short-ohm", type=float, default=rails.SHORT_OHM, help="rail resistors shorted below this")
    arguments = parser.parse_args(argv)

    try:
        netlist = read(arguments.netlist)
        if arguments.resistance:
            netlist = with_rails(netlist, arguments.netlist, arguments.resistance, arguments.short_ohm)
        body, fingers, instances = merge(netlist, arguments.netlist)
    except (ParasiticsError, rails.RailError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    body = canonical(body)
    write(netlist, body, arguments.out)
    counts = {letter: sum(1 for line in body if line[0] == letter) for letter in "RC"}
    print(f"parasitics: {fingers} fingers in {instances} instances, {counts['R']} resistors, {counts['C']} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
