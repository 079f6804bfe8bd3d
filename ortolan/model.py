import math
from dataclasses import dataclass

import numpy as np

from ortolan.engine import Circuit, Coupling, Lanes, ModelError, Resistor, Transistor
from ortolan.tables import BIAS_CORE_UNITS
from ortolan.transmitter import EDGE_NS, PULSE_NS, PULSES, SWING_V

BIAS_NODES = ("PB", "NB", "RS", "VBN", "VBP", "XR", "VBNC", "VBPC", "XRC", "PA", "VKP", "VKN", "NA")
HELD_BIAS = ("VBN", "VBP", "VBNC", "VBPC", "VKP", "VKN", "NB", "PB")
PATH_NODES = ("X", "A1", "A2", "SET1", "SET2", "S1B", "D1", "D2", "O1", "DETB", "DET")
COMP_NODES = ("XC", "PC", "PD", "NC", "ND")
LATCH_NODES = ("SETB", "SM1", "SETM", "QB", "B1", "Q", "Q1", "Q2", "OUTB", "OUT")
RECORDED = ("SET1", "SET2", "D1", "D2", "DET", "OUT", "X", "A1", "A2", "PC", "NC", "XC", "SETM", "QB", "Q", "DET_R", "SET1_R")

# transistors of one receiver path, as drawn in rx_path
PATH = (
    ("MNI", "A1", "VBN", "X", "VSSH"), ("MPI", "A2", "VBP", "X", "VDDH"),
    ("M1", "A1", "A1", "VDDH", "VDDH"), ("M5", "A2", "A2", "VSSH", "VSSH"),
    ("M2", "SET1", "A1", "VDDH", "VDDH"), ("M6", "SET2", "A2", "VSSH", "VSSH"),
    ("MDN", "SET1", "NB", "VSSH", "VSSH"), ("MUP", "SET2", "PB", "VDDH", "VDDH"),
    ("MB1P", "S1B", "SET1", "VDDH", "VDDH"), ("MB1N", "S1B", "SET1", "VSSH", "VSSH"),
    ("MB2P", "D1", "S1B", "VDDH", "VDDH"), ("MB2N", "D1", "S1B", "VSSH", "VSSH"),
    ("MIP", "D2", "SET2", "VDDH", "VDDH"), ("MIN", "D2", "SET2", "VSSH", "VSSH"),
    ("MOP1", "O1", "D1", "VDDH", "VDDH"), ("MOP2", "DETB", "D2", "O1", "VDDH"),
    ("MON1", "DETB", "D1", "VSSH", "VSSH"), ("MON2", "DETB", "D2", "VSSH", "VSSH"),
    ("MOIP", "DET", "DETB", "VDDH", "VDDH"), ("MOIN", "DET", "DETB", "VSSH", "VSSH"),
)
PATH_REPLICA = (
    ("MRA", "VBN", "PB", "VDDH", "VDDH"), ("MRN", "VBN", "VBN", "XR", "VSSH"),
    ("MRP", "VBP", "VBP", "XR", "VDDH"), ("MRX", "XR", "XR", "VSSH", "VSSH"),
    ("MRB", "VBP", "NB", "VSSH", "VSSH"),
)
PATH_DECAPS = (("MCN", "VSSH", "VBN", "VSSH", "VSSH"), ("MCP", "VDDH", "VBP", "VDDH", "VDDH"))

