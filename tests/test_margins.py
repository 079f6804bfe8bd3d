import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ortolan import devices, margins, model, sizing
from ortolan.engine import Circuit, Coupling, Lanes, ModelError, Resistor, Transistor

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"

# square-law devices for hand calculations: I = K/2 (vgs - vt)^2 per um, no body effect
THRESHOLD_V = {"nfet_01v8": 0.5, "pfet_01v8": 0.6}
GAIN_A_PER_V2_UM = {"nfet_01v8": 200e-6, "pfet_01v8": 80e-6}
CORNER = {"name": "tt", "process": "tt", "temp": 27.0, "vdd": 1.8}
SQUARE_LAW_WIDTHS_UM = (1.0, 2.0, 3.0, 4.0, 8.0)


def square_law(flavour, vgs, vds):
    overdrive = np.maximum(vgs - THRESHOLD_V[flavour], 0.0)
    saturated = np.minimum(vds, overdrive)
    return GAIN_A_PER_V2_UM[flavour] * (overdrive * saturated - saturated ** 2 / 2)


def write_square_law(folder, flavours=("nfet_01v8", "pfet_01v8")):
    grids = {"vsb_v": np.linspace(-0.6, 0.6, 3), "vgs_v": np.linspace(-0.4, 2.8, 65), "vds_v": np.linspace(0.0, 2.8, 57)}
    for flavour in devices.FLAVOURS:
        vgs, vds = np.meshgrid(grids["vgs_v"], grids["vds_v"], indexing="ij")
        current = square_law(flavour, vgs, vds) if flavour in flavours else np.zeros_like(vgs)
        widths = np.array(SQUARE_LAW_WIDTHS_UM)
        block = np.broadcast_to(current, (len(widths), 3, *current.shape)).copy()
        path = devices.table_path(folder, flavour, "tt", 27)
        path.parent.mkdir(parents=True, exist_ok=True)
        cap_grids = {"cap_vsb_v": np.array([-0.6, 0.6]), "cap_vgs_v": np.array([-0.4, 2.8]), "cap_vds_v": np.array([0.0, 2.8])}
        caps = np.zeros((len(widths), 2, 2, 2, len(devices.CAPACITANCES)))
        caps[..., devices.CAPACITANCES.index("cgg")] = 1e-15
        caps[..., devices.CAPACITANCES.index("cgs")] = -1e-15
        caps[..., devices.CAPACITANCES.index("csg")] = -1e-15
        caps[..., devices.CAPACITANCES.index("css")] = 1e-15
        np.savez(path, **grids, **cap_grids, l_um=np.ones(len(widths)), w_um=widths, nf=np.ones(len(widths), dtype=int),
                 id_a_per_um=block, is_a_per_um=block, caps_f_per_um=caps,
                 charges_c_per_um=np.zeros((*caps.shape[:-1], len(devices.CHARGES))), cdb_f_per_um=np.full(len(widths), 0.5e-15),
                 csb_f_per_um=np.full(len(widths), 0.5e-15))
    return devices.load(folder, [("tt", 27.0)])


class Sizes:
    def __init__(self, parts):
        self.parts = parts

    def device(self, cell, name):
        return self.parts[name]


# hand calculations

def test_common_mode_current_is_c_times_slew(tmp_path):
    tables = write_square_law(tmp_path)
    circuit = Circuit(["X"], ["VDDH", "VSSH"], [Transistor("off", "nfet_01v8", 1.0, 1.0, 1, "X", "VSSH", "VSSH", "VSSH")],
                      [Resistor("R", "X", "VSSH")], [Coupling("C", "X", "PLATE")])
    lanes = Lanes(circuit, tables, [CORNER], [[1.8, 0.0]], {"R": [1e3]}, {"C": [100e-15]})
    solved = np.zeros((1, 1))
    slew_v_per_s = 20e9
    for dt_s in np.geomspace(1e-12, 1e-6, 60):
        solved = lanes.step(solved, dt_s, np.array([[slew_v_per_s * dt_s]]))

    # a rising plate pushes C S into X, which the resistor turns into C S R
    assert solved[0, 0] == pytest.approx(100e-15 * 20e9 * 1e3, rel=1e-3)


def test_inverter_threshold_matches_square_law(tmp_path):
    tables = write_square_law(tmp_path)
    parts = {"P": sizing.Device("P", "pfet_01v8", 4.0, 1.0), "N": sizing.Device("N", "nfet_01v8", 1.0, 1.0)}
    found = margins.switching_v(tables, CORNER, Sizes(parts), "cell", "P", "N")

    # both devices saturated at half the supply: kn (v - vtn)^2 = kp (vdd - v - vtp)^2
    ratio = math.sqrt(GAIN_A_PER_V2_UM["nfet_01v8"] * 1.0 / (GAIN_A_PER_V2_UM["pfet_01v8"] * 4.0))
    expected = (1.8 - THRESHOLD_V["pfet_01v8"] + ratio * THRESHOLD_V["nfet_01v8"]) / (1 + ratio)
    assert found == pytest.approx(expected, abs=0.01)


