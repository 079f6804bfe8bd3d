import argparse
import bisect
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ortolan import hold, waves
from ortolan.transmitter import EDGE_NS, PULSE_NS, PULSES, SWING_V

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = ROOT / "build" / "signoff" / "ccls_rx.sim.hold" / "spice" / ".spiceinit"
LIMITS = ROOT / "signoff" / "ccls_rx.limits.toml"

SCAN_VNS = (5.0, 10.0, 20.0, 30.0, 50.0, 75.0, 100.0, 150.0, 200.0, 300.0, 400.0)
SLEW_LOW_VNS = SCAN_VNS[0]
SLEW_HIGH_VNS = SCAN_VNS[-1]
RATIO = 1.05
STEP_MAX_PS = 10.0
GLITCH_VNS = 20.0
EDGE_LEAD_NS = 0.1
EDGE_WINDOW_NS = 0.6
RAMP_START_NS = hold.start_ns()
EDGE_AT_NS = RAMP_START_NS + EDGE_LEAD_NS
WINDOW_NS = hold.WINDOW_NS
REST_STOP_NS = hold.burst_window()[1]
TAIL_NS = 1000.0
NO_EDGE_NS = 1000.0
TOLERANCE_V = hold.VSSH_TOLERANCE_V

STATES = hold.STATES
POLARITIES = hold.POLARITIES
SET1 = "v(xdut.xset.set1)"
SET2 = "v(xdut.xset.set2)"
COLUMNS = ("time", "v(out)", "v(vssh)", "v(vddh)", "v(vcc)", "v(vps)", "v(vpr)", SET1, SET2)
GLITCH = f"{GLITCH_VNS:g}"


class TripError(waves.WaveError):
    pass


def halvings():
    """Geometric halvings that bring the widest step of the scan within the ratio; every bisection runs this many."""
    widest = max(upper / lower for lower, upper in zip(SCAN_VNS, SCAN_VNS[1:]))
    return math.ceil(math.log2(math.log(widest) / math.log(RATIO)))


def trials():
    """Most runs of one search: the whole scan, then one bisection."""
    return len(SCAN_VNS) + halvings()


def burst_edges_ns():
    """Start of each edge of the preset burst; the first one rises."""
    return [hold.BURST_DELAY_NS + index * PULSE_NS for index in range(2 * PULSES)]


def _drive_points(rest, pulse, lone=None):
    """Corners of VPS or VPR: the preset burst, then the lone edge to its level, given with its two times."""
    points = [(0.0, rest)]
    level = rest
    for index, start_ns in enumerate(burst_edges_ns()):
        points.append((start_ns, level))
        level = pulse if index % 2 == 0 else rest
        points.append((start_ns + EDGE_NS, level))
    if lone is not None:
        after, start_ns, end_ns = lone
        points += [(start_ns, rest), (end_ns, after)]
    return points


def _interpolate(points, time_ns):
    times = [point_ns for point_ns, _ in points]
    index = bisect.bisect_right(times, time_ns)
    if index == len(points):
        return points[-1][1]
    (time_a, level_a), (time_b, level_b) = points[index - 1], points[index]
    return level_a + (level_b - level_a) * (time_ns - time_a) / (time_b - time_a)


@dataclasses.dataclass(frozen=True)
class Run:
    """One transient of the deck, by the values of the deck's parameters."""
    name: str
    slew_vns: float = GLITCH_VNS
    ramp_rise: int = 1
    ramp_on: int = 1
    set_burst: int = 0
    reset_burst: int = 0
    edge_from: int = 0
    edge_to: int = 0
    edge_ns: float = NO_EDGE_NS

    @property
    def file(self):
        return f"tripslew_{self.name}.txt"

    @property
    def ramp_end_ns(self):
        return RAMP_START_NS + SWING_V / self.slew_vns

    @property
    def stop_ns(self):
        return self.ramp_end_ns + WINDOW_NS if self.ramp_on else REST_STOP_NS

    def vssh_v(self, time_ns):
        before_v = SWING_V * self.ramp_on * (1 - self.ramp_rise)
        after_v = SWING_V * self.ramp_on * self.ramp_rise
        return _interpolate([(0.0, before_v), (RAMP_START_NS, before_v), (self.ramp_end_ns, after_v),
                             (self.ramp_end_ns + TAIL_NS, after_v)], time_ns)

    def drive(self, name, time_ns):
        """Level of VPS or VPR in units of VCC."""
        if name == "vps":
            lone = (self.edge_to, self.edge_ns - EDGE_NS / 2, self.edge_ns + EDGE_NS / 2)
            points = _drive_points(self.edge_from, self.edge_from + self.set_burst, lone)
        else:
            points = _drive_points(0, self.reset_burst)
        return _interpolate(points, time_ns)


