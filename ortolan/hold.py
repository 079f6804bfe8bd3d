import argparse
import bisect
import dataclasses
import math
import os
import sys
from pathlib import Path

LADDER_VNS = (10, 20, 30, 50, 75, 100, 150, 200)
SWING_V = 9.0
WINDOW_NS = 5.0
QUIET_NS = 1.0
BURST_DELAY_NS = 5.0
PULSES = 4
PULSE_NS = 0.625
EDGE_NS = 0.125
SETTLE_NS = 10.0
IQ_WINDOW_NS = 2.0
VSSH_TOLERANCE_V = 0.01

STATES = ("high", "low")
POLARITIES = ("rise", "fall")
BURSTS = {"high": "vps", "low": "vpr"}
WAVES = "hold_waves.txt"
TOP_PLATES = ("v(xdut.xset)", "v(xdut.xrst)", "v(xdut.xcm)")
COLUMNS = ("time", "v(out)", "v(vssh)", "v(vddh)", *TOP_PLATES, "i(vdd)")


class HoldError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Ramp:
    state: str
    polarity: str
    slew_vns: float
    start_ns: float
    end_ns: float
    quiet_end_ns: float

    @property
    def window_end_ns(self):
        return self.end_ns + WINDOW_NS


@dataclasses.dataclass(frozen=True)
class Section:
    state: str
    start_ns: float
    burst_ns: float
    ramps: tuple
    end_ns: float


def schedule():
    sections, start_ns = [], 0.0
    for state in STATES:
        burst_ns = start_ns + BURST_DELAY_NS
        time_ns = burst_ns + 2 * PULSES * PULSE_NS + SETTLE_NS
        steps = [(slew, polarity) for slew in LADDER_VNS for polarity in POLARITIES]
        ramps = []
        for index, (slew, polarity) in enumerate(steps):
            end_ns = time_ns + SWING_V / slew
            quiet_end_ns = end_ns + WINDOW_NS + QUIET_NS
            ramps.append(Ramp(state, polarity, slew, time_ns, end_ns, quiet_end_ns))
            time_ns = quiet_end_ns
        sections.append(Section(state, start_ns, burst_ns, tuple(ramps), time_ns))
        start_ns = time_ns
    return sections


def stop_ns():
    return schedule()[-1].end_ns


def _pwl(points):
    return "pwl(" + " ".join(f"{time_ns:.10g}n {level}" for time_ns, level in points) + ")"


def source(name):
    """The PWL of one testbench source: vssh carries the ramps, vps and vpr the preset bursts."""
    points = [(0.0, 0)]
    for section in schedule():
        if name == "vssh":
            for ramp in section.ramps:
                low, high = (0, SWING_V) if ramp.polarity == "rise" else (SWING_V, 0)
                points += [(ramp.start_ns, f"{low:g}"), (ramp.end_ns, f"{high:g}")]
        elif name == BURSTS[section.state]:
            for pulse in range(PULSES):
                rise_ns = section.burst_ns + 2 * pulse * PULSE_NS
                points += [(rise_ns, 0), (rise_ns + EDGE_NS, "{vddl}"),
                           (rise_ns + PULSE_NS, "{vddl}"), (rise_ns + PULSE_NS + EDGE_NS, 0)]
        elif name not in BURSTS.values():
            raise HoldError(f"no source {name} in the hold schedule")
    return _pwl(points)


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise HoldError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise HoldError(f"{path}:{number}: unparsed line: {line.strip()[:80]}")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise HoldError(f"{path} holds no rising time axis")
    columns["time"] = [time * 1e9 for time in times]
    return columns


class Waves:
    def __init__(self, columns):
        self.columns = columns
        self.time_ns = columns["time"]
        supply = [vddh - vssh for vddh, vssh in zip(columns["v(vddh)"], columns["v(vssh)"])]
        if min(supply) <= 0:
            raise HoldError("VDDH is not above VSSH throughout the run")
        self.level = [(out - vssh) / volts for out, vssh, volts in zip(columns["v(out)"], columns["v(vssh)"], supply)]
        self.changes = []
        for index in range(1, len(self.level)):
            before, after = self.level[index - 1] > 0.5, self.level[index] > 0.5
            if before != after:
                self.changes.append((self._crossing_ns(index), after))

    def _crossing_ns(self, index):
        time_a, time_b = self.time_ns[index - 1], self.time_ns[index]
        level_a, level_b = self.level[index - 1], self.level[index]
        return time_a + (time_b - time_a) * (0.5 - level_a) / (level_b - level_a)

    def at(self, name, time_ns):
        times, values = self.time_ns, self.columns[name]
        index = bisect.bisect_left(times, time_ns)
        if index == 0:
            return values[0]
        if index == len(times):
            return values[-1]
        time_a, time_b = times[index - 1], times[index]
        if time_b == time_a:
            return values[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time_ns - time_a) / (time_b - time_a)

    def high_at(self, time_ns):
        high = self.level[0] > 0.5
        for change_ns, after in self.changes:
            if change_ns > time_ns:
                break
            high = after
        return high

    def first_change(self, from_ns, to_ns):
        for change_ns, _ in self.changes:
            if from_ns < change_ns <= to_ns:
                return change_ns
        return None

    def mean(self, name, from_ns, to_ns):
        times = [from_ns] + [time for time in self.time_ns if from_ns < time < to_ns] + [to_ns]
        values = [self.at(name, time) for time in times]
        area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(times, times[1:], values, values[1:]))
        return area / (to_ns - from_ns)

    def excursion_v(self, from_ns, to_ns):
        first = bisect.bisect_left(self.time_ns, from_ns)
        last = bisect.bisect_right(self.time_ns, to_ns)
        largest = None
        for index in range(first, last):
            vddh, vssh = self.columns["v(vddh)"][index], self.columns["v(vssh)"][index]
            for name in TOP_PLATES:
                plate = self.columns[name][index]
                beyond = max(plate - vddh, vssh - plate)
                largest = beyond if largest is None else max(largest, beyond)
        return largest


