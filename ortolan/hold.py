import argparse
import bisect
import dataclasses
import os
import sys
from pathlib import Path

from ortolan import waves
from ortolan.transmitter import EDGE_NS, PULSE_NS, PULSES, SWING_V

# at 200 V/ns the tub's half ampere drops the pfet bodies of the extracted receiver by
# volts, and ngspice's steps collapsed at the start of that ramp, so the ladder ends at 150
LADDER_VNS = (10, 20, 30, 50, 75, 100, 150)
WINDOW_NS = 5.0
QUIET_NS = 1.0
BURST_DELAY_NS = 5.0
SETTLE_NS = 10.0
IQ_WINDOW_NS = 2.0
VSSH_TOLERANCE_V = 0.01

STATES = ("high", "low")
POLARITIES = ("rise", "fall")
BURST_LEVELS = {"vps": "{vddl * hold_high}", "vpr": "{vddl * (1 - hold_high)}"}
TOP_PLATES = ("v(xdut.xset)", "v(xdut.xrst)", "v(xdut.xcm)")
SOURCE_NODES = ("v(xdut.xset.set1)", "v(xdut.xrst.set1)")
SINK_NODES = ("v(xdut.xset.set2)", "v(xdut.xrst.set2)")
COLUMNS = ("time", "v(out)", "v(vssh)", "v(vddh)", *TOP_PLATES, "i(vdd)", *SOURCE_NODES, *SINK_NODES)


class HoldError(waves.WaveError):
    pass


@dataclasses.dataclass(frozen=True)
class Ramp:
    polarity: str
    slew_vns: float
    start_ns: float
    end_ns: float
    quiet_end_ns: float

    @property
    def window_end_ns(self):
        return self.end_ns + WINDOW_NS

    @property
    def levels_v(self):
        return (0.0, SWING_V) if self.polarity == "rise" else (SWING_V, 0.0)


def ramps():
    """The ladder of one latch state, the same in both runs: each step rises and then falls."""
    found, time_ns = [], BURST_DELAY_NS + 2 * PULSES * PULSE_NS + SETTLE_NS
    for slew_vns in LADDER_VNS:
        for polarity in POLARITIES:
            end_ns = time_ns + SWING_V / slew_vns
            found.append(Ramp(polarity, slew_vns, time_ns, end_ns, end_ns + WINDOW_NS + QUIET_NS))
            time_ns = found[-1].quiet_end_ns
    return tuple(found)


def start_ns():
    return ramps()[0].start_ns


def stop_ns():
    return ramps()[-1].quiet_end_ns


# figure: the decision nodes, whether the highest or the lowest level counts, and the windows
DECISION_FIGURES = {
    "set1_ramp_peak_pct": (SOURCE_NODES, True, "ramp"),
    "set2_ramp_low_pct": (SINK_NODES, False, "ramp"),
    "set1_burst_peak_pct": (SOURCE_NODES, True, "burst"),
    "set2_burst_low_pct": (SINK_NODES, False, "burst"),
}


def burst_window():
    return BURST_DELAY_NS, BURST_DELAY_NS + 2 * PULSES * PULSE_NS + SETTLE_NS / 2


def waves_file(state):
    return f"hold_{state}.txt"


def vssh_points():
    """Corners of VSSH, ending flat after the last ramp because the pwl function extrapolates its last segment."""
    points = [(0.0, 0.0)]
    for ramp in ramps():
        points += [(ramp.start_ns, ramp.levels_v[0]), (ramp.end_ns, ramp.levels_v[1])]
    return points + [(stop_ns() + QUIET_NS, points[-1][1])]


def vssh_v(time_ns):
    """VSSH of the schedule at a time."""
    points = vssh_points()
    index = bisect.bisect_right([time for time, _ in points], time_ns)
    if index == len(points):
        return points[-1][1]
    (time_a, level_a), (time_b, level_b) = points[index - 1], points[index]
    return level_a + (level_b - level_a) * (time_ns - time_a) / (time_b - time_a)


