import argparse
import bisect
import dataclasses
import functools
import os
import sys
from pathlib import Path

from ortolan import waves
from ortolan.transmitter import EDGE_NS, PULSE_NS, PULSES, SWING_V

DEADLINE_NS = 2.5
HALF_PERIOD_NS = 20.0
PWM_EDGES = 16
PWM_START_NS = 20.0
PRESET_NS = 5.0
GAP_NS = 3.0
RAMP_LEAD_NS = 0.1
FOLLOW_DELAY_NS = 5.0
FOLLOW_SLEW_VNS = 5.0
LADDER_VNS = (5, 10, 20, 30, 50)
RECOVERY_VNS = (5, 20)
RECOVERY_AFTER_NS = (0.0, 1.5, 3.5, 7.5)
CHECK_NS = 0.025
CHECK_EDGE_NS = 0.01
VSSH_TOLERANCE_V = 0.01
FOLLOW_TOLERANCE_V = 0.05

KINDS = ("set", "reset")
POLARITIES = ("rise", "fall")
RUNS = ("main", "follow")
DETECTORS = {"set": "v(xdut.set)", "reset": "v(xdut.reset)"}
PATHS = {"set": "xset", "reset": "xrst"}
PATH_NODES = ("set1", "set2", "d1", "d2")
COLUMNS = ("time", "v(out)", "v(vssh)", "v(vddh)", *DETECTORS.values(),
           *(f"v(xdut.{path}.{node})" for path in PATHS.values() for node in PATH_NODES))
SOURCES = {"vps": "set", "vpr": "reset"}


class TransferError(waves.WaveError):
    pass


@dataclasses.dataclass(frozen=True)
class Burst:
    kind: str
    start_ns: float

    @property
    def edges(self):
        """Start and end of each capacitor edge; the first one rises."""
        return tuple((self.start_ns + index * PULSE_NS, self.start_ns + index * PULSE_NS + EDGE_NS)
                     for index in range(2 * PULSES))

    @property
    def first_edge_ns(self):
        return self.start_ns + EDGE_NS / 2

    @property
    def deadline_ns(self):
        return self.first_edge_ns + DEADLINE_NS

    @property
    def end_ns(self):
        return self.edges[-1][1]

    @property
    def sets(self):
        return self.kind == "set"


@dataclasses.dataclass(frozen=True)
class Ramp:
    polarity: str
    slew_vns: float
    start_ns: float

    @property
    def end_ns(self):
        return self.start_ns + SWING_V / self.slew_vns

    @property
    def levels_v(self):
        return (0.0, SWING_V) if self.polarity == "rise" else (SWING_V, 0.0)


@dataclasses.dataclass(frozen=True)
class Case:
    burst: Burst
    end_ns: float
    ramp: Ramp | None = None
    after_ns: float | None = None

    @property
    def name(self):
        if self.ramp is None:
            return f"{self.burst.kind} burst at {self.burst.start_ns:g} ns"
        return f"{self.burst.kind} burst in the {self.ramp.polarity} ramp at {self.ramp.slew_vns:g} V/ns"


@dataclasses.dataclass(frozen=True)
class Schedule:
    bursts: tuple
    ramps: tuple
    pwm: tuple
    recovery: tuple
    dynamic: tuple
    main_stop_ns: float
    follow_stop_ns: float


def _number_name(value):
    return f"{value:g}".replace(".", "p")


def recovery_name(case):
    return f"recovery_{case.ramp.polarity}_{_number_name(case.ramp.slew_vns)}vns_{_number_name(case.after_ns)}ns"


