import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ortolan import tables, target
from tests import spice

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "ccls_rx.sizing.yaml"
CASES = Path(__file__).resolve().parent / "cases" / "tables"

SWEPT_KEYS = ("id_a_per_um", "is_a_per_um")
GEOMETRY_KEYS = ("l_um", "w_um", "nf", "cdb_f_per_um", "csb_f_per_um")
KEYS = ("vgs_v", "vds_v", "vsb_v", "cap_vgs_v", "cap_vds_v", "cap_vsb_v", *GEOMETRY_KEYS, *SWEPT_KEYS,
        "caps_f_per_um", "charges_c_per_um", "process", "temp_c", "generator")


def small(flavour):
    return np.load(CASES / flavour / "tt_27.npz")


def grid_index(grid, value):
    found = np.nonzero(np.isclose(grid, value))[0]
    assert len(found) == 1, f"{value} V is not on the grid"
    return int(found[0])


def geometry_index(table, l_um, w_um, nf=1):
    found = np.nonzero(np.isclose(table["l_um"], l_um) & np.isclose(table["w_um"], w_um) & (table["nf"] == nf))[0]
    assert len(found) == 1, f"no geometry l = {l_um} um, w = {w_um} um, nf = {nf}"
    return int(found[0])


def current_a_per_um(table, geometry, vsb_v, vgs_v, vds_v):
    return float(table["id_a_per_um"][geometry, grid_index(table["vsb_v"], vsb_v),
                                      grid_index(table["vgs_v"], vgs_v), grid_index(table["vds_v"], vds_v)])


# committed tables

@pytest.mark.parametrize("flavour", tables.FLAVOURS)
def test_small_table_has_every_key_with_consistent_shapes(flavour):
    table = small(flavour)
    assert sorted(table.files) == sorted(KEYS)
    count = len(table["l_um"])
    swept = (count, len(table["vsb_v"]), len(table["vgs_v"]), len(table["vds_v"]))
    for key in SWEPT_KEYS:
        assert table[key].shape == swept, key
        assert np.all(np.isfinite(table[key])), key
    for key in GEOMETRY_KEYS:
        assert table[key].shape == (count,), key
    capacitances = (count, len(table["cap_vsb_v"]), len(table["cap_vgs_v"]), len(table["cap_vds_v"]), len(tables.CAPACITANCES))
    assert table["caps_f_per_um"].shape == capacitances
    assert table["charges_c_per_um"].shape == (*capacitances[:-1], len(tables.CHARGES))
    assert np.all(np.isfinite(table["caps_f_per_um"]))
    assert np.all(np.isfinite(table["charges_c_per_um"]))
    assert str(table["process"]) == "tt"
    assert float(table["temp_c"]) == 27.0
    assert str(table["generator"]).startswith(f"python3 -m ortolan.tables device design/ccls_rx.sizing.yaml {flavour} tt_27")


@pytest.mark.parametrize("flavour", tables.FLAVOURS)
def test_small_table_holds_rx_path_and_unit_geometries(flavour):
    loaded = tables.load_sizing(SIZING)
    expected = tables.geometries(loaded, flavour, ["rx_path"])
    table = small(flavour)
    assert list(table["l_um"]) == [geometry.l_um for geometry in expected]
    assert list(table["w_um"]) == [geometry.w_um for geometry in expected]
    assert list(table["nf"]) == [geometry.nf for geometry in expected]


@pytest.mark.parametrize("flavour", ("pfet_01v8", "pfet_01v8_lvt"))
def test_pfet_current_is_positive_when_on_and_near_zero_when_off(flavour):
    table = small(flavour)
    for geometry in range(len(table["l_um"])):
        on_a = current_a_per_um(table, geometry, 0.0, 1.8, 1.8)
        off_a = current_a_per_um(table, geometry, 0.0, 0.0, 1.8)
        assert on_a > 1e-6
        assert abs(off_a) < 1e-3 * on_a


def test_small_passives_and_mismatch_hold_tt():
    passives = json.loads((CASES / "passives.json").read_text())
    assert sorted(passives) == ["devices", "generator", "tt"]
    assert 40 < passives["tt"]["mim_unit_ff"] < 60
    assert 20e3 < passives["tt"]["bias_resistor_ohm"] < 35e3
    mismatch = json.loads((CASES / "mismatch.json").read_text())
    assert mismatch["process"] == "tt"
    assert sorted(mismatch["flavours"]) == sorted(tables.FLAVOURS)


# direct operating point

@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    return spice.run(CASES / "op.spice", tmp_path_factory.mktemp("tables_op"), ("nfet_id_a", "pfet_id_a"))


