import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from ortolan import devices, model, sizing, space
from ortolan.engine import Circuit, Coupling, Lanes
from ortolan.transmitter import PULSE_NS

SCREEN_SLEWS_VNS = tuple(float(value) for value in np.geomspace(5.0, 640.0, 12))
DIODE_STEPS = 14
SIGMA_COUNT = 3.0
MISMATCH_DENSITY_UA_PER_UM = 20.0
LEAST_CURRENT_A = 1e-9

# the transient check: at most this many candidates, in order of cost
CHECKED_CANDIDATES = 16
# failed cases of each candidate that run first for the candidates after it
KNOWN_PER_CANDIDATE = 2
# mismatch samples of the transient check, in ramps of the hold bench's first step
SAMPLES = 8
SAMPLE_LEAST_VNS = 10.0
WORST_CORNERS = 2
CHECK_STEP_PS = 4.0
AFTER_NS = 0.6
# no case runs longer than this after the ramp or the first edge starts; a decision node
# driven past its threshold by the lag or by a residual gets there well inside it
CHECK_SPAN_NS = 0.9
GROUP_SPREAD = 1.25
# one Newton step a time step: the edge pulses below move by no more than two time steps
# against two Newton steps, for half the time
CHECK_NEWTON_STEPS = 1
# a ramp fails if it holds DET above half the supply this long, which sets the latch
DETECTION_WIDTH_NS = 0.1
# an edge must hold its detector's output above half the supply this long. The transient
# of this model makes a stronger edge than the transfer bench: in the sign-off run of the
# first generated sizing (k 0.25, IDWN 20 uA, MB1P 6 um), the two corners where an edge
# inside a rising ramp gave a pulse of 0.27 and 0.29 ns here missed cmti_dynamic, and those
# of 0.32 ns and more held it; the hand sizing's least is 0.38 ns
EDGE_WIDTH_NS = 0.35

# estimate of the area: capacitor units on their pitch, and each searched device's
# width times its length and 0.5 um of diffusion
UNIT_PITCH_UM = 7.0
DIFFUSION_UM = 0.5


AXES = tuple(space.Candidate.__dataclass_fields__)
SHARE_AXES = ("mirror_l_um", "mirror_scale", "ccm_m", "copy_scale")
IQ_AXES = ("mirror_k", "mirror_l_um", "mirror_scale", "ccm_m")
QUASI_AXES = {
    "rise": ("mirror_k", "mirror_l_um", "mirror_scale", "idwn_fingers", "ccm_m", "copy_scale", "set1_pull_up_um"),
    "fall": ("mirror_k", "mirror_l_um", "mirror_scale", "iup_fingers", "ccm_m", "copy_scale", "set2_pull_down_um"),
}
THRESHOLD_SEARCHED = {"rise": ("MB1P",), "fall": ("MIN",)}
NODE_DRAINS = {"rise": ("M2", "MDN"), "fall": ("M6", "MUP")}
NODE_FIXED_GATE = {"rise": "MB1N", "fall": "MIP"}
SIDES = {"rise": ("M1", "M2", "rx_path.MNI", "comp_input.MPD"), "fall": ("M5", "M6", "rx_path.MPI", "comp_input.MND")}
COPIES = {"rise": ("MPD", "MPS"), "fall": ("MND", "MNS")}
FIGURES = ("iq_ua", "threshold_set1_pct", "threshold_set2_pct", "quasi_rise_vns", "quasi_fall_vns",
           "residual_3sigma_rise_vns", "residual_3sigma_fall_vns", "rest_spare_rise", "rest_spare_fall",
           "edge_ratio_rise", "edge_ratio_fall")
REST_V = 0.05
# during a ramp the junction of XC clamps it about 0.5 V below VSSH, and the follower
# above it needs some 0.2 V, so the compensation gate goes no lower than this
FOLLOWER_LEAST_V = -0.3
# a spread in current beyond this is taken as this, where gm / I of a device near cut-off grows without bound
SPREAD_MOST = 0.5


class SearchError(Exception):
    pass