def test_mirror_output_carries_k_times_input(tmp_path):
    tables = write_square_law(tmp_path)
    k = 0.375
    circuit = Circuit(
        ["A"], ["VDDH", "VSSH", "OUT"],
        [Transistor("diode", "nfet_01v8", 8.0, 1.0, 1, "A", "A", "VSSH", "VSSH"),
         Transistor("output", "nfet_01v8", 8.0 * k, 1.0, 1, "OUT", "A", "VSSH", "VSSH")],
        [Resistor("feed", "VDDH", "A")])
    lanes = Lanes(circuit, tables, [CORNER], [[1.8, 0.0, 1.0]], {"feed": [20e3]})
    solved = lanes.settle(np.array([[0.7]]))
    diode = lanes.transistor_current(solved, "diode")[0]
    output = lanes.transistor_current(solved, "output")[0]
    assert diode == pytest.approx((1.8 - solved[0, 0]) / 20e3, rel=1e-3)
    assert output == pytest.approx(k * diode, rel=0.02)


def test_pfet_current_leaves_its_drain(tmp_path):
    tables = write_square_law(tmp_path)
    circuit = Circuit(["OUT"], ["VDDH", "VSSH"], [Transistor("up", "pfet_01v8", 2.0, 1.0, 1, "OUT", "VSSH", "VDDH", "VDDH")],
                      [Resistor("load", "OUT", "VSSH")])
    lanes = Lanes(circuit, tables, [CORNER], [[1.8, 0.0]], {"load": [1e3]})
    solved = lanes.settle(np.array([[0.0]]))
    assert solved[0, 0] > 0.1
    assert lanes.iq_a(solved)[0] == pytest.approx(solved[0, 0] / 1e3, rel=1e-3)


# picking

