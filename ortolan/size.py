import json
import os
import subprocess
import sys
import time
from pathlib import Path

import yaml

from ortolan import devices, margins, search, space, target as targets
from ortolan.tables import corner_passives, temp_label

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "design" / "ccls_rx.base.yaml"
SIZING = ROOT / "design" / "ccls_rx.sizing.yaml"
REPORT = ROOT / "doc" / "reports" / "sizing.md"
TABLES = ROOT / "build" / "tables"

# the passives of a corner that the tables lack are simulated again when these change
TABLES_CODE = ROOT / "ortolan" / "tables.py"

# the interpreter that the Makefile's rule of the device tables runs
PYTHON = sys.executable

# CPU time of one run of the hold bench at tt on one core, for the cost of a sweep of the
# same grid in ngspice: signoff sim signoff/ccls_rx.toml hold --schematic --corner tt
# --samples 0 on the first sizing chosen for the default target (k 0.25, IDWN 20 uA,
# mirrors at half width, MB1P 4 um)
HOLD_RUN_S = 20.3

# the least supply of every comparison of the model with the benches (doc/reports/margins.md)
COMPARED_SUPPLY_V = 1.6


class SizeError(Exception):
    pass


def load_base(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: base file not found")
    try:
        base = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizeError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(base, dict):
        raise SizeError(f"{path}: expected a mapping at the top level")
    try:
        space.check_base(base, str(path))
    except space.SpaceError as error:
        raise SizeError(str(error)) from None
    return base


class Inputs:
    """What the search reads: target, base, corners and the device tables."""

    def __init__(self, target, base, tables, passives, mismatch, corners, base_path=BASE):
        self.target = target
        self.base = base
        self.base_path = Path(base_path)
        self.tables = tables
        self.passives = passives
        self.mismatch = mismatch
        self.corners = corners

        # the capacitor array is counted in units of the typical corner
        self.typical = next((corner["name"] for corner in corners if corner["process"] == "tt" and "res" not in corner), "tt")
        try:
            unit_ff = float(passives[self.typical]["mim_unit_ff"])
        except (KeyError, TypeError, ValueError):
            raise SizeError(f"passives hold no MIM unit at {self.typical}: run make tables") from None
        self.cset_units = space.capacitor_units(target.capacitor_ff, unit_ff)
        self.unit_ff = unit_ff


def table_command(points, base_path, tables_folder, jobs):
    """make with the Makefile's rule of the device tables, for every table of the points:
    make builds those that are missing or older than what they are built from."""
    folder = Path(tables_folder).resolve()
    outs = [str(folder / flavour / f"{process}_{temp_label(temp_c)}.npz")
            for process, temp_c in points for flavour in devices.FLAVOURS]
    return ["make", "-C", str(ROOT), "--no-print-directory", f"-j{jobs}", "tables-at", f"PYTHON={PYTHON}",
            f"BASE={Path(base_path).resolve()}", f"TABLE_DIR={folder}", "TABLES_AT=" + " ".join(outs)]


def build_tables(points, base_path, tables_folder, jobs):
    """Build each device table of the points that is missing or out of date, up to jobs at
    once; make prints each command as it starts and nothing where every table is current."""
    sys.stdout.flush()
    result = subprocess.run(table_command(points, base_path, tables_folder, jobs), stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise SizeError(f"device tables not built (make exited with {result.returncode}): {result.stderr.strip()[-2000:]}")


def read_inputs(target_path, base_path=BASE, tables_folder=TABLES, jobs=None, generator="python3 -m ortolan size"):
    target = targets.load(target_path)
    base = load_base(base_path)
    corners = targets.corners(target)
    folder = Path(tables_folder)
    points = margins.points(corners)
    build_tables(points, base_path, folder, jobs or os.cpu_count() or 1)
    tables = devices.load(folder, points)
    passives = corner_passives(base_path, corners, folder, generator, (Path(base_path), TABLES_CODE))
    mismatch = devices.read_json(folder / "mismatch.json", "mismatch")
    return Inputs(target, base, tables, passives, mismatch, corners, base_path)


def screen_margins(row, target):
    """Margin of each quasi-static row: predicted over limit for a least, limit over
    predicted for a most."""
    figures = row.figures
    quasi = min(figures["quasi_rise_vns"].min(), figures["quasi_fall_vns"].min())
    residual = min(figures["residual_3sigma_rise_vns"].min(), figures["residual_3sigma_fall_vns"].min())
    row.margins = {
        "iq": target.iq_ua / row.iq_ua,
        "cmti_quasi_static": quasi / target.cmti_vns,
        "cmti_residual_3sigma": residual / target.cmti_vns,
    }
    row.required = {name: target.asked(name) for name in row.margins}


def stages(grid):
    """The grid once for each width of the compensation input stage, narrowest first."""
    return [{**grid, "input_scale": (scale,)} for scale in sorted(grid["input_scale"])]


def run_search(inputs, grid=space.GRID, checked=search.CHECKED_CANDIDATES):
    """Walk the grid with the narrowest compensation input stage first, and with a wider
    one only where no candidate that the walk checks holds; a wider stage buys a few microamps of iq with
    twice the stage and its decoupling. Returns every row walked, the chosen one and the
    checker of the last walk."""
    walked = []
    for stage in stages(grid):
        rows, chosen, checker = walk(inputs, stage, checked)
        walked += rows
        if chosen is not None:
            break
    return walked, chosen, checker


def walk(inputs, grid, checked=search.CHECKED_CANDIDATES):
    """Screen every candidate, then check the cheapest that the screen passes, in order of
    cost, until one holds or the count runs out. Returns every row and the chosen one."""
    target = inputs.target
    screen = search.Screen(inputs.base, inputs.tables, inputs.passives, inputs.mismatch, inputs.corners, inputs.cset_units)
    rows = screen.evaluate(grid)
    for row in rows:
        screen_margins(row, target)
    passing = sorted((row for row in rows if not row.screen_misses(target.margin)), key=lambda row: row.cost())
    checker = search.Check(inputs.base, inputs.tables, inputs.passives, inputs.corners, inputs.cset_units, target,
                           inputs.mismatch, screen.bias)
    chosen = None
    failures = []
    walked = []

    # cases that failed an earlier candidate run first, alone, so that a candidate that
    # fails one of them costs a few lanes
    known = []
    lanes = {corner["name"]: lane for lane, corner in enumerate(inputs.corners)}
    for row in passing:
        if len(walked) == checked:
            break
        if any(search.dominated(row.candidate, failed, case) for failed, case in failures):
            row.skipped = True
            continue
        walked.append(row)
        row.checked = True
        if known:
            row.checks = checker.run(row.candidate, checker.known_cases(known))
            if not all(check["passed"] for check in row.checks):
                failures += [(row.candidate, check["case"]) for check in row.checks if not check["passed"]]
                continue
        row.checks = checker.run(row.candidate, checker.all_cases(row))
        delays = [check["delay_ns"] for check in row.checks if check["delay_ns"] is not None]
        if delays:
            row.margins["delay_to_det"] = target.delay_ns / max(delays)
            row.required["delay_to_det"] = target.asked("delay_to_det")
        if row.holds(target.margin):
            chosen = row
            break
        failed = [check for check in row.checks if not check["passed"]]
        failures += [(row.candidate, check["case"]) for check in failed]
        for check in failed[:search.KNOWN_PER_CANDIDATE]:
            key = (lanes[check["corner"]], check["case"], check["sample"])
            if key not in known:
                known.append(key)
    if chosen is None and not passing:
        for row in sorted(rows, key=lambda row: (-row.least_margin, row.cost()))[:1]:
            row.checks = checker.run(row.candidate, checker.all_cases(row))
            row.checked = True
    return rows, chosen, checker


def generated_sizing(inputs, row, generator, misses=()):
    data = space.sizing_data(inputs.base, row.candidate, inputs.cset_units)
    header = [
        f"# Generated by {generator}; do not edit. The target is {inputs.target.path}",
        f"# and the hand-written base {_shown_path(inputs.base_path)}; the search chose {row.candidate.label()}.",
    ]
    if misses:
        header.append("# No candidate held every row; this is the best found, and it misses:")
        header += [f"#   {line}" for line in misses]
    return "\n".join(header) + "\n" + yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=120)


def _shown_path(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _figure(value, digits=0):
    return "-" if value is None else f"{value:.{digits}f}"


def report(inputs, rows, chosen, checker, seconds, generator, second_tables=()):
    target = inputs.target
    shown = chosen if chosen is not None else search.best_missing(rows, target.margin)
    lines = [
        "# Sizing of ccls_rx",
        "",
        f"Generated by `{generator}` from the target {target.path} and the base file {_shown_path(inputs.base_path)}; do not edit.",
        "",
        "## Target",
        "",
        "| Key | Value |",
        "|---|---|",
        f"| cmti_vns | {target.cmti_vns:g} |",
        f"| supply_v | {target.supply_v[0]:g} to {target.supply_v[1]:g} |",
        f"| temperature_c | {target.temperature_c[0]:g} to {target.temperature_c[1]:g} |",
        f"| capacitor_ff | {target.capacitor_ff:g} ({inputs.cset_units} units of {inputs.unit_ff:.2f} fF at {inputs.typical}) |",
        f"| cmti_dynamic_vns | {target.cmti_dynamic_vns:g} |",
        f"| delay_ns | {target.delay_ns:g} |",
        f"| iq_ua | {target.iq_ua:g} |",
        "",
        "## Corners",
        "",
        "The corners are made from the target's spans." + (
            f" The supply span reaches below {COMPARED_SUPPLY_V:g} V, the least supply at which the screen has been "
            "compared with the benches." if min(target.supply_v) < COMPARED_SUPPLY_V else ""),
        "",
        "| Corner | Process | Supply V | Temperature C | Resistor and capacitor |",
        "|---|---|--:|--:|---|",
    ]
    lines += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {corner.get('res', 'typical')} |"
              for corner in inputs.corners]
    lines += [
        "",
        "## Margins asked",
        "",
        "A row for which the target gives no margin asks the default, the model's measured error for its kind of figure.",
        "",
        "| Row | Kind of figure | Measured error | Default | Asked | From | Measured by |",
        "|---|---|---|--:|--:|---|---|",
    ]
    lines += [f"| {row} | {allowance.figure} | {allowance.error} | {allowance.default:g} | {getattr(target, allowance.key):g} "
              f"| {'target' if allowance.key in target.given_margins else 'default'} | {allowance.run} |"
              for allowance in targets.ALLOWANCES for row in allowance.rows]
    lines += [
        "",
        "## Search",
        "",
        f"The search screened {len(rows)} candidates of the grid at {len(inputs.corners)} corners and checked "
        f"{sum(row.checked for row in rows)} of them in transient, in {seconds:.1f} s of CPU. It walks the grid with the "
        f"compensation input stage of the base file first, and with a wider stage only where none of the "
        f"{search.CHECKED_CANDIDATES} cheapest candidates that it checks with the narrower holds.",
    ]
    if chosen is None:
        lines += ["", f"No candidate holds every row by {target.margin:g}. The best found is {shown.candidate.label()}, "
                  "and the sizing file was left as it was. It misses:", ""]
        lines += [f"- {line}" for line in shown.misses(target.margin)]
    else:
        lines += ["", f"Chosen: {chosen.candidate.label()}. Its predicted iq is {chosen.iq_ua:.0f} uA at the worst corner "
                  f"and its area estimate {chosen.area_um2:.0f} um2."]
    lines += ["", "| Row | Least margin | Asked |", "|---|--:|--:|"]
    lines += [f"| {name} | {value:.2f} | {shown.required.get(name, target.margin):g} |"
              for name, value in sorted(shown.margins.items())]

    lines += ["", "## Margins at every corner", "",
              "Quasi-static figures of the screen: iq, the decision thresholds in percent of the supply, and the slew at which "
              "the residual, nominal and with copy and mirror three sigma apart, moves a decision node to its threshold "
              "within the ramp.", "",
              "| Corner | iq uA | thr SET1 % | thr SET2 % | rise V/ns | fall V/ns | 3-sigma rise V/ns | 3-sigma fall V/ns |",
              "|---|--:|--:|--:|--:|--:|--:|--:|"]
    table = {corner["name"]: {name: float(values[lane]) for name, values in shown.figures.items()}
             for lane, corner in enumerate(inputs.corners)}
    for name, figures in table.items():
        lines.append(f"| {name} | {figures['iq_ua']:.0f} | {figures['threshold_set1_pct']:.0f} | {figures['threshold_set2_pct']:.0f} "
                     f"| {figures['quasi_rise_vns']:.0f} | {figures['quasi_fall_vns']:.0f} "
                     f"| {figures['residual_3sigma_rise_vns']:.0f} | {figures['residual_3sigma_fall_vns']:.0f} |")

    if shown.checked:
        slew = target.margin * target.cmti_vns
        lines += ["", "## Transient check", "",
                  f"One receiver path with the front of the other and the compensation stage. Ramps of {slew:g} V/ns must "
                  f"leave DET below half the supply, or above it for less than {search.DETECTION_WIDTH_NS:g} ns, at the "
                  f"corners of least quasi-static slew, single edges of {min(target.supply_v):g} V "
                  f"(the least VCC), at rest and inside ramps of {target.margin * target.cmti_dynamic_vns:g} V/ns, must hold "
                  f"the output of their detector above half the supply for {search.EDGE_WIDTH_NS:g} ns at the corners where "
                  f"an edge brings least charge over what its decision node needs, and ramps of {search.SAMPLE_LEAST_VNS:g} V/ns must leave DET low in {search.SAMPLES} mismatch "
                  "samples at the corners at the top of both spans. The delay runs from the middle of the edge to DET at "
                  "half the supply; the latch and output buffer are not in it.", "",
                  "| Corner | Case | Sample | Verdict | DET high ns | Delay to DET ns |", "|---|---|--:|---|--:|--:|"]
        for check in shown.checks:
            sample = "-" if check.get("sample", -1) < 0 else str(check["sample"] + 1)
            lines.append(f"| {check['corner']} | {check['case']} | {sample} | {'held' if check['passed'] else 'missed'} "
                         f"| {check['det_high_ns']:.2f} | {_figure(check['delay_ns'], 3)} |")

    runs = len(rows) * len(inputs.corners)
    lines += ["", "## Cost against a sweep", "",
              f"A sweep of the same grid in ngspice would run the hold bench once for each candidate at each corner, "
              f"{runs} runs, without mismatch samples. At {HOLD_RUN_S:.1f} s of CPU for one hold run at tt on one "
              f"core (a sizing of the default target with k 0.25 and IDWN 20 uA), that is "
              f"{runs * HOLD_RUN_S / 3600:.0f} hours of CPU, against {seconds:.1f} s for the search."]
    for text in second_tables:
        lines += ["", text.rstrip()]
    return "\n".join(lines) + "\n"


def summary(inputs, rows, chosen, generator):
    """The chosen or best row as plain data."""
    target = inputs.target
    shown = chosen if chosen is not None else search.best_missing(rows, target.margin)
    return {
        "generator": generator,
        "target": target.path,
        "held": chosen is not None,
        "candidate": shown.candidate.as_dict(),
        "iq_ua": shown.iq_ua,
        "area_um2": shown.area_um2,
        "margins": shown.margins,
        "misses": shown.misses(target.margin),
        "corners": {corner["name"]: {name: float(values[lane]) for name, values in shown.figures.items()}
                    for lane, corner in enumerate(inputs.corners)},
        "checks": shown.checks,
    }


def main(arguments):
    started = time.process_time()
    generator = f"python3 -m ortolan size {arguments.target}"
    if Path(arguments.base).resolve() != BASE:
        generator += f" --base {arguments.base}"
    inputs = read_inputs(arguments.target, arguments.base, arguments.tables, arguments.jobs, generator)
    second = []
    for name in arguments.second_table or ():
        path = Path(name)
        if not path.is_file():
            raise SizeError(f"{path}: table of the second target not found")
        second.append(path.read_text())
    rows, chosen, checker = run_search(inputs)
    seconds = time.process_time() - started
    target = inputs.target
    print(f"{len(rows)} candidates screened at {len(inputs.corners)} corners, "
          f"{sum(row.checked for row in rows)} checked in transient, {seconds:.1f} s of CPU")
    out = Path(arguments.report)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(inputs, rows, chosen, checker, seconds, generator, second))
    print(f"wrote {out}")
    if arguments.json:
        out = Path(arguments.json)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(summary(inputs, rows, chosen, generator), indent=1) + "\n")
        print(f"wrote {out}")
    if chosen is None:
        best = search.best_missing(rows, target.margin)
        print(f"no sizing holds every row by {target.margin:g}; best found: {best.candidate.label()}")
        for line in best.misses(target.margin):
            print(f"miss: {line}")
        if arguments.best:
            out = Path(arguments.best)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(generated_sizing(inputs, best, generator, best.misses(target.margin)))
            print(f"wrote the best sizing found to {out}")
        return 2
    print(f"chosen: {chosen.candidate.label()}")
    for name, value in sorted(chosen.margins.items()):
        print(f"margin {name}: {value:.2f}")
    out = Path(arguments.sizing_out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(generated_sizing(inputs, chosen, generator))
    print(f"wrote {out}")
    return 0