FIXED = {
    "glitch_rise": Run("glitch_rise", ramp_rise=1),
    "glitch_fall": Run("glitch_fall", ramp_rise=0),
    "edge_rest": Run("edge_rest", ramp_on=0, set_burst=1),
    "edge_rise": Run("edge_rise", ramp_rise=1, edge_from=1, edge_ns=EDGE_AT_NS),
    "edge_fall": Run("edge_fall", ramp_rise=0, edge_to=1, edge_ns=EDGE_AT_NS),
}


def trial_run(state, polarity, trial, slew_vns):
    return Run(f"{state}_{polarity}_{trial}", slew_vns, ramp_rise=int(polarity == "rise"),
               set_burst=int(state == "high"), reset_burst=int(state == "low"))


def search(flips):
    """The trip search of one case, as the deck runs it: flips(trial, slew_vns) tells whether that run flipped the latch.

    The scan climbs until a step flips, so a band of flipping slews below one that holds gives its lower edge.
    Returns the highest slew that held below the least that flipped (0 if none), that least slew (None if no
    step flipped) and the number of runs."""
    held_vns = 0.0
    for trial, slew_vns in enumerate(SCAN_VNS):
        if flips(trial, slew_vns):
            break
        held_vns = slew_vns
    else:
        return held_vns, None, len(SCAN_VNS)
    flipped_vns = slew_vns
    if trial == 0:
        return held_vns, flipped_vns, 1

    for trial in range(trial + 1, trial + 1 + halvings()):
        slew_vns = math.sqrt(held_vns * flipped_vns)
        if flips(trial, slew_vns):
            flipped_vns = slew_vns
        else:
            held_vns = slew_vns
    return held_vns, flipped_vns, trial + 1


def _time(time_ns):
    return time_ns if isinstance(time_ns, str) else f"{time_ns:.10g}n"


def source(name):
    """The waveform of a testbench source, in the deck's parameters: vssh carries the ramp, vps and vpr the preset burst.

    VSSH is a behavioural source whose pwl function of time gives ngspice no breakpoints, as in the hold bench."""
    if name == "vssh":
        before = f"{{{SWING_V:g} * ramp_on * (1 - ramp_rise)}}"
        after = f"{{{SWING_V:g} * ramp_on * ramp_rise}}"
        end = f"{{({RAMP_START_NS:g} + {SWING_V:g} / slew_vns) * 1e-9}}"
        tail = f"{{({RAMP_START_NS + TAIL_NS:g} + {SWING_V:g} / slew_vns) * 1e-9}}"
        return f"pwl(time, 0, {before}, {RAMP_START_NS:g}e-9, {before}, {end}, {after}, {tail}, {after})"
    if name == "vps":
        lone = ("{vddl * edge_to}", f"{{(edge_ns - {EDGE_NS / 2:g}) * 1e-9}}", f"{{(edge_ns + {EDGE_NS / 2:g}) * 1e-9}}")
        points = _drive_points("{vddl * edge_from}", "{vddl * (edge_from + set_burst)}", lone)
    elif name == "vpr":
        points = _drive_points("0", "{vddl * reset_burst}")
    else:
        raise TripError(f"no source {name} in the trip-slew schedule")
    return "pwl(" + " ".join(f"{_time(time_ns)} {level}" for time_ns, level in points) + ")"


def schedule():
    """The constants that the deck's control block reads, as .csparam lines."""
    values = {
        **{f"scan_{index}": slew_vns for index, slew_vns in enumerate(SCAN_VNS)},
        "slew_high_vns": SLEW_HIGH_VNS,
        "halvings": halvings(),
        "glitch_vns": GLITCH_VNS,
        "trials": trials(),
        "step_max_s": STEP_MAX_PS * 1e-12,
        "swing_v": SWING_V,
        "ramp_start_s": RAMP_START_NS * 1e-9,
        "window_s": WINDOW_NS * 1e-9,
        "rest_stop_s": REST_STOP_NS * 1e-9,
        "edge_at_ns": EDGE_AT_NS,
        "no_edge_ns": NO_EDGE_NS,
    }
    return "\n".join(f".csparam {name} = {value:.10g}" for name, value in values.items())


