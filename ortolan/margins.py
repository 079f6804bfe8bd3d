import json
import math
import time
from pathlib import Path

import numpy as np

from ortolan import devices, model
from ortolan.tables import TableError, limits_corners
from ortolan.engine import ModelError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ccls_rx.limits.toml"
TABLES = ROOT / "build" / "tables"

STATES = ("high", "low")
POLARITIES = {"rise": 1, "fall": -1}
GLITCH_SLEW_VNS = 20.0
DELAY_VCC_V = (1.6, 1.98)
SIGMA_COUNT = 3.0
THRESHOLD_STEPS = 40
REFINE_STEPS = 3
MISMATCH_DENSITY_UA_PER_UM = 20.0
ASSERTED = 0.5

# the figures of the specification that the model predicts, with their limits
CMTI_LEAST_VNS = 20.0
DELAY_MOST_NS = 2.5
IQ_MOST_UA = 300.0


def corners(path=LIMITS):
    try:
        found = limits_corners(path)
    except TableError as error:
        raise ModelError(str(error)) from None
    for corner in found:
        corner["temp"] = float(corner["temp"])
    return found


def points(found):
    return sorted({(corner["process"], corner["temp"]) for corner in found})


def switching_v(tables, corner, sizing, cell, pull_up, pull_down):
    """Input level at which a static inverter's output sits at half the supply."""
    up = sizing.device(cell, pull_up)
    down = sizing.device(cell, pull_down)
    rows = [tables.row(corner["process"], corner["temp"], d.model, d.l_um, d.w_um, d.nf) for d in (up, down)]
    return float(devices.inverter_threshold_v(tables, corner["vdd"], rows[0], up.w_um, rows[1], down.w_um, THRESHOLD_STEPS))


def _peak(wave, after, time_ns, upward=True):
    window = wave[time_ns >= after]
    return float(window.max() if upward else window.min())


def _width_ns(time_ns, wave, level, after_ns, above=True):
    start = model.crossing_ns(time_ns, wave, level, rising=above, after_ns=after_ns)
    if start is None:
        return 0.0
    end = model.crossing_ns(time_ns, wave, level, rising=not above, after_ns=start)
    return (end if end is not None else float(time_ns[-1])) - start


def trip_vns(slews, flipped):
    """Highest slew held below the least slew that flipped; 0 if the least flipped, the top if none."""
    for index, value in enumerate(flipped):
        if value:
            return 0.0 if index == 0 else slews[index - 1]
    return slews[-1]


def worst(entries, key, lowest=True):
    """The entry whose key is least (or greatest), the first of equals."""
    if not entries:
        raise ModelError("no case to pick a worst from")
    chosen = entries[0]
    for entry in entries[1:]:
        if (entry[key] < chosen[key]) if lowest else (entry[key] > chosen[key]):
            chosen = entry
    return chosen


def pair_sigma(mismatch, sizing, cell, names, density_ua_per_um):
    """Gate-voltage spread (one sigma) between two devices that share a gate voltage,
    from the kit's spread of each device at the nearest tabulated current density."""
    total = 0.0
    for name in names:
        device = sizing.device(cell, name)
        try:
            sigma = devices.spread_v(mismatch, device.model, device.l_um, device.w_um, device.nf, density_ua_per_um)
        except TableError as error:
            raise ModelError(f"{cell}.{name}: {error}") from None
        total += sigma ** 2
    return math.sqrt(total)


def spare_a(tables, corner, sizing, lanes, solved, lane, side, threshold_v):
    """Current that a decision node can still take before it reaches its gate's threshold."""
    unknown = lanes.circuit.unknown
    vdd = corner["vdd"]
    held = dict(zip(lanes.circuit.held, lanes.held_v[lane]))
    if side == "set1":
        mirror, hold, gate = sizing.device("rx_path", "M2"), sizing.device("rx_path", "MDN"), held["NB"]
        a1 = solved[lane, unknown.index("A1")]
        drive = (vdd - a1, vdd - threshold_v)
        holding = (gate, threshold_v)
    else:
        mirror, hold, gate = sizing.device("rx_path", "M6"), sizing.device("rx_path", "MUP"), held["PB"]
        a2 = solved[lane, unknown.index("A2")]
        drive = (a2, threshold_v)
        holding = (vdd - gate, vdd - threshold_v)
    currents = []
    for device, (vgs, vds) in ((mirror, drive), (hold, holding)):
        row = tables.row(corner["process"], corner["temp"], device.model, device.l_um, device.w_um, device.nf)
        value = devices.channel(tables, np.array([row]), np.array([vgs]), np.array([vds]), np.zeros(1))[0][0]
        currents.append(value * device.w_um)
    return currents[1] - currents[0]