@functools.cache
def schedule():
    """Every burst and ramp of the main run: the PWM pattern at rest, the recovery cases and the dynamic ladder."""
    bursts, ramps, pwm, recovery, dynamic = [], [], [], [], []

    def preset(kind, time_ns):
        bursts.append(Burst(kind, time_ns))
        return bursts[-1].end_ns + GAP_NS

    # pwm pattern
    preset("reset", PRESET_NS)
    for index in range(PWM_EDGES):
        burst = Burst(KINDS[index % 2], PWM_START_NS + index * HALF_PERIOD_NS)
        bursts.append(burst)
        pwm.append(Case(burst, burst.start_ns + HALF_PERIOD_NS))
    time_ns = pwm[-1].end_ns

    # recovery after ramps: each case leaves the latch and VSW where the next one starts
    time_ns = preset("set", time_ns)
    for slew_vns in RECOVERY_VNS:
        for after_ns in RECOVERY_AFTER_NS:
            for polarity, kind in zip(POLARITIES, ("reset", "set")):
                ramp = Ramp(polarity, slew_vns, time_ns)
                burst = Burst(kind, ramp.end_ns + after_ns)
                ramps.append(ramp)
                bursts.append(burst)
                recovery.append(Case(burst, burst.end_ns + GAP_NS, ramp, after_ns))
                time_ns = recovery[-1].end_ns

    # dynamic ladder: one preset a step, the steps alternating in which case comes first
    orders = ((("rise", "set"), ("fall", "reset"), "set", ("rise", "reset"), ("fall", "set")),
              (("rise", "reset"), ("fall", "set"), "reset", ("rise", "set"), ("fall", "reset")))
    time_ns = preset("reset", time_ns)
    for index, slew_vns in enumerate(LADDER_VNS):
        for item in orders[index % 2]:
            if isinstance(item, str):
                time_ns = preset(item, time_ns)
                continue
            polarity, kind = item
            ramp = Ramp(polarity, slew_vns, time_ns)
            burst = Burst(kind, ramp.start_ns + RAMP_LEAD_NS)
            ramps.append(ramp)
            bursts.append(burst)
            dynamic.append(Case(burst, max(burst.end_ns, ramp.end_ns, burst.deadline_ns) + GAP_NS, ramp))
            time_ns = dynamic[-1].end_ns

    return Schedule(tuple(bursts), tuple(ramps), tuple(pwm), tuple(recovery), tuple(dynamic),
                    time_ns, pwm[-1].end_ns)


def checks():
    """Times at which the main run stops if OUT is in the wrong state, with the state expected: each dynamic case's start and deadline."""
    found = []
    for case in schedule().dynamic:
        found += [(case.ramp.start_ns, not case.burst.sets), (case.burst.deadline_ns, case.burst.sets)]
    return found


def _pwl(points):
    return "pwl(" + " ".join(f"{time_ns:.10g}n {level}" for time_ns, level in points) + ")"


def source(name):
    """The PWL of a testbench source: vps and vpr carry the bursts, vssh the ramps, check the stop windows."""
    points = [(0.0, "0")]
    if name in SOURCES:
        for burst in schedule().bursts:
            if burst.kind != SOURCES[name]:
                continue
            level = "0"
            for index, (start_ns, end_ns) in enumerate(burst.edges):
                points += [(start_ns, level)]
                level = "{vddl}" if index % 2 == 0 else "0"
                points += [(end_ns, level)]
    elif name == "vssh":
        for ramp in schedule().ramps:
            points += [(ramp.start_ns, f"{ramp.levels_v[0]:g}"), (ramp.end_ns, f"{ramp.levels_v[1]:g}")]
    elif name == "check":
        for time_ns, high in checks():
            level = "1" if high else "-1"
            points += [(time_ns - CHECK_NS - CHECK_EDGE_NS, "0"), (time_ns - CHECK_NS, level),
                       (time_ns + CHECK_NS, level), (time_ns + CHECK_NS + CHECK_EDGE_NS, "0")]
    else:
        raise TransferError(f"no source {name} in the transfer schedule")
    return _pwl(points)


def waves_file(run):
    return f"transfer_{run}.txt"


