import bisect
import math
import sys
from pathlib import Path


class WaveError(Exception):
    pass


def flattened(name):
    """A probe of an inner net as the sign-off writes it for a flat extracted netlist:
    v(xdut.xset.set1) becomes v(xdut.xset_set1)."""
    if not (name.startswith("v(") and name.endswith(")")):
        return name
    parts = name[2:-1].split(".")
    if len(parts) < 3:
        return name
    return f"v({parts[0]}.{'_'.join(parts[1:])})"


def read(path, columns):
    """The columns of an ngspice wrdata file with vector names, time in ns; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = tuple(lines[0].split()) if lines else ()
    if len(header) != len(columns) or any(read not in (name, flattened(name)) for read, name in zip(header, columns)):
        raise WaveError(f"{path} does not start with the columns {' '.join(columns)}")
    found = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: unparsed line: {line.strip()[:80]}")
        for name, value in zip(columns, values):
            found[name].append(value)
    times = found["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path} holds no rising time axis")
    found["time"] = [time * 1e9 for time in times]
    return found


class Waves:
    """One run's waveforms, with node levels as fractions of the floating supply."""

    def __init__(self, columns):
        self.columns = columns
        self.time_ns = columns["time"]
        if any(vddh <= vssh for vddh, vssh in zip(columns["v(vddh)"], columns["v(vssh)"])):
            raise WaveError("VDDH is not above VSSH throughout the run")

    @property
    def end_ns(self):
        return self.time_ns[-1]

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

    def level(self, name, index):
        vssh = self.columns["v(vssh)"][index]
        return (self.columns[name][index] - vssh) / (self.columns["v(vddh)"][index] - vssh)

    def level_at(self, name, time_ns):
        vssh = self.at("v(vssh)", time_ns)
        return (self.at(name, time_ns) - vssh) / (self.at("v(vddh)", time_ns) - vssh)

    def crossings(self, name, from_ns=-math.inf, to_ns=math.inf, rising=None):
        """Times at which a node crosses half the floating supply, in (from_ns, to_ns]."""
        first = max(bisect.bisect_left(self.time_ns, from_ns), 1)
        last = bisect.bisect_right(self.time_ns, to_ns)
        found = []
        previous = self.level(name, first - 1)
        for index in range(first, last):
            present = self.level(name, index)
            if (previous > 0.5) != (present > 0.5) and rising in (None, present > 0.5):
                time_a, time_b = self.time_ns[index - 1], self.time_ns[index]
                time_ns = time_a + (time_b - time_a) * (0.5 - previous) / (present - previous)
                if from_ns < time_ns <= to_ns:
                    found.append(time_ns)
            previous = present
        return found

    def mean(self, name, from_ns, to_ns):
        times = [from_ns] + [time for time in self.time_ns if from_ns < time < to_ns] + [to_ns]
        values = [self.at(name, time) for time in times]
        area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(times, times[1:], values, values[1:]))
        return area / (to_ns - from_ns)


def print_figures(program, measure, folder):
    """Measure a run folder and print its figures and notes as the sign-off reads them; 1 if it cannot."""
    if not folder:
        print(f"{program}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, notes = measure(folder)
    except WaveError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0