# the compensation stage, with copies into both paths
COMP = (
    ("MNI", "PC", "VBNC", "XC", "VSSH"), ("MPI", "NC", "VBPC", "XC", "VDDH"),
    ("MPD", "PD", "PC", "VDDH", "VDDH"), ("MPK", "PC", "VKP", "PD", "VDDH"),
    ("MPS", "A1", "PC", "VDDH", "VDDH"), ("MPR", "A1_R", "PC", "VDDH", "VDDH"),
    ("MNK", "NC", "VKN", "ND", "VSSH"), ("MND", "ND", "NC", "VSSH", "VSSH"),
    ("MNS", "A2", "NC", "VSSH", "VSSH"), ("MNR", "A2_R", "NC", "VSSH", "VSSH"),
)
COMP_REPLICA = (
    ("MRA", "VBNC", "PB", "VDDH", "VDDH"), ("MRN", "VBNC", "VBNC", "XRC", "VSSH"),
    ("MRP", "VBPC", "VBPC", "XRC", "VDDH"), ("MRX", "XRC", "XRC", "VSSH", "VSSH"),
    ("MRB", "VBPC", "NB", "VSSH", "VSSH"),
    ("MPA", "PA", "PA", "VDDH", "VDDH"), ("MPB", "VKP", "VKP", "PA", "VDDH"),
    ("MNU", "VKP", "NB", "VSSH", "VSSH"),
    ("MPU", "VKN", "PB", "VDDH", "VDDH"), ("MNB", "VKN", "VKN", "NA", "VSSH"),
    ("MNA", "NA", "NA", "VSSH", "VSSH"),
)
COMP_DECAPS = (("MCN", "VSSH", "VBNC", "VSSH", "VSSH"), ("MCP", "VDDH", "VBPC", "VDDH", "VDDH"),
               ("MCKP", "VDDH", "VKP", "VDDH", "VDDH"), ("MCKN", "VSSH", "VKN", "VSSH", "VSSH"))
LATCH = (
    ("MSIP", "SETB", "DET", "VDDH", "VDDH"), ("MSIN", "SETB", "DET", "VSSH", "VSSH"),
    ("MSMP1", "SM1", "SETB", "VDDH", "VDDH"), ("MSMP2", "SETM", "POR", "SM1", "VDDH"),
    ("MSMN1", "SETM", "SETB", "VSSH", "VSSH"), ("MSMN2", "SETM", "POR", "VSSH", "VSSH"),
    ("MQP1", "Q1", "DET_R", "VDDH", "VDDH"), ("MQP2", "Q2", "POR", "Q1", "VDDH"),
    ("MQP3", "Q", "QB", "Q2", "VDDH"), ("MQN1", "Q", "DET_R", "VSSH", "VSSH"),
    ("MQN2", "Q", "POR", "VSSH", "VSSH"), ("MQN3", "Q", "QB", "VSSH", "VSSH"),
    ("MBP1", "B1", "SETM", "VDDH", "VDDH"), ("MBP2", "QB", "Q", "B1", "VDDH"),
    ("MBN1", "QB", "SETM", "VSSH", "VSSH"), ("MBN2", "QB", "Q", "VSSH", "VSSH"),
    ("MO1P", "OUTB", "Q", "VDDH", "VDDH"), ("MO1N", "OUTB", "Q", "VSSH", "VSSH"),
    ("MO2P", "OUT", "OUTB", "VDDH", "VDDH"), ("MO2N", "OUT", "OUTB", "VSSH", "VSSH"),
)


RAMP_START_NS = 0.1
EDGE_IN_RAMP_NS = 0.1
AFTER_RAMP_NS = 1.5
AFTER_EDGE_NS = 1.5
FINE_STEP_PS = 2.0
COARSE_STEP_PS = 8.0
FINE_SPAN_NS = 0.6
GROUP_SPREAD = 1.5