class Run(waves.Waves):

    def high_at(self, time_ns):
        return self.level_at("v(out)", time_ns) > 0.5

    def out_change(self, burst, to_ns):
        """First time after the burst starts that OUT crosses half towards the burst's state."""
        found = self.crossings("v(out)", burst.start_ns, to_ns, rising=burst.sets)
        return found[0] if found else None


def check_main(run):
    """The main run follows the schedule, and ends early only at a failed check of the ladder."""
    plan = schedule()
    if run.end_ns < plan.main_stop_ns - 1e-3:
        stopped = [(time_ns, high) for time_ns, high in checks() if abs(time_ns - run.end_ns) <= CHECK_NS + CHECK_EDGE_NS]
        if not stopped or run.high_at(run.end_ns) == stopped[0][1]:
            raise TransferError(f"the main run ends at {run.end_ns:.3f} ns, before the schedule's end at "
                                f"{plan.main_stop_ns:.3f} ns, and not at a failed check of the ladder")
    for ramp in plan.ramps:
        for time_ns, expected_v in zip((ramp.start_ns, ramp.end_ns), ramp.levels_v):
            if time_ns > run.end_ns:
                return
            found_v = run.at("v(vssh)", time_ns)
            if abs(found_v - expected_v) > VSSH_TOLERANCE_V:
                raise TransferError(f"VSSH is {found_v:.3f} V at {time_ns:.3f} ns where the schedule has {expected_v:g} V: "
                                    "the netlist does not follow this schedule")


def check_follow(run):
    """The follow run covers the PWM pattern, and VSW has moved to each level that OUT held long enough."""
    plan = schedule()
    if run.end_ns < plan.follow_stop_ns - 1e-3:
        raise TransferError(f"the follow run ends at {run.end_ns:.3f} ns, before the pattern's end at {plan.follow_stop_ns:.3f} ns")
    settle_ns = FOLLOW_DELAY_NS + SWING_V / FOLLOW_SLEW_VNS + 0.5
    changes = run.crossings("v(out)", 0, plan.follow_stop_ns)
    for change_ns, next_ns in zip(changes, changes[1:] + [plan.follow_stop_ns]):
        if next_ns - change_ns < settle_ns:
            continue
        expected_v = SWING_V if run.high_at(change_ns + 0.1) else 0.0
        found_v = run.at("v(vssh)", change_ns + settle_ns)
        if abs(found_v - expected_v) > FOLLOW_TOLERANCE_V:
            raise TransferError(f"VSSH is {found_v:.3f} V {settle_ns:g} ns after OUT changed at {change_ns:.3f} ns, "
                                f"where VSW following OUT gives {expected_v:g} V")


def delays(run):
    """Worst delay of the set and the reset bursts of the PWM pattern at rest, and notes."""
    worst, notes = dict.fromkeys(KINDS), []
    for case in schedule().pwm:
        burst = case.burst
        if run.high_at(burst.start_ns) == burst.sets:
            notes.append(f"OUT was already {'high' if burst.sets else 'low'} before the {case.name}, so it gives no delay")
            continue
        change_ns = run.out_change(burst, case.end_ns)
        if change_ns is None:
            delay_ns = case.end_ns - burst.first_edge_ns
            notes.append(f"OUT did not change within the half period after the {case.name}; its delay is given as {delay_ns:g} ns")
        else:
            delay_ns = change_ns - burst.first_edge_ns
        worst[burst.kind] = delay_ns if worst[burst.kind] is None else max(worst[burst.kind], delay_ns)
    missing = [kind for kind, value in worst.items() if value is None]
    if missing:
        raise TransferError(f"no {' or '.join(missing)} burst of the pattern found OUT in the opposite state, so no delay was measured")
    return worst, notes


def missed_edges(run, label):
    missed, notes = 0, []
    for case in schedule().pwm:
        if run.high_at(case.end_ns) != case.burst.sets:
            missed += 1
            notes.append(f"{label}: OUT was {'low' if case.burst.sets else 'high'} at the end of the half period after the {case.name}")
    return missed, notes


