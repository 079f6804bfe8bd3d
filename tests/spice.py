import re
import subprocess
import tomllib
from pathlib import Path

from ortolan import tables

ROOT = Path(__file__).resolve().parent.parent
MODELS = tables.MODELS
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LIMITS = ROOT / "signoff" / "ccls_rx.limits.toml"
INIT = "set num_threads=1\nset ngbehavior=hsa\n"


class SimulationError(Exception):
    pass


def netlist(name):
    """A netlist that make built under build/netlist; a missing one is an error."""
    path = ROOT / "build" / "netlist" / f"{name}.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing: run make netlists first")
    return path


def figures(text):
    """Every 'name = number' line of an ngspice log; a garbled value is an error."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise SimulationError(f"unparsed figure line: {line.strip()}") from None
    return values


def run(deck_template, folder, expected, **paths):
    deck = Path(folder) / "deck.spice"
    text = Path(deck_template).read_text()
    for key, value in (paths | {"models": MODELS}).items():
        text = text.replace("{" + key + "}", str(value))
    deck.write_text(text)

    # the kit's devices of several fingers need the compatibility mode that signoff sets
    (Path(folder) / ".spiceinit").write_text(INIT)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|error:", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed ({result.returncode}):\n{log[-2000:]}")
    values = figures(result.stdout)
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}:\n{log[-2000:]}")
    return values


def with_models(netlist, folder, corner="tt", extra=""):
    """A deck of a built testbench netlist with the kit models and extra lines ahead of its end."""
    lines = Path(netlist).read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    body = lines[1:end] + extra.splitlines() + lines[end:]
    deck = Path(folder) / "bench.spice"
    deck.write_text("\n".join([lines[0], f".lib {{models}} {corner}", *body]) + "\n")

    # the kit's devices of several fingers need the compatibility mode that signoff sets
    (Path(folder) / ".spiceinit").write_text(INIT)
    return deck


def section(corner):
    """The library section of a corner; the kit moves resistors and capacitors only about tt."""
    return tables.section(corner)


def corners():
    """The corners of the locked limits, each checked for a library section."""
    found = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in found:
        section(corner)
    return found
