import argparse
import json
import re
import sys
from pathlib import Path

TOLERANCE = 0.30
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
SIGNOFF_LINE = re.compile(r"^\w+ \S+((?: \S+=\S+)*): (\w+=.*)$")
SOURCES = ("tripslew", "hold", "transfer")

# model figure, simulated figure and its bench; an excursion below the supply is read
# from the supply down, so that both compare as distances from the rest rail
TRIPS = [(f"trip_vns.{state}_{polarity}", f"trip_{state}_{polarity}_vns", "tripslew", False)
         for state in ("high", "low") for polarity in ("rise", "fall")]
FIGURES = TRIPS + [
    ("glitch_set1_rise20_pct", "glitch_set1_rise20_pct", "tripslew", False),
    ("glitch_set2_fall20_pct", "glitch_set2_fall20_pct", "tripslew", True),
    ("edge_set1_rest_pct", "edge_set1_rest_pct", "tripslew", False),
    ("edge_set2_rest_pct", "edge_set2_rest_pct", "tripslew", True),
    ("edge_set1_rest_width_ns", "edge_set1_rest_width_ns", "tripslew", False),
    ("edge_set2_rest_width_ns", "edge_set2_rest_width_ns", "tripslew", False),
    ("edge_set1_rise20_pct", "edge_set1_rise20_pct", "tripslew", False),
    ("edge_set2_fall20_pct", "edge_set2_fall20_pct", "tripslew", True),
    ("iq_ua", "iq_ua", "hold", False),
    ("delay_ns.1.60", "delay_ns@vddl=1.6", "transfer", False),
    ("delay_ns.1.98", "delay_ns@vddl=1.98", "transfer", False),
]

# an edge alone sets the latch in the model; the transfer bench counts the edges of a
# burst that made a detector pulse
EDGES = [("edge_sets.edge_fall", "detector1_edges"), ("edge_sets.edge_rise", "detector2_edges")]


class CompareError(Exception):
    pass


def read_figures(path):
    """Every figure of a bench's printout, as name -> [(condition, value)]: 'name = number'
    lines of a bench, and the 'bench corner [conditions]: name=number, ...' lines of
    signoff sim, whose conditions (temp=-20.0 vdd=1.65) are kept joined by commas. A
    garbled number is an error."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            pairs, condition = [match.groups()], ""
        else:
            match = SIGNOFF_LINE.match(line)
            if not match:
                continue
            condition = ",".join(match.group(1).split())
            pairs = [pair.strip().split("=", 1) for pair in match.group(2).split(",")]
        for pair in pairs:
            if len(pair) != 2:
                raise CompareError(f"{path}: unparsed figure line: {line.strip()}")
            name, text = pair
            try:
                value = float(text)
            except ValueError:
                raise CompareError(f"{path}: unparsed figure line: {line.strip()}") from None
            found.setdefault(name.strip(), []).append((condition, value))
    if not found:
        raise CompareError(f"{path} holds no figure")
    return found


def simulated(folder, name, source):
    """One figure of a corner's bench printout, under a condition such as vddl=1.6 when
    the name carries one after '@'."""
    path = Path(folder) / f"{source}.txt"
    values = read_figures(path)
    key, _, condition = name.partition("@")
    chosen = [value for found, value in values.get(key, []) if found == condition]
    if len(chosen) != 1:
        raise CompareError(f"{path}: {key}{' at ' + condition if condition else ''} printed {len(chosen)} times, expected once")
    return chosen[0]


def predicted(result, path):
    value = result
    for part in path.split(".", 1):
        if not isinstance(value, dict) or part not in value:
            raise CompareError(f"the model's figures of {result.get('corner')} have no {path}")
        value = value[part]
    return value


def agree(model_value, simulated_value):
    """Model over simulation, and whether they lie within the tolerance of each other."""
    if model_value is None:
        return None, False
    if simulated_value == 0:
        return None, model_value == 0
    ratio = model_value / simulated_value
    return ratio, abs(ratio - 1) <= TOLERANCE


def compare(model_file, sim_folder, corners):
    document = json.loads(Path(model_file).read_text())
    results = {result["corner"]: result for result in document["corners"]}
    rows = []
    for corner in corners:
        if corner not in results:
            raise CompareError(f"{model_file} holds no corner {corner}")
        folder = Path(sim_folder) / corner
        vdd_pct = 100.0
        for model_key, sim_key, source, from_supply in FIGURES:
            model_value = predicted(results[corner], model_key)
            sim_value = simulated(folder, sim_key, source)
            if from_supply:
                model_value, sim_value = vdd_pct - model_value, vdd_pct - sim_value
            ratio, within = agree(model_value, sim_value)
            rows.append({"corner": corner, "figure": sim_key + (" below the supply" if from_supply else ""),
                         "model": model_value, "simulated": sim_value, "ratio": ratio, "within": within,
                         "bench": source})
        for model_key, sim_key in EDGES:
            sets = predicted(results[corner], model_key)
            counts = [value for _, value in read_figures(folder / "transfer.txt").get(sim_key, [])]
            if not counts:
                raise CompareError(f"{folder / 'transfer.txt'} has no {sim_key}")
            count = min(counts)
            rows.append({"corner": corner, "figure": f"{sim_key} (an edge sets the latch)", "model": 1.0 if sets else 0.0,
                         "simulated": 1.0 if count >= 1 else 0.0, "ratio": None, "within": sets == (count >= 1),
                         "bench": "transfer"})
    return rows


def table(rows):
    lines = ["| Corner | Figure | Model | Simulated | Model / simulated | Within 30 % |", "|---|---|--:|--:|--:|---|"]
    for row in rows:
        ratio = "-" if row["ratio"] is None else f"{row['ratio']:.2f}"
        model_value = "-" if row["model"] is None else f"{row['model']:.3g}"
        lines.append(f"| {row['corner']} | {row['figure']} | {model_value} | {row['simulated']:.3g} | {ratio} | {'yes' if row['within'] else 'no'} |")
    missed = sum(1 for row in rows if not row["within"])
    lines.append("")
    lines.append(f"{len(rows) - missed} of {len(rows)} figures agree within 30 %; {missed} miss.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ortolan.compare", description="the model's figures against the benches' at some corners")
    parser.add_argument("model_json")
    parser.add_argument("sim_folder", help="one folder per corner holding tripslew.txt, hold.txt and transfer.txt")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        rows = compare(arguments.model_json, arguments.sim_folder, arguments.corners)
    except (CompareError, OSError, json.JSONDecodeError) as error:
        print(f"ortolan.compare: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