def limited_slew(slews, spare, extra_per_vns=0.0):
    """Least slew at which the spare current, less a part growing with the slew, runs out,
    interpolated between the slews given; the top slew if it never does."""
    margin = [value - extra_per_vns * slew for slew, value in zip(slews, spare)]
    for index, value in enumerate(margin):
        if value <= 0:
            if index == 0:
                return 0.0
            before = margin[index - 1]
            fraction = before / (before - value)
            return float(math.exp(math.log(slews[index - 1]) + fraction * math.log(slews[index] / slews[index - 1])))
    return float(slews[-1])


class Predictor:
    def __init__(self, sizing, tables_folder=TABLES, limits=LIMITS, names=None):
        self.sizing = sizing
        self.corners = corners(limits)
        if names is not None:
            chosen = [c for c in self.corners if c["name"] in names]
            if len(chosen) != len(set(names)):
                missing = sorted(set(names) - {c["name"] for c in chosen})
                raise ModelError(f"no corner {', '.join(missing)} in {limits}")
            self.corners = chosen
        folder = Path(tables_folder)
        self.tables = devices.load(folder, points(self.corners))
        self.passives = devices.read_json(folder / "passives.json", "passives")
        self.mismatch = devices.read_json(folder / "mismatch.json", "mismatch")
        self.model = model.Model(sizing, self.tables, self.passives)

    def corner_cases(self, corner, slews):
        """The named cases of one corner: a ramp of each state, polarity and slew, single
        edges at rest and inside a 20 V/ns ramp, and a burst of each kind at each VCC."""
        vdd = corner["vdd"]
        start = model.RAMP_START_NS
        inside = start + model.EDGE_IN_RAMP_NS - model.EDGE_NS / 2
        cases = {}
        for state in STATES:
            for polarity, sign in POLARITIES.items():
                for index, slew in enumerate(slews):
                    cases[f"{state}_{polarity}{index}"] = model.Case(corner, vdd, sign, slew, state=state)
        cases["edge_fall"] = model.Case(corner, vdd, edges=((start, False),))
        cases["edge_rise"] = model.Case(corner, vdd, edges=((start, True),))
        cases["edge_fall_in_rise"] = model.Case(corner, vdd, 1, GLITCH_SLEW_VNS, edges=((inside, False),))
        cases["edge_rise_in_fall"] = model.Case(corner, vdd, -1, GLITCH_SLEW_VNS, edges=((inside, True),))
        for vcc in DELAY_VCC_V:
            cases[f"set_burst_{vcc:.2f}"] = model.Case(corner, vcc, edges=model.burst(start))
            cases[f"reset_burst_{vcc:.2f}"] = model.Case(corner, vcc, state="high", reset_edges=model.burst(start))
        return cases

    def predict(self):
        chosen = self.corners
        slews = model.ramp_slews(least=5.0)
        if GLITCH_SLEW_VNS not in slews:
            slews = tuple(sorted(slews + (GLITCH_SLEW_VNS,)))

        named = [self.corner_cases(corner, slews) for corner in chosen]
        flat = [case for cases in named for case in cases.values()]
        runs = iter(self.model.run(flat))
        outcomes = [{name: next(runs) for name in cases} for cases in named]
        _, rest, iq_a = self.model.rest(chosen)
        unknown = self.model.receiver.unknown

        results = []
        brackets = {}
        for index, (corner, cases, outcome) in enumerate(zip(chosen, named, outcomes)):
            vdd = corner["vdd"]
            start = model.RAMP_START_NS
            edge_time = start + model.EDGE_NS / 2

            def wave(name, node):
                return outcome[name][1][node]

            def times(name):
                return outcome[name][0]

            def peak(name, node, upward=True):
                return 100.0 * _peak(wave(name, node), start, times(name), upward) / vdd

            glitch = slews.index(GLITCH_SLEW_VNS)
            result = {
                "corner": corner["name"],
                "vdd_v": vdd,
                "rest": {f"{node.lower()}_v": float(rest[index, unknown.index(node)]) for node in ("X", "A1", "A2", "SET1", "SET2", "XC", "PC", "NC")},
                "iq_ua": float(iq_a[index] * 1e6),
                "threshold_set1_pct": 100.0 * switching_v(self.tables, corner, self.sizing, "rx_path", "MB1P", "MB1N") / vdd,
                "threshold_set2_pct": 100.0 * switching_v(self.tables, corner, self.sizing, "rx_path", "MIP", "MIN") / vdd,
                "glitch_set1_rise20_pct": peak(f"low_rise{glitch}", "SET1"),
                "glitch_set2_fall20_pct": peak(f"low_fall{glitch}", "SET2", upward=False),
                "edge_set1_rest_pct": peak("edge_fall", "SET1"),
                "edge_set2_rest_pct": peak("edge_rise", "SET2", upward=False),
                "edge_set1_rest_width_ns": _width_ns(times("edge_fall"), wave("edge_fall", "SET1"), 0.5 * vdd, start),
                "edge_set2_rest_width_ns": _width_ns(times("edge_rise"), wave("edge_rise", "SET2"), 0.5 * vdd, start, above=False),
                "edge_set1_rise20_pct": peak("edge_fall_in_rise", "SET1"),
                "edge_set2_fall20_pct": peak("edge_rise_in_fall", "SET2", upward=False),
                "edge_sets": {name: cases[name].flipped(wave(name, "OUT"))
                              for name in ("edge_fall", "edge_rise", "edge_fall_in_rise", "edge_rise_in_fall")},
                "trip_vns": {},
                "delay_ns": {},
            }
            for state in STATES:
                for polarity in POLARITIES:
                    flipped = [cases[f"{state}_{polarity}{step}"].flipped(wave(f"{state}_{polarity}{step}", "OUT"))
                               for step in range(len(slews))]
                    value = trip_vns(slews, flipped)
                    result["trip_vns"][f"{state}_{polarity}"] = value
                    if 0 < value < slews[-1]:
                        brackets[index, state, polarity] = (value, slews[slews.index(value) + 1])
            for vcc in DELAY_VCC_V:
                delays = []
                for kind in ("set", "reset"):
                    name = f"{kind}_burst_{vcc:.2f}"
                    crossing = model.crossing_ns(times(name), wave(name, "OUT"), 0.5 * vdd, rising=kind == "set", after_ns=start)
                    delays.append(None if crossing is None else crossing - edge_time)
                result["delay_ns"][f"{vcc:.2f}"] = None if None in delays else max(delays)
            results.append(result)
        self.refine(chosen, results, brackets)
        self.static_limits(chosen, slews, results)
        return results
    def refine(self, chosen, results, brackets):
        """Trip slews again between the last slew held and the first that flipped."""
        cases = []
        for (index, state, polarity), (held, flipped) in brackets.items():
            corner = chosen[index]
            steps = np.geomspace(held, flipped, REFINE_STEPS + 2)[1:-1]
            cases += [model.Case(corner, corner["vdd"], POLARITIES[polarity], float(slew), state=state) for slew in steps]
        if not cases:
            return
        runs = self.model.run(cases)
        lane = 0
        for (index, state, polarity), (held, flipped) in brackets.items():
            steps = [held] + [case.slew_vns for case in cases[lane:lane + REFINE_STEPS]]
            outcome = [False] + [cases[lane + step].flipped(runs[lane + step][1]["OUT"]) for step in range(REFINE_STEPS)]
            lane += REFINE_STEPS
            results[index]["trip_vns"][f"{state}_{polarity}"] = trip_vns(steps + [flipped], outcome + [True])

    def ramp_trips(self, variant, slews, chosen=None):
        """Trip slew of each state and polarity at every corner, from the ramps alone."""
        chosen = self.corners if chosen is None else chosen
        keys = [(corner["name"], state, polarity) for corner in chosen for state in STATES for polarity in POLARITIES]
        cases = [model.Case(corner, corner["vdd"], POLARITIES[polarity], slew, state=state)
                 for corner in chosen for state in STATES for polarity in POLARITIES for slew in slews]
        runs = variant.run(cases)
        found = {}
        for position, (name, state, polarity) in enumerate(keys):
            lanes = range(position * len(slews), (position + 1) * len(slews))
            flipped = [cases[lane].flipped(runs[lane][1]["OUT"]) for lane in lanes]
            found.setdefault(name, {})[f"{state}_{polarity}"] = trip_vns(slews, flipped)
        return found

    def faults(self):
        """Static CMTI of the specification's faults: IUP at half width and the CCM path open."""
        slews = model.ramp_slews(least=5.0)
        variants = {
            "iup_half_width": model.Model(self.sizing, self.tables, self.passives, gains={("rx_path", "MUP"): 0.5}),
            "ccm_open": model.Model(self.sizing, self.tables, self.passives, ccm_open=True),
        }
        return {name: self.ramp_trips(variant, slews) for name, variant in variants.items()}

    def static_limits(self, chosen, slews, results):
        """Quasi-static residual and headroom of each polarity, and the trip slews with the
        copies and mirrors mismatched by 3 sigma against the receiver."""
        cases = [model.Case(corner, corner["vdd"], polarity, slew)
                 for corner in chosen for polarity in POLARITIES.values() for slew in slews]
        lanes, solved = model.quasi_static(self.model, cases)
        mismatched = self.ramp_trips(model.Model(self.sizing, self.tables, self.passives, gains=self.mismatched()), slews, chosen)
        m = self.sizing.ratios["ccm_m"]
        caps = self.sizing.capacitors
        lane = 0
        for corner, result in zip(chosen, results):
            vdd = corner["vdd"]
            cset_f = caps.cset_units * self.model.unit_ff(corner) * 1e-15
            result["static"] = {}
            for polarity in POLARITIES:
                side = "set1" if polarity == "rise" else "set2"
                threshold_v = result[f"threshold_{side}_pct"] * vdd / 100.0
                diode = "comp_input.MPD" if polarity == "rise" else "comp_input.MND"
                spare, tracking = [], []
                for slew in slews:
                    spare.append(spare_a(self.tables, corner, self.sizing, lanes, solved, lane, side, threshold_v))
                    diode_a = float(lanes.transistor_current(solved, diode)[lane])
                    tracking.append(diode_a / (m * cset_f * slew * 1e9))
                    lane += 1
                quasi = limited_slew(slews, spare)
                at = min(range(len(slews)), key=lambda index: abs(math.log(slews[index] / max(quasi, slews[0]))))
                trip = min(result["trip_vns"][f"{state}_{polarity}"] for state in STATES)
                if trip < 0.85 * quasi:
                    limit = "lag"
                elif tracking[at] < 0.9:
                    limit = "headroom"
                else:
                    limit = "residual"
                result["static"][polarity] = {
                    "quasi_static_vns": quasi,
                    "residual_3sigma_vns": min(mismatched[corner["name"]][f"{state}_{polarity}"] for state in STATES),
                    "compensation_tracking_at_50vns": float(np.interp(math.log(50.0), np.log(slews), tracking)),
                    "limit": limit,
                }

    def relative_sigma(self, cell, pair):
        """One sigma of the current ratio of two devices that share a gate voltage, at the
        density of the kit's mismatch table nearest a copy in strong inversion, at tt."""
        density = MISMATCH_DENSITY_UA_PER_UM
        device = self.sizing.device(cell, pair[1])
        row = self.tables.row("tt", 27.0, device.model, device.l_um, device.w_um, device.nf)
        grid = self.tables.grids["vgs_v"]
        currents = devices.channel(self.tables, np.full(grid.shape, row), grid, np.full(grid.shape, 0.9), np.zeros(grid.shape))[0]
        target = density * 1e-6
        index = int(np.argmax(currents >= target))
        if currents[index] < target or index == 0:
            raise ModelError(f"{device.model} l={device.l_um:g} um never reaches {density} uA per um in the tables")
        gm_per_a = (currents[index] - currents[index - 1]) / (grid[index] - grid[index - 1]) / currents[index]
        return gm_per_a * pair_sigma(self.mismatch, self.sizing, cell, pair, density)

    def mismatched(self):
        """Gains that make each copy weaker than its diode by 3 sigma of the residual that
        the copy pair and the path mirror leave together, the direction in which the
        residual lifts SET1 on a rising ramp and pulls SET2 on a falling one."""
        gains = {}
        for copies, copy_pair, mirror_pair in ((("MPS", "MPR"), ("MPD", "MPS"), ("M1", "M2")),
                                               (("MNS", "MNR"), ("MND", "MNS"), ("M5", "M6"))):
            sigma = math.hypot(self.relative_sigma("comp_input", copy_pair), self.relative_sigma("rx_path", mirror_pair))
            for name in copies:
                gains["comp_input", name] = 1 - SIGMA_COUNT * sigma
        return gains