def test_nfet_table_matches_a_direct_operating_point(direct):
    table = small("nfet_01v8")
    geometry = geometry_index(table, 0.15, 1.0)
    table_a = current_a_per_um(table, geometry, 0.6, 1.0, 1.0) * 1.0
    assert table_a == pytest.approx(direct["nfet_id_a"], rel=0.01)


def test_pfet_table_matches_a_direct_operating_point(direct):
    table = small("pfet_01v8_lvt")
    geometry = geometry_index(table, 1.0, 3.0)
    table_a = current_a_per_um(table, geometry, 0.6, 1.0, 1.0) * 3.0
    assert table_a == pytest.approx(direct["pfet_id_a"], rel=0.01)


# refusals

def test_unknown_flavour_is_refused(tmp_path, capsys):
    out = tmp_path / "nokit_fet" / "tt_27.npz"
    assert tables.main(["device", str(SIZING), "nokit_fet", "tt_27", str(out)]) == 1
    assert "unknown flavour 'nokit_fet'" in capsys.readouterr().err
    assert tables.main(["mismatch", str(SIZING), "nokit_fet", str(tmp_path / "mismatch.json")]) == 1
    assert "unknown flavour 'nokit_fet'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_missing_sizing_file_is_refused(tmp_path, capsys):
    out = tmp_path / "tables" / "tt_27.npz"
    assert tables.main(["device", str(tmp_path / "absent.sizing.yaml"), "nfet_01v8", "tt_27", str(out)]) == 1
    assert "sizing file not found" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_process_is_refused(tmp_path, capsys):
    assert tables.main(["device", str(SIZING), "nfet_01v8", "xx_27", str(tmp_path / "xx_27.npz")]) == 1
    assert "unknown process" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def small_grid():
    loaded = tables.load_sizing(SIZING)
    found = tables.geometries(loaded, "nfet_01v8", ["rx_path"])
    grid = tables.make_grid(0.1, (-0.6, 0.0, 0.6))
    cap_grid = tables.make_grid(tables.CAP_STEP_V, tables.CAP_VSB_V, 0.1)
    _, vectors, intrinsic = tables.device_deck("nfet_01v8", "tt", 27.0, found, grid, cap_grid)
    return found, grid, cap_grid, vectors, intrinsic


def test_truncated_sweep_is_refused_by_the_parser():
    found, grid, cap_grid, vectors, intrinsic = small_grid()
    truncated = (CASES / "truncated_sweep.txt").read_text()
    with pytest.raises(tables.TableError, match=r"sweep 1 printed 38 of 957 points"):
        tables.device_arrays("", truncated, "", "nfet_01v8", found, grid, cap_grid, vectors, intrinsic)


def test_empty_or_foreign_sweep_is_refused_by_the_parser():
    found, grid, cap_grid, vectors, intrinsic = small_grid()
    header, *rows = (CASES / "truncated_sweep.txt").read_text().splitlines()
    with pytest.raises(tables.TableError, match="holds 0 of 3 sweeps"):
        tables.device_arrays("", "", "", "nfet_01v8", found, grid, cap_grid, vectors, intrinsic)
    with pytest.raises(tables.TableError, match="differ from the requested vectors"):
        tables.device_arrays("", "\n".join([header.replace("i(vdrain0)", "i(vdrain9)"), *rows]), "",
                             "nfet_01v8", found, grid, cap_grid, vectors, intrinsic)


def test_truncated_sweep_writes_nothing(tmp_path, monkeypatch, capsys):
    truncated = (CASES / "truncated_sweep.txt").read_text()
    monkeypatch.setattr(tables, "simulate", lambda deck, work=None: ("", truncated, ""))
    out = tmp_path / "nfet_01v8" / "tt_27.npz"
    arguments = ["device", str(SIZING), "nfet_01v8", "tt_27", str(out), "--step-v", "0.1",
                 "--vsb-v=-0.6,0,0.6", "--cells", "rx_path"]
    assert tables.main(arguments) == 1
    assert "printed 38 of 957 points" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_failed_ngspice_run_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="ngspice failed"):
        tables.run_ngspice("* no end and an unknown element\nq1 a b\n.control\nop\n.endc\n", tmp_path)


# grids and labels

def test_grid_steps_cover_both_ends():
    grid = tables.make_grid()
    assert (grid.vgs_v[0], grid.vgs_v[-1], len(grid.vgs_v)) == (-0.4, 2.8, 65)
    assert (grid.vds_v[0], grid.vds_v[-1], len(grid.vds_v)) == (0.0, 2.8, 57)
    assert list(grid.vsb_v) == [-1.2, -0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8]


