import argparse
import json
import sys
from pathlib import Path

from ortolan import tables, target as targets
from ortolan.compare import CompareError, read_figures

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ccls_rx.limits.toml"


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
        found["corners"], found["target"], found["generator"], found["held"], found["misses"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: not a summary of ortolan size ({error})") from None
    return found


def corner_of(target, name):
    """One corner of a target's search, by name."""
    for corner in targets.corners(target):
        if corner["name"] == name:
            return corner
    raise CompareError(f"{target.path}: the target has no corner {name}")


def simulation_point(target, name, limits=LIMITS, vcc=False):
    """Arguments of signoff sim that run a corner of the target: the corner of the limits
    file of that name, or else one of the same process and passive corners with the
    target's supply and temperature set beside it; with vcc, VCC at both ends of the
    supply span too."""
    corner = corner_of(target, name)
    every = tables.limits_corners(limits)
    passives = ("res", "cap")
    same = [found for found in every
            if found["process"] == corner["process"] and all(found.get(key) == corner.get(key) for key in passives)]
    if not same:
        raise CompareError(f"{limits}: no corner of process {corner['process']} to run {name} beside")
    ends = ["--at", "vddl=" + ",".join(f"{value:g}" for value in sorted(set(target.supply_v)))] if vcc else []
    exact = [found for found in same if found["name"] == name
             and abs(found["vdd"] - corner["vdd"]) < 1e-9 and abs(found["temp"] - corner["temp"]) < 1e-9]
    if exact:
        return ["--corner", name] + ends
    return ["--corner", same[0]["name"], "--at", f"temp={corner['temp']:g}", "--at", f"vdd={corner['vdd']:g}"] + ends


def _one(figures, path, name, condition=None):
    """The one value of a figure in a printout; under a condition, the one printed with it."""
    values = figures.get(name, [])
    if condition is not None:
        values = [(found, value) for found, value in values if condition in found.split(",")]
    if len(values) != 1:
        raise CompareError(f"{path}: {name}{' at ' + condition if condition else ''} printed {len(values)} times, expected once")
    return values[0][1]


def _each(figures, path, name, conditions):
    return [_one(figures, path, name, condition) for condition in conditions]


def _hold(where):
    path = where / "hold.txt"
    figures = read_figures(path)
    return {"iq": _one(figures, path, "iq_ua"), "cmti": _one(figures, path, "cmti_static_vns")}


def _transfer(where, vcc):
    """The worst delay, cmti_dynamic and missed edges over the VCC ends."""
    path = where / "transfer.txt"
    figures = read_figures(path)
    return {"delay": max(_each(figures, path, "delay_ns", vcc)), "dynamic": min(_each(figures, path, "cmti_dynamic_vns", vcc)),
            "missed": max(_each(figures, path, "pwm_missed_edges", vcc))}


def _cell(values, key, form):
    return "-" if values is None else format(values[key], form)


def table(summary, folder, corners, title="Second target"):
    """A sized target's hold and transfer rows on the schematic at each corner asked for,
    beside the screen's iq and quasi-static slews."""
    target = targets.load(summary["target"])
    vcc = [f"vddl={value:g}" for value in sorted(set(target.supply_v))]
    lines = [
        f"## {title}",
        "",
        f"The target {summary['target']} was sized by `{summary['generator']}`. "
        + ("The sizing holds every row by the target's margins. " if summary["held"] else
           "No candidate held every row by the target's margins, so the best found was written instead; it misses "
           + "; ".join(summary["misses"]) + ". ")
        + "The sizing was netlisted from the schematics and run in the sign-off's hold and transfer benches "
        "(`signoff sim ... --schematic`) at the corners below, with VCC at both ends of the supply span. "
        "The prediction is the screen's iq and its quasi-static slew of each polarity, the slew at which "
        "the residual of a ramp moves a decision node to its threshold.",
        "",
        "| Corner | iq uA predicted | iq uA hold | rise V/ns predicted | fall V/ns predicted | cmti_static V/ns hold "
        "| delay ns transfer | cmti_dynamic V/ns transfer | pwm_missed_edges | Rows |",
        "|---|--:|--:|--:|--:|--:|--:|--:|--:|---|",
    ]
    misses = []
    for corner in corners:
        if corner not in summary["corners"]:
            raise CompareError(f"the summary holds no corner {corner}")
        predicted = summary["corners"][corner]
        where = Path(folder) / corner
        # a run that timed out or printed nothing is a miss of every row it judges
        measured = {}
        for bench, read in (("hold", lambda: _hold(where)), ("transfer", lambda: _transfer(where, vcc))):
            try:
                measured[bench] = read()
            except CompareError as error:
                measured[bench] = None
                misses.append(f"no {bench} figures at {corner} ({error})")
        hold, transfer = measured["hold"], measured["transfer"]
        failed = []
        if hold is not None:
            failed += [row for row, bad in (("iq", hold["iq"] > target.iq_ua), ("cmti_static", hold["cmti"] < target.cmti_vns))
                       if bad]
        if transfer is not None:
            failed += [row for row, bad in (("delay", transfer["delay"] > target.delay_ns),
                                           ("cmti_dynamic", transfer["dynamic"] < target.cmti_dynamic_vns),
                                           ("pwm_missed", transfer["missed"] > 0)) if bad]
        misses += [f"{row} at {corner}" for row in failed]
        verdict = [f"missed: {', '.join(failed)}"] if failed else []
        verdict += [f"{bench} not measured" for bench in ("hold", "transfer") if measured[bench] is None]
        lines.append(
            f"| {corner} | {predicted['iq_ua']:.0f} | {_cell(hold, 'iq', '.0f')} | {predicted['quasi_rise_vns']:.0f} "
            f"| {predicted['quasi_fall_vns']:.0f} | {_cell(hold, 'cmti', '.0f')} | {_cell(transfer, 'delay', '.3f')} "
            f"| {_cell(transfer, 'dynamic', '.0f')} | {_cell(transfer, 'missed', '.0f')} | {'; '.join(verdict) or 'held'} |")
    lines += ["", f"The rows are the target's: cmti_static at least {target.cmti_vns:g} V/ns, iq at most "
              f"{target.iq_ua:g} uA, delay at most {target.delay_ns:g} ns, cmti_dynamic at least "
              f"{target.cmti_dynamic_vns:g} V/ns and no missed edge. "
              + (f"{len(corners)} corners of {len(corners)} hold every row." if not misses else
                 "Missed: " + "; ".join(misses) + ".")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.trial")
    commands = parser.add_subparsers(dest="command", required=True)
    at = commands.add_parser("at", help="print the signoff sim arguments that run one corner of a target")
    at.add_argument("target")
    at.add_argument("corner")
    at.add_argument("--vcc", action="store_true", help="also VCC at both ends of the supply span")
    report = commands.add_parser("table", help="the hold and transfer rows of a sized target at its corners")
    report.add_argument("summary")
    report.add_argument("folder")
    report.add_argument("corners", nargs="+")
    report.add_argument("--title", default="Second target")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "at":
            print(" ".join(simulation_point(targets.load(arguments.target), arguments.corner, vcc=arguments.vcc)))
            return 0
        generator = "python3 -m ortolan.trial table " + " ".join([arguments.summary, arguments.folder, *arguments.corners])
        if arguments.title != "Second target":
            generator += f" --title '{arguments.title}'"
        print(table(read_summary(arguments.summary), arguments.folder, arguments.corners, arguments.title), end="")
        print(f"\nThis section was generated by `{generator}`; do not edit.")
    except (CompareError, targets.TargetError, tables.TableError) as error:
        print(f"ortolan.trial: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