@dataclass
class Rows:
    """Predicted figures of one candidate at every corner, the margin of each
    quasi-static row, and the cases of the transient check that failed."""

    candidate: space.Candidate
    index: int
    iq_ua: float = 0.0
    area_um2: float = 0.0
    margins: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    required: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    checked: bool = False
    skipped: bool = False

    @property
    def least_margin(self):
        return min(self.margins.values()) if self.margins else 0.0

    def screen_misses(self, margin):
        """Rows whose margin is below what is asked: the row's own requirement where it has
        one, else margin."""
        return [(row, value, self.required.get(row, margin)) for row, value in sorted(self.margins.items())
                if value < self.required.get(row, margin)]

    def misses(self, margin):
        found = [f"{row}: margin {value:.2f}, below {needed:g}" for row, value, needed in self.screen_misses(margin)]
        found += [f"{check['corner']} {check['case']}{_sample_label(check)}: "
                  f"{'no detection' if CASE_DETECTS[check['case']] else 'false detection'}"
                  for check in self.checks if not check["passed"]]
        if not self.checked:
            found.append("transient check not run")
        return found

    def holds(self, margin):
        return self.checked and not self.misses(margin)

    def cost(self):
        return (round(self.iq_ua), round(self.area_um2), self.index)


def _sample_label(check):
    if check.get("sample", -1) < 0:
        return ""
    return f" at {check['slew_vns']:g} V/ns, sample {check['sample'] + 1}"


def limited_slew(slews, spare):
    """Least slew at which spare current runs out, interpolated on the log of the slew;
    the first slew if it has run out there, the last if it never does. spare has the
    slews along its last axis."""
    spare = np.asarray(spare, dtype=float)
    logs = np.log(np.asarray(slews, dtype=float))
    out = np.full(spare.shape[:-1], float(slews[-1]))
    done = np.zeros(spare.shape[:-1], dtype=bool)
    for index in range(spare.shape[-1]):
        hit = (spare[..., index] <= 0) & ~done
        if index == 0:
            out[hit] = slews[0]
        else:
            before, after = spare[..., index - 1], spare[..., index]
            fraction = np.clip(before / np.where(before - after == 0, 1.0, before - after), 0.0, 1.0)
            out[hit] = np.exp(logs[index - 1] + fraction * (logs[index] - logs[index - 1]))[hit]
        done |= hit
    return out