def cases_of(results):
    """Every corner, state and polarity with its predicted trip slew and limit."""
    found = []
    for result in results:
        for state in STATES:
            for polarity in POLARITIES:
                found.append({
                    "corner": result["corner"], "state": state, "polarity": polarity,
                    "trip_vns": result["trip_vns"][f"{state}_{polarity}"],
                    "residual_3sigma_vns": result["static"][polarity]["residual_3sigma_vns"],
                    "limit": result["static"][polarity]["limit"],
                })
    return found


def misses(results):
    """Rows of the specification that a prediction does not hold."""
    found = []
    for result in results:
        name = result["corner"]
        for case, value in result["trip_vns"].items():
            if value < CMTI_LEAST_VNS:
                found.append(f"{name} {case}: static CMTI {value:.0f} V/ns, below {CMTI_LEAST_VNS:.0f}")
        for polarity, static in result["static"].items():
            if static["residual_3sigma_vns"] < CMTI_LEAST_VNS:
                found.append(f"{name} {polarity}: 3-sigma residual holds {static['residual_3sigma_vns']:.0f} V/ns, below {CMTI_LEAST_VNS:.0f}")
        for vcc, delay in result["delay_ns"].items():
            if delay is None or delay > DELAY_MOST_NS:
                shown = "no output edge" if delay is None else f"{delay:.2f} ns"
                found.append(f"{name} VCC {vcc} V: delay {shown}, above {DELAY_MOST_NS} ns")
        if result["iq_ua"] > IQ_MOST_UA:
            found.append(f"{name}: iq {result['iq_ua']:.0f} uA, above {IQ_MOST_UA:.0f}")
        for edge, sets in result["edge_sets"].items():
            if not sets:
                found.append(f"{name} {edge}: the edge alone does not set the latch (threshold)")
    return found