@dataclass(frozen=True)
class Case:
    """One lane's stimulus: the latch state it starts from, a VSW ramp, edges of VPS
    (edges) or of VPR (reset_edges), or a ramp with edges."""

    corner: dict
    vcc_v: float
    polarity: int = 0
    slew_vns: float = 0.0
    edges: tuple = ()
    state: str = "low"
    reset_edges: tuple = ()

    def vsw(self, time_ns):
        if not self.polarity:
            return np.zeros_like(time_ns)
        span_ns = SWING_V / self.slew_vns
        fraction = np.clip((time_ns - RAMP_START_NS) / span_ns, 0.0, 1.0)
        return self.polarity * SWING_V * fraction

    def _plate(self, edges, time_ns):
        level = np.zeros_like(time_ns)
        start_level = 0.0
        for index, (start_ns, rising) in enumerate(edges):
            if index == 0 and not rising:
                start_level = self.vcc_v
            step = np.clip((time_ns - start_ns) / EDGE_NS, 0.0, 1.0)
            level = level + (self.vcc_v if rising else -self.vcc_v) * step
        return start_level + level

    def vps(self, time_ns):
        return self._plate(self.edges, time_ns)

    def vpr(self, time_ns):
        return self._plate(self.reset_edges, time_ns)

    def plates(self, time_ns):
        """Every coupling plate against VSSH: VPS, VPR and VCC, each less VSW."""
        vsw = self.vsw(time_ns)
        return np.stack([self.vps(time_ns) - vsw, self.vpr(time_ns) - vsw, self.vcc_v - vsw], axis=1)

    def flipped(self, out_v):
        """Whether OUT left the state the case started from."""
        half = 0.5 * self.corner["vdd"]
        return bool(np.any(out_v < half)) if self.state == "high" else bool(np.any(out_v > half))

    @property
    def end_ns(self):
        end = RAMP_START_NS
        if self.polarity:
            end = RAMP_START_NS + SWING_V / self.slew_vns + AFTER_RAMP_NS
        for edges in (self.edges, self.reset_edges):
            if edges:
                end = max(end, edges[-1][0] + EDGE_NS + AFTER_EDGE_NS)
        return end


def _transistor(sizing, cell, entry, weight=1.0, prefix="", gains=None):
    name, drain, gate, source, body = entry
    device = sizing.device(cell, name)
    gain = (gains or {}).get((cell, name), 1.0)
    return Transistor(f"{prefix}{cell}.{name}", device.model, device.w_um, device.l_um, device.nf, drain, gate, source, body,
                      weight, gain)


def _unit(sizing, key, name, nodes, units=1, fingers=1):
    """A bias device made of unit devices, as the bias schematic draws it."""
    device = sizing.currents[key]
    drain, gate, source, body = nodes
    return Transistor(name, device.model, device.w_um * units, device.l_um, fingers, drain, gate, source, body)


def bias_circuit(sizing):
    """Bias core, the replica of each input stage and the cascode gate biases."""
    transistors = [
        _unit(sizing, "unit_pfet", "bias.MPB", ("PB", "PB", "VDDH", "VDDH")),
        _unit(sizing, "unit_pfet", "bias.MPM", ("NB", "PB", "VDDH", "VDDH")),
        _unit(sizing, "unit_nfet", "bias.MNK", ("PB", "NB", "RS", "VSSH"), BIAS_CORE_UNITS, BIAS_CORE_UNITS),
        _unit(sizing, "unit_nfet", "bias.MNB", ("NB", "NB", "VSSH", "VSSH")),
    ]
    transistors += [_transistor(sizing, "rx_path", entry, 2.0) for entry in PATH_REPLICA]
    transistors += [_transistor(sizing, "comp_input", entry) for entry in COMP_REPLICA]
    return Circuit(list(BIAS_NODES), ["VDDH", "VSSH"], transistors, [Resistor("RB", "RS", "VSSH")])


def _reset_side(entry):
    """A transistor of the set path moved onto the reset path's nodes."""
    name, *nodes = entry
    return (name, *(f"{node}_R" if node in PATH_NODES else node for node in nodes))


def receiver_circuit(sizing, gains=None):
    """Both paths, the compensation stage and the latch, with the bias nodes held; gains
    scale the current of named devices, (cell, name) -> factor."""
    transistors = [_transistor(sizing, "rx_path", entry, gains=gains) for entry in PATH]
    transistors += [_transistor(sizing, "rx_path", _reset_side(entry), prefix="reset.", gains=gains) for entry in PATH]
    transistors += [_transistor(sizing, "comp_input", entry, gains=gains) for entry in COMP]
    transistors += [_transistor(sizing, "latch", entry, 0.0) for entry in LATCH]
    couplings = [Coupling("CSET", "X", "VPS"), Coupling("CRST", "X_R", "VPR"), Coupling("CCM", "XC", "VCC")]
    held = ["VDDH", "VSSH", *HELD_BIAS, "POR"]
    unknown = list(PATH_NODES) + [f"{node}_R" for node in PATH_NODES] + list(COMP_NODES + LATCH_NODES)
    return Circuit(unknown, held, transistors, [], couplings)