def source(name):
    """The waveform of a testbench source: vssh carries the ladder, vps and vpr the preset burst of their state.

    VSSH is a behavioural source whose pwl function of time gives ngspice no breakpoints, because a
    breakpoint at the end of a fast falling ramp stalled the transient under the sign-off's init file."""
    points = [(0.0, "0")]
    if name == "vssh":
        return "pwl(time, " + ", ".join(f"{time_ns:.10g}e-9, {level:g}" for time_ns, level in vssh_points()) + ")"
    if name in BURST_LEVELS:
        for pulse in range(PULSES):
            rise_ns = BURST_DELAY_NS + 2 * pulse * PULSE_NS
            points += [(rise_ns, "0"), (rise_ns + EDGE_NS, BURST_LEVELS[name]),
                       (rise_ns + PULSE_NS, BURST_LEVELS[name]), (rise_ns + PULSE_NS + EDGE_NS, "0")]
    else:
        raise HoldError(f"no source {name} in the hold schedule")
    return "pwl(" + " ".join(f"{time_ns:.10g}n {level}" for time_ns, level in points) + ")"


def read_waves(path):
    return waves.read(path, COLUMNS)


class Waves(waves.Waves):
    """One hold run, with the times at which OUT crossed half the supply."""

    def __init__(self, columns):
        super().__init__(columns)
        self.changes = self.crossings("v(out)")

    def high_at(self, time_ns):
        return self.level_at("v(out)", time_ns) > 0.5

    def first_change(self, from_ns, to_ns):
        return next((change_ns for change_ns in self.changes if from_ns < change_ns <= to_ns), None)

    def extreme_pct(self, names, from_ns, to_ns, highest):
        """Highest or lowest level of the given nodes in the window, in percent of the floating supply."""
        first = bisect.bisect_left(self.time_ns, from_ns)
        last = bisect.bisect_right(self.time_ns, to_ns)
        levels = [self.level(name, index) for index in range(first, last) for name in names]
        if not levels:
            return None
        return 100 * (max(levels) if highest else min(levels))

    def excursion_v(self, from_ns, to_ns):
        first = bisect.bisect_left(self.time_ns, from_ns)
        last = bisect.bisect_right(self.time_ns, to_ns)
        beyond = [max(self.columns[name][index] - self.columns["v(vddh)"][index],
                      self.columns["v(vssh)"][index] - self.columns[name][index])
                  for index in range(first, last) for name in TOP_PLATES]
        return max(beyond, default=None)


def check_run(run, state):
    """A run ends early only because the latch left its state; VSSH must follow the schedule up to there."""
    end_ns, held = run.time_ns[-1], state == "high"
    if end_ns < stop_ns() - 1e-3 and (run.level("v(out)", -1) > 0.5) == held:
        raise HoldError(f"the run of the {state} state ends at {end_ns:.3f} ns with the latch still {state}, "
                        f"before the schedule's end at {stop_ns():.3f} ns")
    if end_ns < start_ns():
        raise HoldError(f"the run of the {state} state ends at {end_ns:.3f} ns, before the first ramp")
    for time_ns, found_v in zip(run.time_ns, run.columns["v(vssh)"]):
        expected_v = vssh_v(time_ns)
        if abs(found_v - expected_v) > VSSH_TOLERANCE_V:
            raise HoldError(f"VSSH is {found_v:.3f} V at {time_ns:.3f} ns where the schedule has {expected_v:.3f} V: "
                            "the netlist does not follow this schedule")