def table(results):
    lines = ["| corner | iq uA | thr SET1 % | thr SET2 % | glitch SET1 % | glitch SET2 % | edge SET1 % | edge SET2 % "
             "| high rise V/ns | high fall V/ns | low rise V/ns | low fall V/ns | 3-sigma rise | 3-sigma fall | limit rise | limit fall | delay 1.6 V ns | delay 1.98 V ns |",
             "|---" + "|--:" * 17 + "|"]
    for r in results:
        delays = [r["delay_ns"][key] for key in ("1.60", "1.98")]
        shown = ["-" if value is None else f"{value:.3f}" for value in delays]
        lines.append(
            f"| {r['corner']} | {r['iq_ua']:.0f} | {r['threshold_set1_pct']:.0f} | {r['threshold_set2_pct']:.0f} "
            f"| {r['glitch_set1_rise20_pct']:.0f} | {r['glitch_set2_fall20_pct']:.0f} | {r['edge_set1_rest_pct']:.0f} "
            f"| {r['edge_set2_rest_pct']:.0f} | {r['trip_vns']['high_rise']:.0f} | {r['trip_vns']['high_fall']:.0f} "
            f"| {r['trip_vns']['low_rise']:.0f} | {r['trip_vns']['low_fall']:.0f} "
            f"| {r['static']['rise']['residual_3sigma_vns']:.0f} | {r['static']['fall']['residual_3sigma_vns']:.0f} "
            f"| {r['static']['rise']['limit']} | {r['static']['fall']['limit']} | {shown[0]} | {shown[1]} |")
    return "\n".join(lines)