def load(folder, run):
    """The waveforms of one run, checked against its schedule up to the end of its window."""
    found = hold.Waves(waves.read(Path(folder) / run.file, COLUMNS))
    if found.end_ns < run.stop_ns - 1e-3:
        raise TripError(f"{run.file} ends at {found.end_ns:.3f} ns, before the end of its window at {run.stop_ns:.3f} ns")
    columns = found.columns
    for index, time_ns in enumerate(found.time_ns):
        expected_v = run.vssh_v(time_ns)
        if abs(columns["v(vssh)"][index] - expected_v) > TOLERANCE_V:
            raise TripError(f"{run.file}: VSSH is {columns['v(vssh)'][index]:.3f} V at {time_ns:.3f} ns where the schedule "
                            f"has {expected_v:.3f} V: the netlist does not follow this schedule")
        for name in ("vps", "vpr"):
            expected_v = run.drive(name, time_ns) * columns["v(vcc)"][index]
            if abs(columns[f"v({name})"][index] - expected_v) > TOLERANCE_V:
                raise TripError(f"{run.file}: {name.upper()} is {columns[f'v({name})'][index]:.3f} V at {time_ns:.3f} ns where "
                                f"the schedule has {expected_v:.3f} V: the netlist does not follow this schedule")
    return found


def extreme_pct(found, run, node, from_ns, to_ns, highest):
    """Highest or lowest level of a decision node in a window, in percent of the floating supply."""
    value = found.extreme_pct([node], from_ns, to_ns, highest)
    if value is None:
        raise TripError(f"{run.file} holds no sample from {from_ns:.3f} to {to_ns:.3f} ns")
    return value


def width_ns(found, run, node, edge_ns, above):
    """Time that a decision node stays beyond half the supply after an edge; 0 if it does not get there within the edge window."""
    if (found.level_at(node, edge_ns) > 0.5) == above:
        start_ns = edge_ns
    else:
        starts = found.crossings(node, edge_ns, edge_ns + EDGE_WINDOW_NS)
        if not starts:
            return 0.0
        start_ns = starts[0]
    ends = found.crossings(node, start_ns, found.end_ns)
    if not ends:
        side = "above" if above else "below"
        raise TripError(f"{run.file}: {node} is still {side} half the supply at the end of the run, {start_ns:.3f} ns after the edge")
    return ends[0] - start_ns


def decisions(folder):
    """The decision-node figures of the set path from the fixed runs."""
    found = {name: load(folder, run) for name, run in FIXED.items()}
    rising_ns, falling_ns = (start_ns + EDGE_NS / 2 for start_ns in burst_edges_ns()[:2])

    def glitch(name, node, highest):
        return extreme_pct(found[name], FIXED[name], node, RAMP_START_NS, FIXED[name].stop_ns, highest)

    def edge(name, node, edge_ns, highest):
        return extreme_pct(found[name], FIXED[name], node, edge_ns, edge_ns + EDGE_WINDOW_NS, highest)

    return {
        f"glitch_set1_rise{GLITCH}_pct": glitch("glitch_rise", SET1, True),
        f"glitch_set2_fall{GLITCH}_pct": glitch("glitch_fall", SET2, False),
        "edge_set1_rest_pct": edge("edge_rest", SET1, falling_ns, True),
        "edge_set1_rest_width_ns": width_ns(found["edge_rest"], FIXED["edge_rest"], SET1, falling_ns, True),
        "edge_set2_rest_pct": edge("edge_rest", SET2, rising_ns, False),
        "edge_set2_rest_width_ns": width_ns(found["edge_rest"], FIXED["edge_rest"], SET2, rising_ns, False),
        f"edge_set1_rise{GLITCH}_pct": edge("edge_rise", SET1, EDGE_AT_NS, True),
        f"edge_set2_fall{GLITCH}_pct": edge("edge_fall", SET2, EDGE_AT_NS, False),
    }