class Screen:
    """Quasi-static figures of every candidate at every corner from the device tables:
    iq, the decision thresholds, and the slew at which the residual current, nominal
    and with the copies and mirrors mismatched by three sigma, reaches a decision
    node's threshold."""

    def __init__(self, base, tables, passives, mismatch, corners, capacitor_units):
        self.base = base
        self.tables = tables
        self.passives = passives
        self.mismatch = mismatch
        self.corners = corners
        self.cset_units = capacitor_units
        self.base_sizing = sizing.parse(space.sizing_data(base, reference_candidate(base), capacitor_units), "the base file")
        self.reference = model.Model(self.base_sizing, tables, passives)
        _, self.rest, self.rest_iq_a = self.reference.rest(corners)
        self.bias, _, _, _ = self.reference.bias_points(corners)
        self.rest_lanes = self.reference.lanes([model.Case(c, c["vdd"]) for c in corners])
        self._sized = {}
        self._subs = {}
        self._entries = {}
        self._rows = {}

    def sized(self, candidate):
        if candidate not in self._sized:
            self._sized[candidate] = space.searched_devices(self.base, candidate)
        return self._sized[candidate]

    def _current(self, name):
        return self.rest_lanes.transistor_current(self.rest, name)

    def current(self, rows, vgs, vds, vsb=0.0):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        rows = np.broadcast_to(rows, vgs.shape)
        return devices.channel(self.tables, rows, vgs, vds, np.full(vgs.shape, vsb))[0]

    def gm_per_a(self, rows, vgs, vds):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        rows = np.broadcast_to(rows, vgs.shape)
        current, _, slopes, _ = devices.channel(self.tables, rows, vgs, vds, np.zeros(vgs.shape))
        return slopes[0] / np.maximum(current, LEAST_CURRENT_A)

    def diode_v(self, rows, width_um, current_a, vds=None):
        """Gate voltage at which a device carries current_a, with vds = vgs unless given."""
        current_a = np.maximum(np.asarray(current_a, dtype=float), LEAST_CURRENT_A)
        low = np.zeros(current_a.shape)
        high = np.full(current_a.shape, 2.5)
        rows = np.broadcast_to(rows, current_a.shape)
        for _ in range(DIODE_STEPS):
            middle = 0.5 * (low + high)
            drain = middle if vds is None else np.broadcast_to(vds, current_a.shape)
            above = self.current(rows, middle, drain) * np.broadcast_to(width_um, current_a.shape) > current_a
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return 0.5 * (low + high)

    def _sub(self, grid, names):
        """Candidates over the named axes of the grid, the others at their first value, and
        the shape that broadcasts their figures onto the whole grid."""
        lists = [grid[axis] if axis in names else grid[axis][:1] for axis in AXES]
        key = tuple(tuple(values) for values in lists)
        if key not in self._subs:
            found = [space.Candidate(**dict(zip(AXES, values))) for values in itertools.product(*lists)]
            self._subs[key] = (found, [len(values) for values in lists])
        found, shape = self._subs[key]
        return found, list(shape)

    def _devices(self, corner, found, names):
        """Table rows and widths of the named searched devices of each candidate."""
        rows, widths = {}, {}
        for cell, name in names:
            key = (id(found), cell, name)
            if key not in self._entries:
                self._entries[key] = (found, [self.sized(candidate)[cell][name] for candidate in found])
            entries = self._entries[key][1]
            point = (corner["process"], corner["temp"])
            row_key = (point, *key)
            if row_key not in self._rows:
                self._rows[row_key] = np.array([self.tables.row(*point, e["model"], e["l_um"], e["w_um"], e["nf"]) for e in entries])
            rows[name] = self._rows[row_key]
            widths[name] = np.array([e["w_um"] for e in entries])
        return rows, widths

    def _sigma(self, found, cell, pair):
        """Three sigma of the gate-voltage difference of a pair of searched devices, in volts."""
        cache = {}
        values = []
        for candidate in found:
            sized = self.sized(candidate)[cell]
            key = tuple((sized[name]["model"], sized[name]["l_um"], sized[name]["w_um"], sized[name]["nf"]) for name in pair)
            if key not in cache:
                cache[key] = SIGMA_COUNT * math.hypot(*(devices.spread_v(self.mismatch, *geometry, MISMATCH_DENSITY_UA_PER_UM) for geometry in key))
            values.append(cache[key])
        return np.array(values)

    def _path_rest(self, lane, corner, found, side):
        """Gate voltage of the path diode at rest and the current of its output there."""
        vdd = corner["vdd"]
        diode, output, standing_name, compensation_name = SIDES[side]
        rows, widths = self._devices(corner, found, [("rx_path", diode), ("rx_path", output)])
        m = np.array([c.ccm_m for c in found], dtype=float)
        standing = self._current(standing_name)[lane]
        compensation = self._current(compensation_name)[lane]
        diode_a = np.maximum(standing - compensation / m, LEAST_CURRENT_A)
        gate = self.diode_v(rows[diode], widths[diode], diode_a)
        output_a = self.current(rows[output], gate, vdd - REST_V) * widths[output]
        return diode_a, gate, output_a, rows, widths, m, compensation

    def _threshold(self, corner, found, side):
        rows, widths = self._devices(corner, found, [("rx_path", name) for name in THRESHOLD_SEARCHED[side]])
        if side == "rise":
            fixed = self.base_sizing.device("rx_path", "MB1N")
            return devices.inverter_threshold_v(self.tables, corner["vdd"], rows["MB1P"], widths["MB1P"],
                                                self._fixed_rows(corner, "MB1N"), fixed.w_um, DIODE_STEPS)
        fixed = self.base_sizing.device("rx_path", "MIP")
        return devices.inverter_threshold_v(self.tables, corner["vdd"], self._fixed_rows(corner, "MIP"), fixed.w_um,
                                            rows["MIN"], widths["MIN"], DIODE_STEPS)

    def _node_f(self, corner, found, side):
        """Capacitance of a decision node: the drains of its mirror output and hold source,
        and the gates of the first gate it drives, at half the supply."""
        vdd = corner["vdd"]
        searched = [("rx_path", name) for name in NODE_DRAINS[side] + THRESHOLD_SEARCHED[side]]
        rows, widths = self._devices(corner, found, searched)
        total = np.zeros(len(found))
        for name in NODE_DRAINS[side]:
            total += self.tables.cdb_f_per_um[rows[name]] * widths[name]
        half = np.full(len(found), vdd / 2)
        for name in THRESHOLD_SEARCHED[side]:
            caps = devices.capacitances(self.tables, rows[name], half, half, np.zeros(len(found)))[0]
            total += caps[:, devices.CAPACITANCES.index("cgg")] * widths[name]
        fixed = self.base_sizing.device("rx_path", NODE_FIXED_GATE[side])
        caps = devices.capacitances(self.tables, np.array([self._fixed_rows(corner, fixed.name)]), np.array([vdd / 2]),
                                    np.array([vdd / 2]), np.zeros(1))[0]
        return total + caps[0, devices.CAPACITANCES.index("cgg")] * fixed.w_um

    def _hold(self, lane, corner, found, side, threshold):
        vdd = corner["vdd"]
        name = "MDN" if side == "rise" else "MUP"
        rows, widths = self._devices(corner, found, [("rx_path", name)])
        if side == "rise":
            return self.current(rows[name], self.bias["NB"][lane], threshold) * widths[name]
        return self.current(rows[name], vdd - self.bias["PB"][lane], vdd - threshold) * widths[name]

    def _quasi(self, lane, corner, grid, side, cset_f):
        """Slew at which the residual, nominal and at three sigma, moves a decision node to
        its threshold within the ramp. Each part is worked out over the axes it depends
        on and broadcast onto the others."""
        vdd = corner["vdd"]
        diode, output, _, _ = SIDES[side]
        comp_diode, comp_copy = COPIES[side]
        slews = np.array(SCREEN_SLEWS_VNS)
        common = cset_f * slews * 1e9

        # the path diode and the copy share what the ramp draws through the input stage;
        # the compensation diode runs at the path diode's rest voltage, which its cascode
        # copies, and its gate swings no further than the follower below it allows
        found, shape = self._sub(grid, SHARE_AXES)
        diode_a, rest_gate, _, rows, widths, m, compensation = self._path_rest(lane, corner, found, side)
        comp_rows, comp_widths = self._devices(corner, found, [("comp_input", comp_diode), ("comp_input", comp_copy)])
        copy_sigma = self._sigma(found, "comp_input", (comp_diode, comp_copy))
        comp_a = compensation + m[:, None] * common[None, :]
        gate = self.diode_v(comp_rows[comp_diode][:, None], comp_widths[comp_diode][:, None], comp_a, vds=rest_gate[:, None])
        gate = np.minimum(gate, vdd - FOLLOWER_LEAST_V)
        demand = diode_a[:, None] + comp_a / m[:, None]

        def share(spread):
            low = np.zeros(demand.shape)
            high = np.full(demand.shape, vdd)
            for _ in range(DIODE_STEPS):
                middle = 0.5 * (low + high)
                carried = self.current(rows[diode][:, None], middle, middle) * widths[diode][:, None] + \
                    self.current(comp_rows[comp_copy][:, None], gate, middle) * comp_widths[comp_copy][:, None] * (1 - spread)
                high = np.where(carried > demand, middle, high)
                low = np.where(carried > demand, low, middle)
            return 0.5 * (low + high)

        # a gate-voltage spread turns into a current spread by gm / I where the device runs
        nominal = share(0.0)
        spread = np.clip(copy_sigma[:, None] * self.gm_per_a(comp_rows[comp_copy][:, None], gate, nominal), 0.0, SPREAD_MOST)
        gates = {"nominal": nominal.reshape(shape + [len(slews)]), "3sigma": share(spread).reshape(shape + [len(slews)])}
        rest = rest_gate.reshape(shape + [1])

        # the path output against the hold source at the threshold
        found, shape = self._sub(grid, QUASI_AXES[side])
        threshold = self._threshold(corner, found, side)
        hold = self._hold(lane, corner, found, side, threshold)
        node_f = self._node_f(corner, found, side)
        swing_v = threshold - REST_V if side == "rise" else vdd - REST_V - threshold
        drop = vdd - threshold if side == "rise" else threshold
        out_rows, out_widths = self._devices(corner, found, [("rx_path", output)])
        mirror_sigma = self._sigma(found, "rx_path", (diode, output))
        column = shape + [1]
        out_rows = out_rows[output].reshape(column)
        out_widths = out_widths[output].reshape(column)
        drop, hold, node_f, swing_v, mirror_sigma = (value.reshape(column) for value in (drop, hold, node_f, swing_v, mirror_sigma))
        found_slews = {}
        for label, path_gate in gates.items():
            factor = 1.0 if label == "nominal" else 1 + np.clip(mirror_sigma * self.gm_per_a(out_rows, path_gate, drop), 0.0, SPREAD_MOST)
            out_a = self.current(out_rows, path_gate, drop) * out_widths * factor

            # the current beyond the hold source's charges the node only while the ramp lasts
            excess_c = np.maximum(out_a - hold, 0.0) * model.SWING_V / (slews * 1e9)
            found_slews[label] = limited_slew(SCREEN_SLEWS_VNS, node_f * swing_v - excess_c)
        found_slews["rest_spare"] = (hold / (self.current(out_rows, rest, drop) * out_widths))[..., 0]

        # the charge that an edge of the least VCC sends onto the node, over what moves the
        # node to its threshold while the hold source works against it for the edge's time
        k = np.array([candidate.mirror_k for candidate in found]).reshape(column)
        vcc = min(corner["vdd"] for corner in self.corners)
        edge_c = k * cset_f * vcc
        found_slews["edge_ratio"] = (edge_c / (node_f * swing_v + hold * model.EDGE_NS * 1e-9))[..., 0]
        return found_slews, threshold.reshape(shape)

    def evaluate(self, grid=space.GRID):
        """Figures of every candidate of the grid at every corner, in the grid's order."""
        full = tuple(len(grid[axis]) for axis in AXES)
        count = int(np.prod(full))
        figures = {name: np.zeros((count, len(self.corners))) for name in FIGURES}
        for lane, corner in enumerate(self.corners):
            unit_ff = float(self.passives[corner["name"]]["mim_unit_ff"])
            cset_f = self.cset_units * unit_ff * 1e-15

            # iq: the path outputs draw k times what their diodes carry, the rest is as at the base
            found, shape = self._sub(grid, IQ_AXES)
            _, _, m2_a, _, _, _, _ = self._path_rest(lane, corner, found, "rise")
            _, _, m6_a, _, _, _, _ = self._path_rest(lane, corner, found, "fall")
            base = self.rest_iq_a[lane] - 2 * (self._current("rx_path.M2")[lane] + self._current("rx_path.MUP")[lane])
            iq = (base + 2 * (m2_a + m6_a)).reshape(shape)
            figures["iq_ua"][:, lane] = np.broadcast_to(iq * 1e6, full).reshape(-1)

            for side in ("rise", "fall"):
                slews, threshold = self._quasi(lane, corner, grid, side, cset_f)
                figures[f"quasi_{side}_vns"][:, lane] = np.broadcast_to(slews["nominal"], full).reshape(-1)
                figures[f"residual_3sigma_{side}_vns"][:, lane] = np.broadcast_to(slews["3sigma"], full).reshape(-1)
                figures[f"rest_spare_{side}"][:, lane] = np.broadcast_to(slews["rest_spare"], full).reshape(-1)
                figures[f"edge_ratio_{side}"][:, lane] = np.broadcast_to(slews["edge_ratio"], full).reshape(-1)
                label = "threshold_set1_pct" if side == "rise" else "threshold_set2_pct"
                figures[label][:, lane] = np.broadcast_to(100 * threshold / corner["vdd"], full).reshape(-1)

        candidates = space.candidates(grid)
        rows = []
        for index, candidate in enumerate(candidates):
            row = Rows(candidate, index)
            row.figures = {name: values[index] for name, values in figures.items()}
            row.iq_ua = float(row.figures["iq_ua"].max())
            row.area_um2 = area_um2(self.sized(candidate), candidate, self.cset_units)
            rows.append(row)
        return rows

    def _fixed_rows(self, corner, name):
        device = self.base_sizing.device("rx_path", name)
        return self.tables.row(corner["process"], corner["temp"], device.model, device.l_um, device.w_um, device.nf)


