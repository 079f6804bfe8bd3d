import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
RECOVERY = re.compile(r"^recovery_(\w+)_delay_ns$")
COLUMNS = {
    "hold": ("cmti_high_rise_vns", "cmti_high_fall_vns", "cmti_low_rise_vns", "cmti_low_fall_vns",
             "cmti_static_vns", "iq_ua", "x_excursion_v"),
    "decisions": ("set1_ramp_peak_pct", "set1_burst_peak_pct", "set2_ramp_low_pct", "set2_burst_low_pct"),
    "transfer": ("delay_set_ns", "delay_reset_ns", "pwm_missed_rest_edges", "pwm_missed_follow_edges",
                 "cmti_dynamic_rise_set_vns", "cmti_dynamic_rise_reset_vns", "cmti_dynamic_fall_set_vns",
                 "cmti_dynamic_fall_reset_vns", "detector1_edges", "detector2_edges", "recovery_missed_cases"),
}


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


def recovery_table(folder):
    """The slowest and the fastest delivered recovery case of each run."""
    runs = sorted((path for path in Path(folder).iterdir() if path.is_dir()), key=lambda path: run_order(path.name))
    if not runs:
        raise ReportError(f"{folder} holds no run folders")
    lines = ["| Run | slowest case | delay_ns | fastest case | delay_ns |", "|---|---|--:|---|--:|"]
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        delays = {}
        for name, value in figures(log).items():
            match = RECOVERY.match(name)
            if match:
                delays[match.group(1)] = float(value)
        if not delays:
            raise ReportError(f"{log} has no recovery case")
        slowest, fastest = max(delays, key=delays.get), min(delays, key=delays.get)
        lines.append(f"| {run.name} | {slowest} | {delays[slowest]:.3f} | {fastest} | {delays[fastest]:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.report")
    parser.add_argument("bench", choices=[*sorted(COLUMNS), "recovery"])
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "recovery":
            sys.stdout.write(recovery_table(arguments.folder))
        else:
            sys.stdout.write(table(arguments.folder, COLUMNS[arguments.bench]))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