def recovery(run):
    """Delay of each delivered recovery case, by name, and notes for the others."""
    delivered, notes = {}, []
    for case in schedule().recovery:
        name, burst = recovery_name(case), case.burst
        where = f"the {burst.kind} burst {case.after_ns:g} ns after the {case.ramp.polarity} ramp at {case.ramp.slew_vns:g} V/ns"
        if run.high_at(burst.start_ns) == burst.sets:
            notes.append(f"{where} was not tested, because OUT was already {'high' if burst.sets else 'low'}")
            continue
        change_ns = run.out_change(burst, burst.deadline_ns)
        if change_ns is None:
            notes.append(f"{where} was not delivered within {DEADLINE_NS:g} ns")
            continue
        delivered[name] = change_ns - burst.first_edge_ns
    return delivered, notes


def path_node(kind, node):
    return f"v(xdut.{PATHS[kind]}.{node})"


def edge_windows(burst):
    """Each edge of a burst with the window in which its pulse must start: up to the next edge."""
    starts = [start_ns for start_ns, _ in burst.edges] + [burst.edges[-1][0] + PULSE_NS]
    return [(index % 2 == 0, start_ns, following_ns) for index, (start_ns, following_ns) in enumerate(zip(starts, starts[1:]))]


def detected_edges(run, burst):
    """Edges of a burst that the SET1 side (falling edges, D1) and the SET2 side (rising edges, D2) turned into a pulse."""
    counts = {"d1": 0, "d2": 0}
    for rising, start_ns, following_ns in edge_windows(burst):
        node = "d2" if rising else "d1"
        if run.crossings(path_node(burst.kind, node), start_ns, following_ns, rising=True):
            counts[node] += 1
    return counts


def detectors(run):
    """Least number of edges that each detector turned into a pulse over the bursts of the PWM pattern at rest, and notes."""
    least, notes = {"d1": PULSES, "d2": PULSES}, []
    for case in schedule().pwm:
        counts = detected_edges(run, case.burst)
        for node, count in counts.items():
            least[node] = min(least[node], count)
            if count == 0:
                side = "SET1" if node == "d1" else "SET2"
                notes.append(f"no edge of the {case.name} made a pulse on the {side} side")
    return least, notes


def edge_extremes(run, case):
    """The extreme of the decision node that each edge of a case drives: SET1 highest on falling edges, SET2 lowest on rising edges."""
    levels = []
    for rising, start_ns, following_ns in edge_windows(case.burst):
        node = path_node(case.burst.kind, "set2" if rising else "set1")
        first = bisect.bisect_left(run.time_ns, start_ns)
        last = bisect.bisect_right(run.time_ns, following_ns)
        found = [run.level(node, index) for index in range(first, last)]
        if not found:
            return None
        levels.append(100 * (min(found) if rising else max(found)))
    return levels


def judge_dynamic(run, case):
    """None if the case passed, else the reason."""
    burst, ramp = case.burst, case.ramp
    if ramp.start_ns > run.end_ns:
        return "the run had stopped before the case"
    if run.high_at(ramp.start_ns) == burst.sets:
        return f"OUT was already {'high' if burst.sets else 'low'} before the ramp"
    detector = DETECTORS[burst.kind]
    if run.level_at(detector, burst.start_ns) > 0.5:
        return f"{burst.kind.upper()} was already asserted at the first edge"
    asserted = run.crossings(detector, burst.start_ns, ramp.end_ns, rising=True)
    if not asserted:
        return f"{burst.kind.upper()} was not asserted before the ramp ended"
    edge_start_ns, edge_end_ns = [edge for edge in burst.edges if edge[0] < asserted[0]][-1]
    if edge_end_ns > ramp.end_ns:
        return f"{burst.kind.upper()} was asserted by an edge that ends {edge_end_ns - ramp.end_ns:.3f} ns after the ramp"
    if burst.deadline_ns > run.end_ns + CHECK_NS + CHECK_EDGE_NS:
        return "the run had stopped before its deadline"
    change_ns = run.out_change(burst, burst.deadline_ns)
    if change_ns is None:
        return f"OUT did not change within {DEADLINE_NS:g} ns of the first edge"
    return None