def reference_candidate(base):
    """The candidate nearest the searched devices that the base file holds, whose rest
    point stands for every candidate's bias and standing currents."""
    rx = base["cells"]["rx_path"]
    ratios = base["ratios"]
    return space.Candidate(
        mirror_k=ratios["mirror_k"],
        mirror_l_um=(rx["M1"]["l_um"], rx["M5"]["l_um"]),
        mirror_scale=rx["M1"]["w_um"] / (space.MIRROR_FINGER_UM["M1"] * space.MIRROR_DIODE_FINGERS),
        idwn_fingers=rx["MDN"]["nf"],
        iup_fingers=rx["MUP"]["nf"],
        ccm_m=int(ratios["ccm_m"]),
        copy_scale=base["cells"]["comp_input"]["MPS"]["nf"] / space.COPY_FINGERS["P"],
        set1_pull_up_um=rx["MB1P"]["w_um"],
        set2_pull_down_um=rx["MIN"]["w_um"],
    )


def area_um2(sized, candidate, cset_units):
    total_units = cset_units * (2 + candidate.ccm_m)
    rows, columns = space.placement.core_shape(total_units)
    total = (total_units + 2 * (rows + columns) + 4) * UNIT_PITCH_UM ** 2
    for entries in sized.values():
        total += sum(e["w_um"] * (e["l_um"] + DIFFUSION_UM) for e in entries.values())
    return total