def test_grid_step_must_divide_the_sweeps():
    assert len(tables.make_grid(0.1).vgs_v) == 33
    with pytest.raises(tables.TableError, match="does not divide"):
        tables.make_grid(0.07)
    with pytest.raises(tables.TableError, match="must be positive"):
        tables.make_grid(0.0)


def test_points_of_the_limits():
    corners = tables.limits_corners(ROOT / "signoff" / "ccls_rx.limits.toml")
    points = tables.process_points(corners)
    assert len(points) == 11
    assert {"tt_27", "tt_m40", "tt_125", "sf_125", "fs_m40"} <= set(points)


def test_repeated_corner_names_are_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n' * 2)
    with pytest.raises(tables.TableError, match="missing or repeated"):
        tables.limits_corners(limits)
    limits.write_text('[[corner]]\nname = "devices"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(tables.TableError, match="clash"):
        tables.limits_corners(limits)


def test_temperature_labels_round_trip():
    for temp_c in (-40.0, 27.0, 125.0):
        assert tables.parse_temp(tables.temp_label(temp_c)) == temp_c
    with pytest.raises(tables.TableError, match="neither a number"):
        tables.parse_temp("hot")


def test_crossing_picks_the_first_rise_through_the_target():
    vgs_v = np.array([0.0, 0.1, 0.2, 0.3])
    current_a = np.array([1e-9, 1e-7, 1e-5, 1e-3])
    assert tables.crossing_v(vgs_v, current_a, 1e-6) == pytest.approx(0.15)
    assert tables.crossing_v(vgs_v, current_a, 1e-2) is None
    assert tables.crossing_v(vgs_v, current_a, 1e-10) is None


# a device of several fingers, read with the kit's width-dependent shifts

MULTI_FINGER_DECK = """* nfet_01v8 8/1 um in 8 fingers at one point of the small table
.lib {models} tt
.temp 27
vg g 0 0.8
vd d 0 0.6
vb 0 b 0.6
xdevice d g 0 b sky130_fd_pr__nfet_01v8 L=1 W=8 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
op
let multi_id_a = -i(vd)
print multi_id_a
print @m.xdevice.msky130_fd_pr__nfet_01v8[cgg]
.endc
.end
"""


def test_multi_finger_table_matches_a_direct_operating_point_under_hsa(tmp_path):
    (tmp_path / ".spiceinit").write_text(tables.INIT)
    deck = tmp_path / "multi.spice"
    deck.write_text(MULTI_FINGER_DECK.replace("{models}", str(tables.MODELS)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    assert "multi_id_a" in values, result.stdout[-1000:] + result.stderr[-1000:]

    table = small("nfet_01v8")
    geometry = geometry_index(table, 1.0, 8.0, 8)
    table_a = current_a_per_um(table, geometry, 0.6, 0.8, 0.6) * 8.0
    assert table_a == pytest.approx(float(values["multi_id_a"]), rel=0.01)

    # cgg at a point of the capacitance grid
    cap = table["caps_f_per_um"][geometry, grid_index(table["cap_vsb_v"], 0.6), grid_index(table["cap_vgs_v"], 0.8),
                                 grid_index(table["cap_vds_v"], 0.6), tables.CAPACITANCES.index("cgg")] * 8.0
    assert cap == pytest.approx(float(values["@m.xdevice.msky130_fd_pr__nfet_01v8[cgg]"]), rel=0.01)


@pytest.mark.parametrize("flavour", ("nfet_01v8", "pfet_01v8_lvt"))
def test_charges_rise_with_the_gate_as_cgg_says(flavour):
    table = small(flavour)
    geometry = 0
    vsb = grid_index(table["cap_vsb_v"], 0.0)
    vgs = table["cap_vgs_v"]
    low, high = grid_index(vgs, 1.0), grid_index(vgs, 1.4)
    vds = grid_index(table["cap_vds_v"], 1.0)
    charge = table["charges_c_per_um"][geometry, vsb, :, vds, tables.CHARGES.index("qg")]
    slope = (charge[high] - charge[low]) / (vgs[high] - vgs[low])
    cgg = table["caps_f_per_um"][geometry, vsb, grid_index(vgs, 1.2), vds, tables.CAPACITANCES.index("cgg")]
    assert slope == pytest.approx(cgg, rel=0.1)


# geometries of the search
def test_space_geometries_hold_every_searched_device_of_a_candidate():
    import yaml
    from ortolan import space

    base_path = Path(__file__).resolve().parent.parent / "design" / "ccls_rx.base.yaml"
    base = yaml.safe_load(base_path.read_text())
    found = tables.space_geometries(base_path, "pfet_01v8_lvt")
    candidate = space.candidates()[-1]
    m1 = space.searched_devices(base, candidate)["rx_path"]["M1"]
    assert tables.Geometry(m1["l_um"], m1["w_um"], m1["nf"]) in found
    assert all(isinstance(geometry, tables.Geometry) for geometry in found)
    assert not tables.space_geometries(base_path, "nfet_01v8") & found


def test_space_of_a_missing_base_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no search space read"):
        tables.space_geometries(tmp_path / "absent.yaml", "nfet_01v8")


def test_space_of_a_base_without_a_searched_device_fails(tmp_path):
    path = tmp_path / "base.yaml"
    path.write_text("cells: {rx_path: {}, comp_input: {}}\ncurrents: {}\n")
    with pytest.raises(tables.TableError, match="no search space read"):
        tables.space_geometries(path, "nfet_01v8")


# passives, at the corners of the limits and on demand
BASE = ROOT / "design" / "ccls_rx.base.yaml"
LIMITS = ROOT / "signoff" / "ccls_rx.limits.toml"


class PassiveRuns:
    """Stands in for ngspice on the passives decks, with a resistance that follows the
    temperature, and counts the runs."""

    def __init__(self):
        self.decks = []

    def __call__(self, deck, work=None):
        self.decks.append(deck)
        lines = []
        for index, temp in enumerate(re.findall(r"^option temp=(\S+)$", deck, re.MULTILINE)):
            lines += [f"rb_ohm_{index} = {27000 + 10 * float(temp):g}", f"unit_ff_{index} = 49.5"]
        return "\n".join(lines) + "\n", "", ""


NARROW = ROOT / "tests" / "cases" / "targets" / "narrow.yaml"


def narrow_corners():
    return target.corners(target.load(NARROW))


@pytest.fixture()
def folder(tmp_path):
    found = tmp_path / "tables"
    found.mkdir()
    (found / "passives.json").write_text((CASES / "passives.json").read_text())
    base = tmp_path / "ccls_rx.base.yaml"
    base.write_text(BASE.read_text())
    return found, base


def test_passives_of_the_limits_keep_their_file(tmp_path, monkeypatch):
    runs = PassiveRuns()
    monkeypatch.setattr(tables, "simulate", runs)
    out = tables.passives(BASE, LIMITS, tmp_path / "passives.json", "generator")
    document = json.loads(out.read_text())
    names = [corner["name"] for corner in tables.limits_corners(LIMITS)]
    assert list(document) == ["generator", "devices", *names]
    assert document["devices"]["bias_resistor"]["model"] == "res_high_po_0p35"
    assert document["ss_1v60_m40c"] == {"section": "ss", "temp_c": -40.0, "bias_resistor_ohm": 26600, "mim_unit_ff": 49.5}
    assert document["tt_rchigh_1v60_125c"]["section"] == "hh"
    assert len(runs.decks) == 7


def test_passives_on_demand_are_simulated_once_and_reused(folder, monkeypatch):
    tables_folder, base = folder
    runs = PassiveRuns()
    monkeypatch.setattr(tables, "simulate", runs)
    corners = narrow_corners()
    found = tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    assert list(found) == [corner["name"] for corner in corners]
    assert found["tt"]["mim_unit_ff"] == 49.005
    assert found["ss_1v65_m20c"] == {"section": "ss", "temp_c": -20.0, "bias_resistor_ohm": 26800, "mim_unit_ff": 49.5}
    assert found["ss_1v95_m20c"] == found["ss_1v65_m20c"]
    assert found["tt_rchigh_1v65_100c"]["section"] == "hh"
    assert found["tt_rclow_1v95_m20c"]["section"] == "ll"
    assert len(runs.decks) == 6
    assert sorted(path.name for path in (tables_folder / "passives").iterdir()) == sorted(
        [f"{process}_{temp}.json" for process in ("ss", "ff", "sf", "fs") for temp in ("m20", "100")] + ["hh_100.json", "ll_m20.json"])
    cached = json.loads((tables_folder / "passives" / "hh_100.json").read_text())
    assert cached["generator"] == "generator" and cached["devices"]["mim_unit"]["w_um"] == 4.8

    assert tables.corner_passives(base, corners, tables_folder, "generator", (base,)) == found
    assert len(runs.decks) == 6


def test_stale_passives_are_simulated_again(folder, monkeypatch):
    tables_folder, base = folder
    runs = PassiveRuns()
    monkeypatch.setattr(tables, "simulate", runs)
    corners = narrow_corners()
    tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    stale = tables_folder / "passives" / "ss_m20.json"
    os.utime(stale, ns=(1_000_000_000_000_000_000, 1_000_000_000_000_000_000))
    tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    assert len(runs.decks) == 7
    assert "option temp=-20" in runs.decks[-1] and runs.decks[-1].count("option temp") == 1
    assert stale.stat().st_mtime_ns > base.stat().st_mtime_ns


def test_passives_listed_under_another_name_are_taken(folder, monkeypatch):
    tables_folder, base = folder
    runs = PassiveRuns()
    monkeypatch.setattr(tables, "simulate", runs)
    document = json.loads((tables_folder / "passives.json").read_text())
    document["ss_1v60_m40c"] = {"section": "ss", "temp_c": -40.0, "bias_resistor_ohm": 26000.0, "mim_unit_ff": 49.2}
    (tables_folder / "passives.json").write_text(json.dumps(document))
    corners = [corner for corner in tables.limits_corners(LIMITS) if corner["name"] in ("tt", "ss_1v98_m40c")]
    found = tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    assert found["ss_1v98_m40c"]["bias_resistor_ohm"] == 26000.0
    assert not runs.decks
    assert not (tables_folder / "passives").exists()


def test_passives_of_the_default_corners_need_no_run(folder, monkeypatch):
    tables_folder, base = folder
    runs = PassiveRuns()
    monkeypatch.setattr(tables, "simulate", runs)
    corners = tables.limits_corners(LIMITS)
    document = {"generator": "g", "devices": {}}
    for index, corner in enumerate(corners):
        document[corner["name"]] = {"section": tables.section(corner), "temp_c": float(corner["temp"]),
                                    "bias_resistor_ohm": 20000.0 + index, "mim_unit_ff": 49.0}
    (tables_folder / "passives.json").write_text(json.dumps(document))
    found = tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    assert {name: entry["bias_resistor_ohm"] for name, entry in found.items()} == {
        corner["name"]: 20000.0 + index for index, corner in enumerate(corners)}
    assert not runs.decks


def test_garbled_passives_fail(folder, monkeypatch):
    tables_folder, base = folder
    monkeypatch.setattr(tables, "simulate", PassiveRuns())
    corners = narrow_corners()
    tables.corner_passives(base, corners, tables_folder, "generator", (base,))

    cached = tables_folder / "passives" / "ff_100.json"
    cached.write_text("{\"section\": \"ff\", \"temp_c\": 100.0")
    with pytest.raises(tables.TableError, match="ff_100.json is not readable passives"):
        tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    cached.write_text(json.dumps({"section": "ss", "temp_c": 100.0, "bias_resistor_ohm": 1.0, "mim_unit_ff": 1.0}))
    with pytest.raises(tables.TableError, match="ff_100.json: holds ss at 100.0 C, not ff at 100 C"):
        tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    cached.write_text(json.dumps({"section": "ff", "temp_c": 100.0, "bias_resistor_ohm": "high"}))
    with pytest.raises(tables.TableError, match="ff_100.json: not a passives entry"):
        tables.corner_passives(base, corners, tables_folder, "generator", (base,))

    (tables_folder / "passives.json").write_text(json.dumps({"tt": {"section": "tt"}}))
    with pytest.raises(tables.TableError, match="passives.json: tt: not a passives entry"):
        tables.corner_passives(base, corners, tables_folder, "generator", (base,))
    (tables_folder / "passives.json").unlink()
    with pytest.raises(tables.TableError, match="passives.json is missing"):
        tables.corner_passives(base, corners, tables_folder, "generator", (base,))


def test_passives_of_a_failed_run_are_not_written(folder, monkeypatch):
    tables_folder, base = folder
    monkeypatch.setattr(tables, "simulate", lambda deck, work=None: ("", "", ""))
    with pytest.raises(tables.TableError, match="ngspice printed no rb_ohm_0 for corner ss_1v65_m20c"):
        tables.corner_passives(base, narrow_corners(), tables_folder, "generator", (base,))
    assert not (tables_folder / "passives").exists()


def test_stale_needs_every_source(tmp_path):
    built = tmp_path / "built.json"
    source = tmp_path / "source.yaml"
    source.write_text("a: 1\n")
    assert tables.stale(built, (source,))
    built.write_text("{}\n")
    os.utime(source, ns=(1_000_000_000, 1_000_000_000))
    assert not tables.stale(built, (source,))
    os.utime(source, ns=(built.stat().st_mtime_ns + 1, built.stat().st_mtime_ns + 1))
    assert tables.stale(built, (source,))
    with pytest.raises(tables.TableError, match="absent.yaml: needed to build"):
        tables.stale(built, (tmp_path / "absent.yaml",))