def test_worst_picks_the_least_in_both_orders():
    low = {"trip_vns": 30.0, "corner": "a"}
    high = {"trip_vns": 75.0, "corner": "b"}
    assert margins.worst([low, high], "trip_vns")["corner"] == "a"
    assert margins.worst([high, low], "trip_vns")["corner"] == "a"
    assert margins.worst([high, low], "trip_vns", lowest=False)["corner"] == "b"
    assert margins.worst([low, high], "trip_vns", lowest=False)["corner"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        margins.worst([], "trip_vns")


def test_trip_is_the_highest_slew_held():
    slews = (10.0, 20.0, 40.0, 80.0)
    assert margins.trip_vns(slews, [False, False, True, True]) == 20.0
    assert margins.trip_vns(slews, [True, True, True, True]) == 0.0
    assert margins.trip_vns(slews, [False, False, False, False]) == 80.0


def test_limited_slew_interpolates_between_the_bracketing_slews():
    slews = (10.0, 20.0, 40.0)
    assert margins.limited_slew(slews, [10e-6, 5e-6, -5e-6]) == pytest.approx(math.sqrt(20.0 * 40.0))
    assert margins.limited_slew(slews, [-1e-6, 5e-6, 5e-6]) == 0.0
    assert margins.limited_slew(slews, [1e-6, 1e-6, 1e-6]) == 40.0


# limits

def result(trip=50.0, residual=60.0, delay=1.0, iq=200.0, sets=True):
    return {
        "corner": "tt", "iq_ua": iq,
        "trip_vns": {f"{state}_{polarity}": trip for state in margins.STATES for polarity in margins.POLARITIES},
        "static": {polarity: {"residual_3sigma_vns": residual} for polarity in margins.POLARITIES},
        "delay_ns": {"1.60": delay, "1.98": delay},
        "edge_sets": {"edge_fall": sets},
    }


def test_a_margin_just_past_its_limit_is_a_miss():
    assert margins.misses([result()]) == []
    assert any("static CMTI 20" in line for line in margins.misses([result(trip=19.9)]))
    assert any("3-sigma" in line for line in margins.misses([result(residual=19.9)]))
    assert any("delay 2.51" in line for line in margins.misses([result(delay=2.51)]))
    assert margins.misses([result(delay=2.49)]) == []
    assert any("iq 300" in line for line in margins.misses([result(iq=300.1)]))
    assert any("does not set" in line for line in margins.misses([result(sets=False)]))


def test_a_burst_that_never_switches_the_output_is_a_miss():
    assert any("no output edge" in line for line in margins.misses([result(delay=None)]))


# inputs

def test_a_missing_table_fails_with_the_command_to_build_it(tmp_path):
    with pytest.raises(devices.TableError, match="make tables"):
        devices.load(tmp_path, [("tt", 27.0)])


def test_a_garbled_table_fails(tmp_path):
    write_square_law(tmp_path)
    devices.table_path(tmp_path, "nfet_01v8", "tt", 27).write_bytes(b"not a table")
    with pytest.raises(devices.TableError, match="not a readable table"):
        devices.load(tmp_path, [("tt", 27.0)])


def test_a_table_of_the_wrong_shape_fails(tmp_path):
    write_square_law(tmp_path)
    path = devices.table_path(tmp_path, "pfet_01v8", "tt", 27)
    found = dict(np.load(path))
    found["is_a_per_um"] = found["is_a_per_um"][:, :2]
    np.savez(path, **found)
    with pytest.raises(devices.TableError, match="shape"):
        devices.load(tmp_path, [("tt", 27.0)])


def test_an_unknown_flavour_fails():
    with pytest.raises(devices.TableError):
        devices.polarity("nokit_fet")


def test_a_geometry_of_another_length_fails(tmp_path):
    tables = write_square_law(tmp_path)
    with pytest.raises(devices.TableError, match="make tables"):
        tables.row("tt", 27.0, "nfet_01v8", 0.15, 1.0, 1)
    with pytest.raises(devices.TableError, match="make tables"):
        tables.row("tt", 27.0, "nfet_01v8", 1.0, 1.0, 2)
    assert tables.row("tt", 27.0, "nfet_01v8", 1.0, 1.0, 1) == tables.row("tt", 27, "nfet_01v8", 1.0, 1.0, 1)


def test_a_garbled_passives_file_fails(tmp_path):
    path = tmp_path / "passives.json"
    path.write_text("{ not json")
    with pytest.raises(devices.TableError, match="not readable"):
        devices.read_json(path, "passives")


def test_the_command_refuses_a_missing_sizing_file(tmp_path, capsys):
    from ortolan import cli

    assert cli.main(["margins", str(tmp_path / "none.yaml"), "--tables", str(tmp_path)]) == 1
    assert "sizing file not found" in capsys.readouterr().err


def test_the_command_refuses_missing_tables(tmp_path, capsys):
    from ortolan import cli

    assert cli.main(["margins", "design/ccls_rx.sizing.yaml", "--tables", str(tmp_path), "--corners", "tt"]) == 1
    assert "make tables" in capsys.readouterr().err


def test_the_command_reports_an_error_of_the_table_generator(tmp_path, capsys):
    from ortolan import cli, tables

    # ortolan.tables names a table by a whole number of degrees and refuses 27.5 C
    assert devices.TableError is tables.TableError
    limits = tmp_path / "warm.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27.5\n')
    sizing_file = str(ROOT / "design" / "ccls_rx.sizing.yaml")
    assert cli.main(["margins", sizing_file, "--tables", str(tmp_path), "--limits", str(limits)]) == 1
    assert "not a whole number of degrees" in capsys.readouterr().err


# the SET1 buffer's first inverter from the committed tt tables against an ngspice sweep

INVERTER_DECK = """* first inverter of the SET1 buffer, input swept
.lib {models} tt
.temp 27
vdd vdd 0 1.8
vin in 0 0
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
dc vin 0 1.8 0.001
meas dc switching_v when v(out)=0.9
.endc
.end
"""


def test_set1_buffer_threshold_matches_an_ngspice_sweep(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (tmp_path / "inverter.spice").write_text(INVERTER_DECK.replace("{models}", str(devices_models())))
    result = subprocess.run(["ngspice", "-b", "inverter.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"switching_v\s*=\s*(\S+)", result.stdout)
    assert found, result.stdout[-1000:] + result.stderr[-1000:]

    tables = devices.load(CASES / "tables", [("tt", 27.0)])
    loaded = sizing.load(ROOT / "design" / "ccls_rx.sizing.yaml")
    assert (loaded.device("rx_path", "MB1P").w_um, loaded.device("rx_path", "MB1N").w_um) == (6.0, 0.42)
    predicted = margins.switching_v(tables, CORNER, loaded, "rx_path", "MB1P", "MB1N")
    assert predicted == pytest.approx(float(found.group(1)), abs=0.02)


def devices_models():
    from ortolan import tables as generator

    return generator.MODELS


# the sizing of the first schematic, whose sign-off found a rising ramp at sf_1v98_125c worst; it
# needs the full tables of make tables, which CI does not build (make test-tables runs it)

@pytest.mark.tables
def test_first_sizing_is_worst_at_the_hot_slow_fast_corner_on_a_rising_ramp():
    loaded = sizing.load(CASES / "ccls_rx_466f310.sizing.yaml")
    predictor = margins.Predictor(loaded, TABLES)
    trips = predictor.ramp_trips(predictor.model, model.ramp_slews(least=5.0))
    cases = [{"corner": corner, "case": case, "trip_vns": value}
             for corner, found in trips.items() for case, value in found.items()]
    least = margins.worst(cases, "trip_vns")
    assert least["corner"] == "sf_1v98_125c"
    assert least["case"].endswith("_rise")