# transient check: one receiver path with the front of the other, and the compensation stage
HALF_NODES = model.PATH_NODES + ("X_R", "A1_R", "A2_R") + model.COMP_NODES
RESET_FRONT = ("MNI", "MPI", "M1", "M5", "M2", "M6")


def half_circuit(candidate_sizing):
    transistors = [model._transistor(candidate_sizing, "rx_path", entry) for entry in model.PATH]
    for entry in model.PATH:
        if entry[0] in RESET_FRONT:
            transistors.append(model._transistor(candidate_sizing, "rx_path", model._reset_side(entry), prefix="reset."))
    transistors += [model._transistor(candidate_sizing, "comp_input", entry) for entry in model.COMP]
    couplings = [Coupling("CSET", "X", "VPS"), Coupling("CRST", "X_R", "VPR"), Coupling("CCM", "XC", "VCC")]
    held = ["VDDH", "VSSH", *model.HELD_BIAS, "SET1_R", "SET2_R"]
    return Circuit(list(HALF_NODES), held, transistors, [], couplings)


def _half_guess(vdd):
    path = {"X": 0.9, "A1": vdd - 0.6, "A2": 0.5, "SET1": 0.05, "SET2": vdd - 0.05, "S1B": vdd,
            "D1": 0.0, "D2": 0.0, "O1": vdd, "DETB": vdd, "DET": 0.0, "X_R": 0.9, "A1_R": vdd - 0.6, "A2_R": 0.5,
            "XC": 0.9, "PC": vdd - 0.8, "PD": vdd - 0.3, "NC": 0.7, "ND": 0.3}
    return [path[node] for node in HALF_NODES]