def _bias_guess(vdd):
    guess = {"PB": vdd - 0.8, "NB": 0.7, "RS": 0.1, "VBN": 1.2, "VBP": 0.3, "XR": 0.7,
             "VBNC": 1.2, "VBPC": 0.3, "XRC": 0.7, "PA": vdd - 0.5, "VKP": vdd - 1.0, "VKN": 0.9, "NA": 0.4}
    return [guess[node] for node in BIAS_NODES]


def _receiver_guess(vdd, state="low"):
    path = {"X": 0.9, "A1": vdd - 0.6, "A2": 0.5, "SET1": 0.05, "SET2": vdd - 0.05, "S1B": vdd,
            "D1": 0.0, "D2": 0.0, "O1": vdd, "DETB": vdd, "DET": 0.0}
    high = state == "high"
    guess = {**path, **{f"{node}_R": value for node, value in path.items()},
             "XC": 0.9, "PC": vdd - 0.8, "PD": vdd - 0.3, "NC": 0.7, "ND": 0.3,
             "SETB": vdd, "SM1": vdd, "SETM": 0.0, "QB": 0.0 if high else vdd, "B1": vdd,
             "Q": vdd if high else 0.0, "Q1": vdd, "Q2": vdd, "OUTB": 0.0 if high else vdd, "OUT": vdd if high else 0.0}
    return [guess[node] for node in list(PATH_NODES) + [f"{node}_R" for node in PATH_NODES] + list(COMP_NODES + LATCH_NODES)]


def guesses(cases):
    return np.array([_receiver_guess(case.corner["vdd"], case.state) for case in cases])


def _time_grid(end_ns):
    fine = np.arange(0.0, min(end_ns, FINE_SPAN_NS), FINE_STEP_PS * 1e-3)
    coarse = np.arange(fine[-1] + COARSE_STEP_PS * 1e-3, end_ns + COARSE_STEP_PS * 1e-3, COARSE_STEP_PS * 1e-3)
    return np.concatenate([fine, coarse])