def judge(run, state):
    """The last step that each polarity passed in one latch state, the ramps judged and notes."""
    ladder = ramps()
    passed = dict.fromkeys(POLARITIES, 0)
    if run.high_at(ladder[0].start_ns) != (state == "high"):
        burst = "set" if state == "high" else "reset"
        return passed, ladder[:len(POLARITIES)], [f"the {burst} burst left the latch out of the {state} state, so no {state} case was tested"]

    for index, ramp in enumerate(ladder):
        flip_ns = run.first_change(ramp.start_ns, ramp.window_end_ns)
        if flip_ns is not None:
            other = POLARITIES[1 - POLARITIES.index(ramp.polarity)]
            when = "during the ramp" if flip_ns <= ramp.end_ns else f"{flip_ns - ramp.end_ns:.2f} ns after its end"
            return passed, ladder[:index + 1], [
                f"the {ramp.polarity} ramp at {ramp.slew_vns:g} V/ns flipped the {state} state {when}",
                f"the {other} case of the {state} state was not tested past {passed[other]:g} V/ns, because the latch had left that state"]
        passed[ramp.polarity] = ramp.slew_vns

        late_ns = run.first_change(ramp.window_end_ns, ramp.quiet_end_ns)
        if late_ns is not None:
            return passed, ladder[:index + 1], [
                f"the latch left the {state} state {late_ns - ramp.end_ns:.2f} ns after the {ramp.polarity} ramp at {ramp.slew_vns:g} V/ns, "
                f"outside the {WINDOW_NS:g} ns window, so no later {state} case was tested"]

    return passed, ladder, [f"the {state} state held through every step, and the ladder ran out at {LADDER_VNS[-1]:g} V/ns"]


def measure(folder):
    """Every figure of the hold bench from the waveform files of both runs, and the notes."""
    runs = {}
    for state in STATES:
        runs[state] = Waves(read_waves(Path(folder) / waves_file(state)))
        check_run(runs[state], state)

    figures, iq_ua, excursions, notes = {}, {}, [], []
    decisions = {key: [] for key in DECISION_FIGURES}
    for state, run in runs.items():
        passed, judged, found = judge(run, state)
        for polarity in POLARITIES:
            figures[f"cmti_{state}_{polarity}_vns"] = passed[polarity]
        iq_ua[state] = -1e6 * run.mean("i(vdd)", start_ns() - IQ_WINDOW_NS, start_ns())
        excursions += [run.excursion_v(ramp.start_ns, ramp.window_end_ns) for ramp in judged]
        for name, (nodes, highest, during) in DECISION_FIGURES.items():
            windows = [(ramp.start_ns, ramp.window_end_ns) for ramp in judged] if during == "ramp" else [burst_window()]
            decisions[name] += [run.extreme_pct(nodes, *window, highest) for window in windows]
        notes += found
    figures["cmti_static_vns"] = min(figures.values())
    for state in STATES:
        figures[f"iq_{state}_ua"] = iq_ua[state]
    figures["iq_ua"] = max(iq_ua.values())
    excursions = [value for value in excursions if value is not None]
    if not excursions:
        raise HoldError("neither run holds a sample inside a judged ramp")
    figures["x_excursion_v"] = max(excursions)
    for name, (_, highest, _) in DECISION_FIGURES.items():
        found = [value for value in decisions[name] if value is not None]
        if not found:
            raise HoldError(f"no run holds a sample for {name}")
        figures[name] = max(found) if highest else min(found)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.hold")
    commands = parser.add_subparsers(dest="command", required=True)
    source_parser = commands.add_parser("source", help="print the PWL of a testbench source")
    source_parser.add_argument("name", choices=["vssh", *BURST_LEVELS])
    commands.add_parser("start", help="print the start of the first ramp in ns")
    commands.add_parser("stop", help="print the end of each run in ns")
    measure_parser = commands.add_parser("measure", help="print the figures of a run folder")
    measure_parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    if arguments.command == "source":
        print(source(arguments.name))
        return 0
    if arguments.command in ("start", "stop"):
        print(f"{(start_ns if arguments.command == 'start' else stop_ns)():.10g}")
        return 0
    return waves.print_figures("hold", measure, arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