CASE_DETECTS = {"ramp_rise": False, "ramp_fall": False, "edge_fall": True, "edge_rise": True,
                "edge_fall_in_rise": True, "edge_rise_in_fall": True}


@dataclass(frozen=True)
class CheckCase:
    name: str
    case: model.Case
    detect: bool
    sample: int = -1
    node: str = "DET"


class Check:
    """Ramps at the target's slew times its margin, single edges of the least VCC at rest
    and inside a ramp, and ramps of mismatch samples, on one path of the receiver."""

    def __init__(self, base, tables, passives, corners, capacitor_units, target, mismatch, bias):
        self.base = base
        self.mismatch = mismatch
        self.tables = tables
        self.passives = passives
        self.corners = corners
        self.cset_units = capacitor_units
        self.target = target
        self.bias = bias

    def ramp_corners(self, row, count=WORST_CORNERS):
        """The corners of least quasi-static slew of each polarity."""
        return self._least(row, (("quasi_rise_vns", True), ("quasi_fall_vns", True)), count)

    def edge_corners(self, row, count=WORST_CORNERS):
        """The corners where an edge of the least VCC brings least charge over what each
        decision node needs."""
        return self._least(row, (("edge_ratio_rise", True), ("edge_ratio_fall", True)), count)

    def _least(self, row, figures, count):
        chosen = set()
        for figure, lowest in figures:
            values = row.figures[figure]
            order = sorted(range(len(values)), key=lambda lane: (values[lane] if lowest else -values[lane], lane))
            chosen |= set(order[:count])
        return sorted(chosen)

    def sample_corners(self, row):
        """The corners at the top of the target's supply and temperature spans, where the
        standing currents, and with them the mismatch of the currents that cancel, are
        largest."""
        supply = max(corner["vdd"] for corner in self.corners)
        temp = max(corner["temp"] for corner in self.corners)
        return [lane for lane, corner in enumerate(self.corners) if corner["vdd"] == supply and corner["temp"] == temp]

    def sample_cases(self, lanes):
        """Ramps of both polarities at the hold bench's first step, where a residual lasts
        longest, for each mismatch sample at each corner given."""
        found = []
        for lane in lanes:
            corner = self.corners[lane]
            for sample in range(min(SAMPLES, self.target.samples)):
                for slew in (SAMPLE_LEAST_VNS,):
                    found += [
                        (lane, CheckCase("ramp_rise", model.Case(corner, corner["vdd"], 1, slew), False, sample)),
                        (lane, CheckCase("ramp_fall", model.Case(corner, corner["vdd"], -1, slew), False, sample)),
                    ]
        return found

    def threshold_shifts(self, circuit, cases):
        """Threshold shift of every transistor in each case's lane: none for a nominal case,
        and for a sample the kit's one-sigma spread of the device times a normal draw that
        depends on the seed and the sample alone, so that a sample is the same die at
        every corner and for every candidate."""
        sigmas = np.array([devices.spread_v(self.mismatch, t.flavour, t.l_um, t.w_um, t.nf, MISMATCH_DENSITY_UA_PER_UM)
                           for t in circuit.transistors])
        shifts = np.zeros((len(cases), len(circuit.transistors)))
        for column, (_, check) in enumerate(cases):
            if check.sample >= 0:
                draw = np.random.default_rng([self.target.seed, check.sample]).standard_normal(len(sigmas))
                shifts[column] = sigmas * draw
        return shifts

    def cases(self, ramp_lanes=None, edge_lanes=None):
        """Ramps at the target's slew times its margin at ramp_lanes, and single edges of the
        least VCC, at rest and inside ramps of the dynamic target times the margin, at
        edge_lanes; every corner where a list is not given."""
        target = self.target
        slew = target.margin * target.cmti_vns
        dynamic = target.margin * target.cmti_dynamic_vns
        vcc = min(target.supply_v)
        start = model.RAMP_START_NS
        # a burst that starts 0.1 ns into the ramp brings its first rising edge then and
        # its first falling edge a pulse later, as in the transfer bench
        first = start + model.EDGE_IN_RAMP_NS
        every = range(len(self.corners))
        found = []
        for lane in every if ramp_lanes is None else ramp_lanes:
            corner = self.corners[lane]
            found += [
                (lane, CheckCase("ramp_rise", model.Case(corner, corner["vdd"], 1, slew), False)),
                (lane, CheckCase("ramp_fall", model.Case(corner, corner["vdd"], -1, slew), False)),
            ]
        for lane in every if edge_lanes is None else edge_lanes:
            corner = self.corners[lane]
            found += [
                (lane, CheckCase("edge_fall", model.Case(corner, vcc, edges=((start, False),)), True, node="D1")),
                (lane, CheckCase("edge_rise", model.Case(corner, vcc, edges=((start, True),)), True, node="D2")),
                (lane, CheckCase("edge_fall_in_rise", model.Case(corner, vcc, 1, dynamic,
                                                                 edges=((first, True), (first + PULSE_NS, False))), True, node="D1")),
                (lane, CheckCase("edge_rise_in_fall", model.Case(corner, vcc, -1, dynamic, edges=((first, True),)), True, node="D2")),
            ]
        return found

    def known_cases(self, keys):
        """The cases named by (lane, case, sample), as cases() and sample_cases() make them."""
        found = []
        for lane, name, sample in keys:
            made = self.sample_cases([lane]) if sample >= 0 else self.cases([lane], [lane])
            found += [(at, check) for at, check in made if check.name == name and check.sample == sample]
        return found

    def all_cases(self, row):
        return self.cases(self.ramp_corners(row), self.edge_corners(row)) + self.sample_cases(self.sample_corners(row))

    def run(self, candidate, cases=None):
        """Each case's verdict and, for an edge, the time from its middle to DET at half the
        supply; cases of like length run together."""
        data = space.sizing_data(self.base, candidate, self.cset_units)
        circuit = half_circuit(sizing.parse(data, "candidate"))
        cases = self.cases() if cases is None else cases
        order = sorted(range(len(cases)), key=lambda index: (_end_ns(cases[index][1]), index))
        groups = []
        for index in order:
            if groups and _end_ns(cases[index][1]) <= GROUP_SPREAD * _end_ns(cases[groups[-1][0]][1]):
                groups[-1].append(index)
            else:
                groups.append([index])
        results = [None] * len(cases)
        for group in groups:
            for index, result in zip(group, self._run(circuit, candidate, [cases[index] for index in group])):
                results[index] = result
        return results

    def _run(self, circuit, candidate, cases):
        held = []
        couplings = {"CSET": [], "CRST": [], "CCM": []}
        for lane, check in cases:
            corner = check.case.corner
            vdd = corner["vdd"]
            values = {"VDDH": vdd, "VSSH": 0.0, "SET1_R": 0.0, "SET2_R": vdd}
            values.update({node: self.bias[node][lane] for node in model.HELD_BIAS})
            held.append([values[node] for node in circuit.held])
            unit_f = float(self.passives[corner["name"]]["mim_unit_ff"]) * 1e-15
            couplings["CSET"].append(self.cset_units * unit_f)
            couplings["CRST"].append(self.cset_units * unit_f)
            couplings["CCM"].append(self.cset_units * candidate.ccm_m * unit_f)
        lanes = Lanes(circuit, self.tables, [check.case.corner for _, check in cases], held, couplings_f=couplings)
        if any(check.sample >= 0 for _, check in cases):
            lanes.threshold_shift_v = self.threshold_shifts(circuit, cases)
        solved = lanes.settle(np.array([_half_guess(check.case.corner["vdd"]) for _, check in cases]))
        lanes.follow_capacitance = True
        lanes.newton_steps = CHECK_NEWTON_STEPS
        end_ns = max(_end_ns(check) for _, check in cases)
        time_ns = np.arange(0.0, end_ns + 1e-9, CHECK_STEP_PS * 1e-3)
        plates = np.stack([check.case.plates(time_ns) for _, check in cases], axis=1)
        # each case is judged on its own node: DET for a ramp, the detector's own output for an edge
        judged = np.array([circuit.unknown.index(check.node) for _, check in cases])
        columns = np.arange(len(cases))
        wave = np.zeros((len(time_ns), len(cases)))
        wave[0] = solved[columns, judged]
        for index in range(1, len(time_ns)):
            solved = lanes.step(solved, CHECK_STEP_PS * 1e-12, plates[index] - plates[index - 1])
            wave[index] = solved[columns, judged]
        results = []
        for column, (lane, check) in enumerate(cases):
            half = 0.5 * check.case.corner["vdd"]
            above = wave[:, column] > half
            width_ns = _longest_run(above) * CHECK_STEP_PS * 1e-3
            detected = width_ns >= (EDGE_WIDTH_NS if check.detect else DETECTION_WIDTH_NS)
            delay = None
            if check.detect and detected:
                edge_middle = check.case.edges[-1][0] + model.EDGE_NS / 2
                crossing = model.crossing_ns(time_ns, wave[:, column], half, after_ns=edge_middle - model.EDGE_NS)
                delay = None if crossing is None else crossing - edge_middle
            results.append({"corner": check.case.corner["name"], "case": check.name, "sample": check.sample,
                            "slew_vns": check.case.slew_vns, "passed": detected == check.detect,
                            "det_high_ns": width_ns, "delay_ns": delay})
        return results