def trip(folder, state, polarity):
    """The highest slew at which one case held, from the files of its search, and a note."""
    def flips(trial, slew_vns):
        run = trial_run(state, polarity, trial, slew_vns)
        found = load(folder, run)
        if found.high_at(RAMP_START_NS) != (state == "high"):
            burst = "set" if state == "high" else "reset"
            raise TripError(f"{run.file}: the {burst} burst left the latch out of the {state} state before the "
                            f"{polarity} ramp at {slew_vns:.6g} V/ns, so the {state} {polarity} case was not tested")
        return found.first_change(RAMP_START_NS, run.stop_ns) is not None

    held_vns, flipped_vns, runs = search(flips)
    beyond = Path(folder) / trial_run(state, polarity, runs, SLEW_LOW_VNS).file
    if beyond.exists():
        raise TripError(f"{beyond} lies beyond the {runs} runs of the {state} {polarity} search: the deck searched otherwise")
    case = f"the {state} {polarity} case"
    if held_vns == 0:
        return held_vns, f"{case} flipped at {SLEW_LOW_VNS:g} V/ns, the least slew of the search"
    if flipped_vns is None:
        return held_vns, f"{case} held at {SLEW_HIGH_VNS:g} V/ns, so the search ran out"
    return held_vns, f"{case} held at {held_vns:.4g} V/ns and flipped at {flipped_vns:.4g} V/ns"


def measure(folder):
    """Every figure of the trip-slew bench from the waveform files of a run folder, and the notes."""
    figures, notes = {}, []
    for state in STATES:
        for polarity in POLARITIES:
            figures[f"trip_{state}_{polarity}_vns"], note = trip(folder, state, polarity)
            notes.append(note)
    figures |= decisions(folder)
    return figures, notes


def write_deck(netlist, folder, corner):
    """A deck of the built testbench with the corner's models, temperature and supply, as the sign-off writes one."""
    from ortolan import tables

    lines = Path(netlist).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not ends:
        raise TripError(f"{netlist} holds no deck ending in .end")
    header = [lines[0], f".lib {tables.MODELS} {tables.section(corner)}", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    deck = Path(folder) / "deck.spice"
    deck.write_text("\n".join(header + lines[1:ends[-1]] + lines[ends[-1]:]) + "\n")
    return deck


def run(corner_name, netlist, folder):
    """Write the deck of a corner into a run folder, run ngspice there with the sign-off's init file, and print the figures."""
    from ortolan import tables

    corners = {corner["name"]: corner for corner in tables.limits_corners(LIMITS)}
    if corner_name not in corners:
        raise TripError(f"no corner {corner_name} in {LIMITS}; the corners are {', '.join(corners)}")
    if not SPICEINIT.is_file():
        raise TripError(f"{SPICEINIT} is missing: the sign-off's init file comes from a sign-off run of the hold bench")
    if not Path(netlist).is_file():
        raise TripError(f"{netlist} is missing")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("tripslew_*.txt"):
        old.unlink()
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    deck = write_deck(netlist, folder, corners[corner_name])

    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^Error|error:", text, re.MULTILINE):
        raise TripError(f"ngspice failed ({done.returncode}) in {folder}, see run.log:\n{text[-2000:]}")
    code = waves.print_figures("tripslew", measure, folder)
    print(f"ngspice ran {seconds:.0f} s in {folder}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.tripslew")
    commands = parser.add_subparsers(dest="command", required=True)
    source_parser = commands.add_parser("source", help="print the PWL of a testbench source")
    source_parser.add_argument("name", choices=["vssh", "vps", "vpr"])
    commands.add_parser("schedule", help="print the constants of the control block")
    measure_parser = commands.add_parser("measure", help="print the figures of a run folder")
    measure_parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    run_parser = commands.add_parser("run", help="run the bench at a corner of the limits and print the figures")
    run_parser.add_argument("corner")
    run_parser.add_argument("--netlist", default="build/netlist/tripslew_tb.spice")
    run_parser.add_argument("--folder", help="run folder, build/tripslew/CORNER unless given")
    arguments = parser.parse_args(argv)

    if arguments.command == "source":
        print(source(arguments.name))
        return 0
    if arguments.command == "schedule":
        print(schedule())
        return 0
    if arguments.command == "measure":
        return waves.print_figures("tripslew", measure, arguments.folder)
    try:
        return run(arguments.corner, arguments.netlist, arguments.folder or f"build/tripslew/{arguments.corner}")
    except (TripError, ValueError) as error:
        print(f"tripslew: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