def main(arguments):
    from ortolan import sizing

    started = time.process_time()
    loaded = sizing.load(arguments.sizing_file)
    names = arguments.corners.split(",") if arguments.corners else None
    predictor = Predictor(loaded, arguments.tables, arguments.limits, names)
    results = predictor.predict()
    found = cases_of(results)
    least = worst(found, "trip_vns")
    least_mismatch = worst(found, "residual_3sigma_vns")
    print(table(results))
    print()
    print(f"worst static CMTI: {least['trip_vns']:.0f} V/ns at {least['corner']}, {least['state']} state, "
          f"{least['polarity']} ramp, limited by {least['limit']}")
    print(f"worst 3-sigma residual: {least_mismatch['residual_3sigma_vns']:.0f} V/ns at {least_mismatch['corner']}, "
          f"{least_mismatch['polarity']} ramp")
    faults = predictor.faults() if arguments.faults else {}
    for name, trips in faults.items():
        for corner, found in trips.items():
            shown = ", ".join(f"{case} {value:.0f}" for case, value in found.items())
            print(f"fault {name} at {corner}: static CMTI {min(found.values()):.0f} V/ns ({shown})")
    missed = misses(results)
    for line in missed:
        print(f"miss: {line}")
    seconds = time.process_time() - started
    print(f"model time: {seconds:.1f} s of CPU for {len(results)} corners")
    document = {
        "generator": f"python3 -m ortolan margins {arguments.sizing_file}",
        "sizing": str(arguments.sizing_file),
        "corners": results,
        "worst": least,
        "worst_3sigma": least_mismatch,
        "faults": faults,
        "misses": missed,
        "cpu_s": seconds,
    }
    out = Path(arguments.json)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=1) + "\n")
    print(f"wrote {out}")
    return 0
