import json

import pytest

from ortolan import trial
from ortolan.compare import CompareError

CORNERS = ("tt", "ss_1v60_m40c")

# the least trip of each polarity lies on the low state at one corner and on the high state at the other
TRIPS = {
    "tt": {"high_rise": 133.7, "low_rise": 129.2, "high_fall": 281.0, "low_fall": 304.2},
    "ss_1v60_m40c": {"high_rise": 88.4, "low_rise": 97.6, "high_fall": 240.3, "low_fall": 212.9},
}


def summary(**changes):
    found = {
        "generator": "python3 -m ortolan size specs/second_200ff.yaml",
        "target": "specs/second_200ff.yaml",
        "held": True,
        "misses": [],
        "candidate": {"mirror_k": 0.375, "ccm_m": 2},
        "corners": {
            "tt": {"iq_ua": 231.4, "quasi_rise_vns": 151.2, "quasi_fall_vns": 322.0},
            "ss_1v60_m40c": {"iq_ua": 198.6, "quasi_rise_vns": 101.0, "quasi_fall_vns": 250.0},
        },
    }
    found.update(changes)
    return found


def write(tmp_path, document=None):
    path = tmp_path / "size.json"
    path.write_text(json.dumps(summary() if document is None else document))
    for corner, trips in TRIPS.items():
        folder = tmp_path / "sim" / corner
        folder.mkdir(parents=True)
        (folder / "hold.txt").write_text(
            f"hold {corner}: cmti_high_rise_vns=100, cmti_low_fall_vns=100, cmti_static_vns=100, iq_ua={140 + len(corner)}.3\n")
        (folder / "tripslew.txt").write_text(
            "the high rise case held at 1 V/ns\n" + "".join(f"trip_{name}_vns = {value}\n" for name, value in trips.items()))
    return path


def rows(text):
    return {line.split(" | ")[0].strip("| "): line.strip("|").split(" | ") for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| Corner")}


def test_least_trip_of_the_two_states(tmp_path):
    text = trial.table(trial.read_summary(write(tmp_path)), tmp_path / "sim", CORNERS)
    found = rows(text)
    assert [cell.strip() for cell in found["tt"]] == ["tt", "231", "142", "151", "129", "322", "281", "100"]
    assert [cell.strip() for cell in found["ss_1v60_m40c"]] == ["ss_1v60_m40c", "199", "152", "101", "88", "250", "213", "100"]
    assert "The sizing holds every row by the target's margin." in text


def test_corners_in_the_order_asked(tmp_path):
    text = trial.table(trial.read_summary(write(tmp_path)), tmp_path / "sim", CORNERS[::-1])
    assert list(rows(text)) == list(CORNERS[::-1])


def test_summary_not_held(tmp_path):
    document = summary(held=False, misses=["fs_1v98_125c edge_fall_in_rise: no detection"])
    text = trial.table(trial.read_summary(write(tmp_path, document)), tmp_path / "sim", CORNERS)
    assert "best found was written instead; it misses fs_1v98_125c edge_fall_in_rise: no detection." in text


def test_main_prints_the_table(tmp_path, capsys):
    assert trial.main([str(write(tmp_path)), str(tmp_path / "sim"), *CORNERS]) == 0
    assert capsys.readouterr().out.startswith("## Second target\n")


def test_corner_missing_from_the_summary(tmp_path, capsys):
    document = summary()
    del document["corners"]["ss_1v60_m40c"]
    path = write(tmp_path, document)
    with pytest.raises(CompareError, match="no corner ss_1v60_m40c"):
        trial.table(trial.read_summary(path), tmp_path / "sim", CORNERS)
    assert trial.main([str(path), str(tmp_path / "sim"), *CORNERS]) == 1
    assert "no corner ss_1v60_m40c" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["hold", "tripslew"])
def test_bench_file_missing(tmp_path, capsys, bench):
    path = write(tmp_path)
    (tmp_path / "sim" / "tt" / f"{bench}.txt").unlink()
    with pytest.raises(CompareError, match=f"{bench}.txt is missing"):
        trial.table(trial.read_summary(path), tmp_path / "sim", CORNERS)
    assert trial.main([str(path), str(tmp_path / "sim"), *CORNERS]) == 1
    assert f"{bench}.txt is missing" in capsys.readouterr().err


def test_trip_missing_from_its_bench(tmp_path):
    path = write(tmp_path)
    (tmp_path / "sim" / "tt" / "tripslew.txt").write_text("trip_high_rise_vns = 133.7\ntrip_high_fall_vns = 281.0\n")
    with pytest.raises(CompareError, match="trip_low_rise_vns printed 0 times"):
        trial.table(trial.read_summary(path), tmp_path / "sim", CORNERS)


@pytest.mark.parametrize("text", ['{"corners": {', "[1, 2]", '"size"', '{"target": "a.yaml", "candidate": {}}'])
def test_garbled_summary(tmp_path, capsys, text):
    path = write(tmp_path)
    path.write_text(text)
    with pytest.raises(CompareError, match="not a summary of ortolan size"):
        trial.read_summary(path)
    assert trial.main([str(path), str(tmp_path / "sim"), *CORNERS]) == 1
    assert "not a summary of ortolan size" in capsys.readouterr().err


def test_summary_missing(tmp_path):
    with pytest.raises(CompareError, match="size.json is missing"):
        trial.read_summary(tmp_path / "size.json")
    assert trial.main([str(tmp_path / "size.json"), str(tmp_path / "sim"), "tt"]) == 1


@pytest.mark.parametrize("key", ["generator", "held", "misses"])
def test_summary_without_a_key_the_table_reads(tmp_path, key):
    document = summary()
    del document[key]
    assert trial.main([str(write(tmp_path, document)), str(tmp_path / "sim"), *CORNERS]) == 1