def dynamic(run):
    """Highest step of the ladder that each case passed, with every step below it, and notes."""
    passed = {(polarity, kind): 0 for polarity in POLARITIES for kind in KINDS}
    failed, notes = set(), []
    for case in schedule().dynamic:
        key = (case.ramp.polarity, case.burst.kind)
        if key in failed:
            continue
        reason = judge_dynamic(run, case)
        if reason is None:
            passed[key] = case.ramp.slew_vns
        else:
            failed.add(key)
            notes.append(f"the {case.name} failed: {reason}")
    figures = {f"cmti_dynamic_{polarity}_{kind}_vns": value for (polarity, kind), value in passed.items()}
    least = min(figures.values())
    if least == LADDER_VNS[-1]:
        notes.append(f"every case passed every step, and the ladder ran out at {LADDER_VNS[-1]:g} V/ns")
    return figures, least, notes


def measure(folder):
    """Every figure of the transfer bench from the waveform files of both runs, and the notes."""
    runs = {name: Run(waves.read(Path(folder) / waves_file(name), COLUMNS)) for name in RUNS}
    check_main(runs["main"])
    check_follow(runs["follow"])

    figures, notes = {}, []
    worst, found = delays(runs["main"])
    notes += found
    for kind in KINDS:
        figures[f"delay_{kind}_ns"] = worst[kind]
    figures["delay_ns"] = max(worst.values())

    for name, label in (("main", "rest"), ("follow", "follow")):
        missed, found = missed_edges(runs[name], f"VSW at {label}" if label == "rest" else "VSW following OUT")
        figures[f"pwm_missed_{label}_edges"] = missed
        notes += found
    figures["pwm_missed_edges"] = figures["pwm_missed_rest_edges"] + figures["pwm_missed_follow_edges"]

    least, found = detectors(runs["main"])
    figures["detector1_edges"] = least["d1"]
    figures["detector2_edges"] = least["d2"]
    notes += found

    for case in schedule().dynamic[:2 * len(POLARITIES)]:
        levels = edge_extremes(runs["main"], case)
        if levels is not None:
            rising = ", ".join(f"{level:.0f}" for level in levels[0::2])
            falling = ", ".join(f"{level:.0f}" for level in levels[1::2])
            notes.append(f"the {case.name}: SET2 lowest on the rising edges {rising} %, SET1 highest on the falling edges {falling} %")

    cases, least, found = dynamic(runs["main"])
    figures |= cases
    figures["cmti_dynamic_vns"] = least
    notes += found

    delivered, found = recovery(runs["main"])
    for name, delay_ns in delivered.items():
        figures[f"{name}_delay_ns"] = delay_ns
    figures["recovery_missed_cases"] = len(schedule().recovery) - len(delivered)
    notes += found
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.transfer")
    commands = parser.add_subparsers(dest="command", required=True)
    source_parser = commands.add_parser("source", help="print the PWL of a testbench source")
    source_parser.add_argument("name", choices=[*SOURCES, "vssh", "check"])
    stop_parser = commands.add_parser("stop", help="print the end of a run in ns")
    stop_parser.add_argument("run", choices=RUNS)
    measure_parser = commands.add_parser("measure", help="print the figures of a run folder")
    measure_parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    if arguments.command == "source":
        print(source(arguments.name))
        return 0
    if arguments.command == "stop":
        plan = schedule()
        print(f"{plan.main_stop_ns if arguments.run == 'main' else plan.follow_stop_ns:.10g}")
        return 0
    return waves.print_figures("transfer", measure, arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
