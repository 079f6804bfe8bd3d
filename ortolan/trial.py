import argparse
import json
import sys
from pathlib import Path

from ortolan.compare import CompareError, simulated

STATES = ("high", "low")
POLARITIES = ("rise", "fall")


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
        found["corners"], found["target"], found["generator"], found["held"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: not a summary of ortolan size ({error})") from None
    return found


def table(summary, folder, corners):
    """Predicted figures of a sized target beside the hold and trip-slew benches at each corner."""
    lines = [
        "## Second target",
        "",
        f"The target {summary['target']} was sized by `{summary['generator']}` into build/, "
        f"{'holding every row' if summary['held'] else 'holding not every row'} by its margin. "
        "The sizing was netlisted from the schematics and run in the hold and trip-slew benches. "
        "The prediction is the screen's quasi-static slew of each polarity, an upper bound on the trip "
        "slew, which the lag at the start of a ramp can bring lower.",
        "",
        "| Corner | iq uA predicted | iq uA hold | rise V/ns predicted | rise V/ns trip-slew | fall V/ns predicted "
        "| fall V/ns trip-slew | cmti_static V/ns hold |",
        "|---|--:|--:|--:|--:|--:|--:|--:|",
    ]
    for corner in corners:
        if corner not in summary["corners"]:
            raise CompareError(f"the summary holds no corner {corner}")
        predicted = summary["corners"][corner]
        where = Path(folder) / corner
        trips = {polarity: min(simulated(where, f"trip_{state}_{polarity}_vns", "tripslew") for state in STATES)
                 for polarity in POLARITIES}
        lines.append(
            f"| {corner} | {predicted['iq_ua']:.0f} | {simulated(where, 'iq_ua', 'hold'):.0f} "
            f"| {predicted['quasi_rise_vns']:.0f} | {trips['rise']:.0f} | {predicted['quasi_fall_vns']:.0f} "
            f"| {trips['fall']:.0f} | {simulated(where, 'cmti_static_vns', 'hold'):.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.trial")
    parser.add_argument("summary")
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        print(table(read_summary(arguments.summary), arguments.folder, arguments.corners), end="")
    except CompareError as error:
        print(f"ortolan.trial: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