def _end_ns(check):
    """A ramp runs until AFTER_NS past its end, but no longer than CHECK_SPAN_NS from its
    start; an edge runs until AFTER_NS past its end."""
    case = check.case
    if case.edges:
        return case.edges[-1][0] + model.EDGE_NS + AFTER_NS
    return min(model.RAMP_START_NS + model.SWING_V / case.slew_vns + AFTER_NS, model.RAMP_START_NS + CHECK_SPAN_NS)


def _longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


# the direction in which each axis makes a case of the check easier to hold; an axis
# left out is taken to matter in either direction, and an axis of the other decision
# node (None) not at all
SET1_SIDE = {"iup_fingers": None, "set2_pull_down_um": None}
SET2_SIDE = {"idwn_fingers": None, "set1_pull_up_um": None}
ROBUST = {
    "ramp_rise": {"idwn_fingers": 1, "set1_pull_up_um": 1, "mirror_k": -1, **SET1_SIDE},
    "ramp_fall": {"iup_fingers": 1, "set2_pull_down_um": 1, "mirror_k": -1, **SET2_SIDE},
    "edge_fall": {"mirror_k": 1, "idwn_fingers": -1, "set1_pull_up_um": -1, **SET1_SIDE},
    "edge_fall_in_rise": {"mirror_k": 1, "idwn_fingers": -1, "set1_pull_up_um": -1, **SET1_SIDE},
    "edge_rise": {"mirror_k": 1, "iup_fingers": -1, "set2_pull_down_um": -1, **SET2_SIDE},
    "edge_rise_in_fall": {"mirror_k": 1, "iup_fingers": -1, "set2_pull_down_um": -1, **SET2_SIDE},
}


def dominated(candidate, failed, case):
    """Whether a candidate is no easier than one that failed a case of the check: equal on
    every axis that matters either way, and no further on the others in the direction
    that helps."""
    directions = ROBUST[case]
    for axis in AXES:
        mine, theirs = getattr(candidate, axis), getattr(failed, axis)
        direction = directions.get(axis, 0)
        if direction is None:
            continue
        if direction == 0 and mine != theirs:
            return False
        if direction > 0 and mine > theirs:
            return False
        if direction < 0 and mine < theirs:
            return False
    return True


def pick(rows, margin):
    """The row of least cost that holds every row by the margin asked for; None if none."""
    fitting = [row for row in rows if row.holds(margin)]
    if not fitting:
        return None
    return min(fitting, key=lambda row: row.cost())


def best_missing(rows, margin):
    """The row that comes nearest: checked first, then fewest misses, then the
    greatest least margin, then cost."""
    if not rows:
        raise SearchError("no candidate to choose from")
    return min(rows, key=lambda row: (not row.checked, len(row.misses(margin)), -row.least_margin, row.cost()))
