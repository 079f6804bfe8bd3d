import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
HOLD_COLUMNS = ("cmti_high_rise_vns", "cmti_high_fall_vns", "cmti_low_rise_vns", "cmti_low_fall_vns",
                "cmti_static_vns", "iq_ua", "x_excursion_v")


class ReportError(Exception):
    pass


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def run_order(name):
    sample = re.fullmatch(r"(.*)_sample_(\d+)", name)
    return (1, sample.group(1), int(sample.group(2))) if sample else (0, name, 0)


def table(folder, columns):
    """A markdown table of the figures that each run folder's post.log holds."""
    runs = sorted((path for path in Path(folder).iterdir() if path.is_dir()), key=lambda path: run_order(path.name))
    if not runs:
        raise ReportError(f"{folder} holds no run folders")
    lines = ["| Run | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        values = figures(log)
        missing = [name for name in columns if name not in values]
        if missing:
            raise ReportError(f"{log} has no {', '.join(missing)}")
        lines.append(f"| {run.name} | " + " | ".join(values[name] for name in columns) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.report")
    parser.add_argument("bench", choices=["hold"])
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(table(arguments.folder, HOLD_COLUMNS))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