class Model:
    """The receiver at a set of corners from the device tables of the kit."""

    def __init__(self, sizing, tables, passives, ccm_open=False, gains=None):
        self.sizing = sizing
        self.ccm_open = ccm_open
        self.tables = tables
        self.passives = passives
        self.bias = bias_circuit(sizing)
        self.receiver = receiver_circuit(sizing, gains)

    def unit_ff(self, corner):
        try:
            return float(self.passives[corner["name"]]["mim_unit_ff"])
        except KeyError:
            raise ModelError(f"passives hold no MIM unit at {corner['name']}: run make tables") from None

    def resistor_ohm(self, corner):
        try:
            return float(self.passives[corner["name"]]["bias_resistor_ohm"])
        except KeyError:
            raise ModelError(f"passives hold no bias resistor at {corner['name']}: run make tables") from None

    def bias_points(self, corners):
        """Bias node voltages and the bias branch currents drawn from VDDH at each corner."""
        lanes = Lanes(self.bias, self.tables, corners, [[c["vdd"], 0.0] for c in corners],
                      {"RB": [self.resistor_ohm(c) for c in corners]})
        solved = lanes.settle(np.array([_bias_guess(c["vdd"]) for c in corners]))
        return {node: solved[:, index] for index, node in enumerate(BIAS_NODES)}, lanes.iq_a(solved), lanes, solved

    def lanes(self, cases):
        corners = [case.corner for case in cases]
        bias, _, _, _ = self.bias_points(corners)
        held = []
        for lane, case in enumerate(cases):
            vdd = case.corner["vdd"]
            values = {"VDDH": vdd, "VSSH": 0.0, "POR": 0.0}
            values.update({node: bias[node][lane] for node in HELD_BIAS})
            held.append([values[node] for node in self.receiver.held])
        caps = self.sizing.capacitors
        couplings = {
            "CSET": [caps.cset_units * self.unit_ff(c) * 1e-15 for c in corners],
            "CRST": [caps.crst_units * self.unit_ff(c) * 1e-15 for c in corners],
            "CCM": [0.0 if self.ccm_open else caps.ccm_units * self.unit_ff(c) * 1e-15 for c in corners],
        }
        return Lanes(self.receiver, self.tables, corners, held, couplings_f=couplings)

    def rest(self, corners):
        """Operating point of the receiver at rest, and iq."""
        cases = [Case(corner, corner["vdd"]) for corner in corners]
        lanes = self.lanes(cases)
        solved = lanes.settle(guesses(cases))
        _, bias_iq, _, _ = self.bias_points(corners)
        return lanes, solved, bias_iq + lanes.iq_a(solved)

    def run(self, cases):
        """Every case from its operating point, in groups of like length; the recorded
        nodes of each case over time, in volts."""
        order = sorted(range(len(cases)), key=lambda index: cases[index].end_ns)
        groups = []
        for index in order:
            if groups and cases[index].end_ns <= GROUP_SPREAD * cases[groups[-1][0]].end_ns:
                groups[-1].append(index)
            else:
                groups.append([index])
        results = [None] * len(cases)
        for group in groups:
            time_ns, waves = self._run([cases[index] for index in group])
            for column, index in enumerate(group):
                results[index] = (time_ns, {node: wave[:, column] for node, wave in waves.items()})
        return results

    def _run(self, cases):
        lanes = self.lanes(cases)
        solved = lanes.settle(guesses(cases))
        lanes.follow_capacitance = True
        time_ns = _time_grid(max(case.end_ns for case in cases))
        plates = np.stack([case.plates(time_ns) for case in cases], axis=1)
        columns = [self.receiver.unknown.index(node) for node in RECORDED]
        record = np.zeros((len(time_ns), len(cases), len(RECORDED)), dtype=np.float32)
        record[0] = solved[:, columns]
        for index in range(1, len(time_ns)):
            dt_s = (time_ns[index] - time_ns[index - 1]) * 1e-9
            solved = lanes.step(solved, dt_s, plates[index] - plates[index - 1])
            record[index] = solved[:, columns]
        return time_ns, {node: record[:, :, column] for column, node in enumerate(RECORDED)}


def burst(start_ns=0.2):
    return tuple((start_ns + index * PULSE_NS, index % 2 == 0) for index in range(2 * PULSES))


def crossing_ns(time_ns, wave, level, rising=True, after_ns=0.0):
    """First time after after_ns that wave crosses level in the given sense, or None."""
    above = wave > level if rising else wave < level
    for index in np.flatnonzero(above & (time_ns >= after_ns)):
        if index == 0:
            continue
        a, b = wave[index - 1], wave[index]
        return float(time_ns[index - 1] + (time_ns[index] - time_ns[index - 1]) * (level - a) / (b - a))
    return None


def ramp_slews(least=10.0, greatest=400.0, ratio=1.5):
    count = int(math.ceil(math.log(greatest / least) / math.log(ratio)))
    return tuple(float(value) for value in np.geomspace(least, greatest, count + 1))


def quasi_static(model, cases, steps=60):
    """Levels that hold while VSW moves at a constant slew, as if the ramp never ended."""
    lanes = model.lanes(cases)
    solved = lanes.settle(guesses(cases))
    rate = np.array([[-case.polarity * case.slew_vns * 1e9] * 3 for case in cases])
    for dt_s in np.geomspace(1e-12, 1e-6, steps):
        solved = lanes.step(solved, dt_s, rate * dt_s)
    return lanes, solved
