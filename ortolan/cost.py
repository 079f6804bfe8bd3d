import argparse
import dataclasses
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ortolan import tables

DECKS = Path(__file__).resolve().parent.parent / "layout" / "cost"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT_S = 3600

TRAN_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(.*?)\s*$", re.MULTILINE)
NGSPICE_ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^\s*tran\s+(.*)$", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CostError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Elements:
    resistors: int
    capacitors: int
    devices: int


@dataclasses.dataclass(frozen=True)
class Schedule:
    simulated_ns: float
    largest_step_ps: float


@dataclasses.dataclass(frozen=True)
class Run:
    folder: Path
    log: str
    wall_s: float
    cpu_s: float


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CostError(f"not a SPICE number: {text!r}")
    value, scale = match.groups()
    return float(value) * SCALES.get((scale or "").lower(), 1.0)


def subcircuit(netlist, cell):
    """The element lines of a cell's subcircuit, with continuation lines joined and comments dropped."""
    path = Path(netlist)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise CostError(f"{path} is empty")

    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())

    body, inside = [], False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and keyword == ".ends":
            return body
        elif inside:
            body.append(line)
    if inside:
        raise CostError(f"the subcircuit {cell} of {path} has no .ends")
    raise CostError(f"{path} holds no subcircuit {cell}")


def count(netlist, cell):
    kinds = [line[0].upper() for line in subcircuit(netlist, cell)]
    return Elements(kinds.count("R"), kinds.count("C"), kinds.count("X") + kinds.count("M"))


def transient_s(log):
    """The transient's own time from the rusage line of an ngspice log."""
    found = TRAN_TIME.findall(log)
    if not found:
        raise CostError("ngspice printed no 'Transient analysis time' line (the deck must end with rusage trantime)")
    if len(found) > 1:
        raise CostError(f"ngspice printed {len(found)} 'Transient analysis time' lines, so the deck ran more than one transient")
    try:
        seconds = float(found[0])
    except ValueError:
        raise CostError(f"unparsed time line: Transient analysis time = {found[0]}") from None
    if not seconds > 0:
        raise CostError(f"ngspice gave the transient {found[0]} s")
    return seconds


def schedule(deck):
    """Simulated time and largest step of the one transient of a deck (tran step stop start largest)."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise CostError(f"a cost deck runs exactly one transient, this one has {len(found)} tran lines")
    words = found[0].split()
    if len(words) < 4:
        raise CostError(f"the transient has no fixed largest step: tran {found[0]}")
    stop_s, start_s, step_s = (spice_number(word) for word in words[1:4])
    return Schedule(round((stop_s - start_s) * 1e9, 6), round(step_s * 1e12, 6))


def fill(template, netlist):
    text = Path(template).read_text()
    for key in ("{models}", "{netlist}"):
        if key not in text:
            raise CostError(f"{template} has no {key} placeholder")
    return text.replace("{models}", str(tables.MODELS)).replace("{netlist}", str(Path(netlist).resolve()))


def simulate(deck, folder):
    """Run one filled deck in its own folder with the sign-off's init file; a failed run is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CostError(f"ngspice ran longer than {TIMEOUT_S} s in {folder}") from None
    wall_s = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise CostError(f"ngspice exited with {done.returncode} in {folder}, see run.log:\n{text[-2000:]}")
    error = NGSPICE_ERROR.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:text.find("\n", error.end())]
        raise CostError(f"ngspice reported an error in {folder}: {line.strip()}")
    return Run(folder, text, wall_s, cpu_s)


def measure(cell, schematic, extracted, folder, template=None):
    """The figures of one cell; a failure of either run raises before any figure is made."""
    template = Path(template) if template else DECKS / f"{cell}.spice"
    if not template.is_file():
        raise CostError(f"{template} is missing")
    steps = schedule(template.read_text())
    netlists = {"schematic": Path(schematic), "extracted": Path(extracted)}
    for netlist in netlists.values():
        subcircuit(netlist, cell)

    # each run folder keeps its own copy of the netlist, so that the counts and the run
    # stay together while make or signoff rewrites build/
    copies = {}
    for name, netlist in netlists.items():
        copies[name] = Path(folder) / name / f"{cell}.spice"
        copies[name].parent.mkdir(parents=True, exist_ok=True)
        if netlist.resolve() != copies[name].resolve():
            shutil.copyfile(netlist, copies[name])
    elements = count(copies["extracted"], cell)

    times_s = {}
    for name, copy in copies.items():
        deck = fill(template, copy)
        run = simulate(deck, copy.parent)
        times_s[name] = transient_s(run.log)

    return {
        "cell": cell,
        "simulated_ns": steps.simulated_ns,
        "largest_step_ps": steps.largest_step_ps,
        "schematic_tran_s": times_s["schematic"],
        "extracted_tran_s": times_s["extracted"],
        "schematic_s_per_ns": times_s["schematic"] / steps.simulated_ns,
        "extracted_s_per_ns": times_s["extracted"] / steps.simulated_ns,
        "ratio": times_s["extracted"] / times_s["schematic"],
        "resistors": elements.resistors,
        "capacitors": elements.capacitors,
        "devices": elements.devices,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.cost",
                                     description="seconds per simulated ns of a cell's extracted netlist against its schematic")
    parser.add_argument("cell")
    parser.add_argument("--schematic", help="build/netlist/CELL.spice unless given")
    parser.add_argument("--extracted", help="build/extracted/CELL.spice unless given")
    parser.add_argument("--folder", help="run folder, build/cost/CELL unless given")
    parser.add_argument("--deck", help="stimulus deck, layout/cost/CELL.spice unless given")
    arguments = parser.parse_args(argv)

    cell = arguments.cell
    try:
        figures = measure(cell, arguments.schematic or f"build/netlist/{cell}.spice",
                          arguments.extracted or f"build/extracted/{cell}.spice",
                          arguments.folder or f"build/cost/{cell}", arguments.deck)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