def check_schedule(waves, sections):
    """The waveform must follow this schedule to its end, so a stale netlist or a cut run fails."""
    end_ns = sections[-1].end_ns
    if waves.time_ns[-1] < end_ns - 1e-3:
        raise HoldError(f"the waveform ends at {waves.time_ns[-1]:.3f} ns, before the schedule's end at {end_ns:.3f} ns")
    for section in sections:
        for ramp in section.ramps:
            low, high = (0, SWING_V) if ramp.polarity == "rise" else (SWING_V, 0)
            for time_ns, expected in ((ramp.start_ns, low), (ramp.end_ns, high)):
                found = waves.at("v(vssh)", time_ns)
                if abs(found - expected) > VSSH_TOLERANCE_V:
                    raise HoldError(f"VSSH is {found:.3f} V at {time_ns:.3f} ns where the schedule has {expected:g} V: "
                                    "the netlist does not follow this schedule")


def judge(waves, section):
    """The last step that each polarity passed in one latch state, its rest current, the ramps judged and notes."""
    state, ramps = section.state, section.ramps
    passed = dict.fromkeys(POLARITIES, 0)
    notes = []
    iq_ua = -1e6 * waves.mean("i(vdd)", ramps[0].start_ns - IQ_WINDOW_NS, ramps[0].start_ns)
    burst = "set" if state == "high" else "reset"
    if waves.high_at(ramps[0].start_ns) != (state == "high"):
        notes.append(f"the {burst} burst left the latch out of the {state} state, so no {state} case was tested")
        return passed, iq_ua, ramps[:len(POLARITIES)], notes

    for index, ramp in enumerate(ramps):
        flip_ns = waves.first_change(ramp.start_ns, ramp.window_end_ns)
        if flip_ns is not None:
            other = POLARITIES[1 - POLARITIES.index(ramp.polarity)]
            when = "during the ramp" if flip_ns <= ramp.end_ns else f"{flip_ns - ramp.end_ns:.2f} ns after its end"
            notes.append(f"the {ramp.polarity} ramp at {ramp.slew_vns:g} V/ns flipped the {state} state {when}")
            notes.append(f"the {other} case of the {state} state was not tested past {passed[other]:g} V/ns, "
                         "because the latch had left that state")
            return passed, iq_ua, ramps[:index + 1], notes
        passed[ramp.polarity] = ramp.slew_vns

        late_ns = waves.first_change(ramp.window_end_ns, ramp.quiet_end_ns)
        if late_ns is not None:
            notes.append(f"the latch left the {state} state {late_ns - ramp.end_ns:.2f} ns after the {ramp.polarity} ramp "
                         f"at {ramp.slew_vns:g} V/ns, outside the {WINDOW_NS:g} ns window, so no later {state} case was tested")
            return passed, iq_ua, ramps[:index + 1], notes

    notes.append(f"the {state} state held through every step, and the ladder ran out at {LADDER_VNS[-1]:g} V/ns")
    return passed, iq_ua, ramps, notes


def measure(folder):
    """Every figure of the hold bench from the waveform file in the run folder, and the notes."""
    sections = schedule()
    waves = Waves(read_waves(Path(folder) / WAVES))
    check_schedule(waves, sections)
    figures, iq_ua, excursions, notes = {}, {}, [], []
    for section in sections:
        passed, iq_ua[section.state], judged, found = judge(waves, section)
        for polarity in POLARITIES:
            figures[f"cmti_{section.state}_{polarity}_vns"] = passed[polarity]
        excursions += [waves.excursion_v(ramp.start_ns, ramp.window_end_ns) for ramp in judged]
        notes += found
    figures["cmti_static_vns"] = min(figures.values())
    for state in STATES:
        figures[f"iq_{state}_ua"] = iq_ua[state]
    figures["iq_ua"] = max(iq_ua.values())
    excursions = [value for value in excursions if value is not None]
    if not excursions:
        raise HoldError("the waveform holds no sample inside a judged ramp")
    figures["x_excursion_v"] = max(excursions)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.hold")
    commands = parser.add_subparsers(dest="command", required=True)
    source_parser = commands.add_parser("source", help="print the PWL of a testbench source")
    source_parser.add_argument("name", choices=["vssh", *BURSTS.values()])
    commands.add_parser("stop", help="print the end of the transient in ns")
    measure_parser = commands.add_parser("measure", help="print the figures of a run")
    measure_parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)

    if arguments.command == "source":
        print(source(arguments.name))
        return 0
    if arguments.command == "stop":
        print(f"{stop_ns():.10g}")
        return 0
    if not arguments.folder:
        print("hold: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, notes = measure(arguments.folder)
    except HoldError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
