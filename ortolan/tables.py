import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from ortolan import kit, sizing

FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"

VGS_START_V = -0.4
VDS_START_V = 0.0
SWEEP_STOP_V = 2.8
STEP_V = 0.05
VSB_V = (-1.2, -0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)

# the intrinsic charges vary slowly with vgs, so they take a coarser vgs grid of their
# own; in vds they keep the currents' step, because a device leaving triode sheds its
# drain charge within 0.2 V
CAP_STEP_V = 0.2
CAP_VSB_V = (-0.6, 0.0, 0.6, 1.2)
CAPACITANCES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
CHARGES = ("qg", "qd", "qs")

# the bias core's source device is this many unit nfets in as many fingers
BIAS_CORE_UNITS = 8

# junction capacitances are read as BSIM4 capbd and capbs at this bias
NOMINAL_VDD_V = 1.8
CAP_VGS_V = NOMINAL_VDD_V / 2
CAP_VDS_V = 0.9

# the kit's *_mm sections set MC_MM_SWITCH = 1, and each instance then draws
# its own local mismatch from the stream that .option seed starts, as signoff seeds it
MISMATCH_PROCESS = "tt"
MISMATCH_TEMP_C = 27.0
MISMATCH_SAMPLES = 40
MISMATCH_SEED = 1
MISMATCH_VDS_V = 0.9
MISMATCH_STEP_V = 0.005
MISMATCH_DENSITIES_UA_PER_UM = (1.0, 20.0)

RESISTOR_TEST_V = 0.1
CAPACITOR_TEST_HZ = 1e6
RESCAP = {"high": "h", "low": "l"}
PASSIVE_KEYS = ("section", "temp_c", "bias_resistor_ohm", "mim_unit_ff")

# every device is simulated at its own width and fingers, because the kit's
# corner and mismatch shifts follow the whole width, with the diffusion areas
# of the xschem netlists; a device of several fingers needs ngbehavior=hsa,
# which signoff sets too
INIT = "set ngbehavior=hsa\n"
INSTANCE = ("{name} {drain} {gate} {source} {body} {model} L={l_um:g} W={w_um:g} nf={nf} "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")

ERROR_LINE = re.compile(r"^Error|error:", re.MULTILINE)
PRINTED = re.compile(r"^(\S+) = (\S+)$", re.MULTILINE)
SWEEP_FILE = "sweep.txt"
CAPS_FILE = "caps.txt"


# the one error of the device tables, which ortolan.devices raises too
class TableError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Geometry:
    l_um: float
    w_um: float
    nf: int

    @property
    def finger_w_um(self):
        return self.w_um / self.nf


@dataclass(frozen=True)
class Grid:
    vgs_v: np.ndarray
    vds_v: np.ndarray
    vsb_v: np.ndarray
    step_v: float
    vds_step_v: float = None

    @property
    def drain_step_v(self):
        return self.step_v if self.vds_step_v is None else self.vds_step_v

    @property
    def points(self):
        return len(self.vgs_v) * len(self.vds_v)


def steps(start_v, stop_v, step_v):
    count = int(round((stop_v - start_v) / step_v)) + 1
    return np.round(start_v + step_v * np.arange(count), 9)


def make_grid(step_v=STEP_V, vsb_v=VSB_V, vds_step_v=None):
    vds_step_v = step_v if vds_step_v is None else vds_step_v
    for start_v, step in ((VGS_START_V, step_v), (VDS_START_V, vds_step_v)):
        if step <= 0:
            raise TableError(f"grid step must be positive, got {step} V")
        count = (SWEEP_STOP_V - start_v) / step
        if abs(count - round(count)) > 1e-6:
            raise TableError(f"a step of {step} V does not divide {start_v} to {SWEEP_STOP_V} V")
    if not vsb_v:
        raise TableError("no vsb value given")
    return Grid(steps(VGS_START_V, SWEEP_STOP_V, step_v), steps(VDS_START_V, SWEEP_STOP_V, vds_step_v),
                np.round(np.array(sorted(vsb_v), dtype=float), 9), step_v, vds_step_v)


def check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise TableError(f"unknown flavour {flavour!r}: the tables cover {', '.join(FLAVOURS)}")
    return flavour


def is_pmos(flavour):
    return kit.FLAVORS[flavour].kind == "pmos"


def temp_label(temp_c):
    whole = int(round(temp_c))
    if whole != temp_c:
        raise TableError(f"temperature {temp_c} C is not a whole number of degrees")
    return f"m{-whole}" if whole < 0 else str(whole)


def parse_temp(label):
    try:
        return -float(label[1:]) if label.startswith("m") else float(label)
    except ValueError:
        raise TableError(f"temperature {label!r} is neither a number nor m<number>") from None


def load_sizing(path):
    try:
        return sizing.load(path)
    except sizing.SizingError as error:
        raise TableError(str(error)) from None


def geometries(loaded, flavour, cells=None):
    """Every device of a flavour that one or several sizings use, with the bias core's
    source device, which the bias schematic makes of unit devices."""
    found = set()
    for one in loaded if isinstance(loaded, (list, tuple)) else [loaded]:
        unit = one.currents["unit_nfet"]
        devices = [one.currents["unit_nfet"], one.currents["unit_pfet"],
                   sizing.Device("MNK", unit.model, unit.w_um * BIAS_CORE_UNITS, unit.l_um, BIAS_CORE_UNITS)]
        unknown = sorted(set(cells or ()) - set(one.cells))
        if unknown:
            raise TableError(f"no cell {', '.join(unknown)} in the sizing file")
        for cell, entries in one.cells.items():
            if cells is None or cell in cells:
                devices += entries.values()
        found |= {Geometry(round(device.l_um, 6), round(device.w_um, 6), device.nf)
                  for device in devices if device.model == flavour}
    if not found:
        raise TableError(f"no {flavour} device in the chosen cells of the sizing file")
    return sorted(found)


def instance(name, nodes, flavour, geometry):
    drain, gate, source, body = nodes
    return INSTANCE.format(name=name, drain=drain, gate=gate, source=source, body=body,
                           model=kit.model_name(flavour), l_um=geometry.l_um, w_um=geometry.w_um, nf=geometry.nf)


def device_path(name, flavour):
    return f"@m.{name}.m{kit.model_name(flavour)}"


def limits_corners(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: limits file not found")
    try:
        corners = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    names = [corner.get("name") for corner in corners]
    if len(set(names)) != len(names) or not all(isinstance(name, str) for name in names):
        raise TableError(f"{path}: corner names are missing or repeated")
    if {"generator", "devices"} & set(names):
        raise TableError(f"{path}: a corner named generator or devices would clash with the passives file")
    for corner in corners:
        if corner.get("process") not in PROCESSES:
            raise TableError(f"{path}: corner {corner.get('name')} has unknown process {corner.get('process')!r}")
        if not isinstance(corner.get("temp"), (int, float)):
            raise TableError(f"{path}: corner {corner.get('name')} has no temperature")
    return corners


def section(corner):
    if "res" not in corner and "cap" not in corner:
        return corner["process"]
    if corner["process"] != "tt":
        raise TableError(f"{corner['name']}: resistor and capacitor corners exist only about tt")
    try:
        return RESCAP[corner["res"]] + RESCAP[corner["cap"]]
    except KeyError as error:
        raise TableError(f"{corner['name']}: no library section for {error}") from None


def process_points(corners):
    points = []
    for corner in corners:
        point = f"{corner['process']}_{temp_label(float(corner['temp']))}"
        if point not in points:
            points.append(point)
    return points


# ngspice runs

def run_ngspice(deck, folder):
    folder = Path(folder)
    data = folder / SWEEP_FILE
    data.unlink(missing_ok=True)
    (folder / CAPS_FILE).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(INIT)
    (folder / "deck.spice").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice is not installed or not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or ERROR_LINE.search(log):
        raise TableError(f"ngspice failed ({result.returncode}) in {folder}:\n{log[-2000:]}")
    caps = folder / CAPS_FILE
    return log, data.read_text() if data.is_file() else "", caps.read_text() if caps.is_file() else ""


def simulate(deck, work=None):
    if work is not None:
        Path(work).mkdir(parents=True, exist_ok=True)
        return run_ngspice(deck, work)
    with tempfile.TemporaryDirectory(prefix="ortolan_tables_") as folder:
        return run_ngspice(deck, folder)


def sweep_blocks(text, names, rows, blocks):
    """Each wrdata block of a sweep as an array of rows by the requested vectors."""
    found = []
    header = None
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("v-sweep"):
            if header is not None:
                found.append((header, lines))
            header, lines = line.split(), []
        elif line.strip():
            lines.append(line)
    if header is not None:
        found.append((header, lines))

    arrays = []
    for index, (header, lines) in enumerate(found):
        if index == blocks:
            raise TableError(f"sweep output holds {len(found)} sweeps, more than the {blocks} requested")
        if header[1:] != list(names):
            raise TableError(f"sweep {index + 1}: columns {header[1:4]}... differ from the requested vectors")
        try:
            values = np.array(" ".join(lines).split(), dtype=float)
        except ValueError as error:
            raise TableError(f"sweep {index + 1}: unreadable value ({error})") from None
        width = len(names) + 1
        printed = len(values) // width
        if len(values) % width or printed < rows:
            raise TableError(f"sweep {index + 1} printed {printed} of {rows} points")
        if printed > rows:
            raise TableError(f"sweep {index + 1} printed {printed} points, more than the {rows} of the grid")
        table = values.reshape(rows, width)
        if not np.all(np.isfinite(table)):
            raise TableError(f"sweep {index + 1} holds values that are not finite")
        arrays.append(table)
    if len(found) < blocks:
        raise TableError(f"sweep output holds {len(found)} of {blocks} sweeps")
    return arrays


def printed_values(log):
    values = {}
    for name, value in PRINTED.findall(log):
        try:
            values[name] = float(value)
        except ValueError:
            raise TableError(f"unparsed value {value!r} of {name}") from None
    return values


# device tables

def device_deck(flavour, process, temp_c, found, grid, cap_grid):
    pmos = is_pmos(flavour)
    lines = [f"* {flavour} at {process}, {temp_c:g} C, {len(found)} geometries",
             f".lib {MODELS} {process}",
             f".temp {temp_c:g}"]

    # pfet sources point the other way, so every sweep runs over magnitudes
    if pmos:
        lines += ["vgs 0 g 0", "vds 0 d 0", "vsb b 0 0"]
    else:
        lines += ["vgs g 0 0", "vds d 0 0", "vsb 0 b 0"]

    vectors = []
    intrinsic = []
    for index, geometry in enumerate(found):
        name = f"xdevice{index}"
        if pmos:
            lines += [f"vdrain{index} d{index} d 0", f"vsource{index} 0 s{index} 0"]
        else:
            lines += [f"vdrain{index} d d{index} 0", f"vsource{index} s{index} 0 0"]
        lines.append(instance(name, (f"d{index}", "g", f"s{index}", "b"), flavour, geometry))
        vectors += [f"i(vdrain{index})", f"i(vsource{index})"]
        intrinsic += [f"{device_path(name, flavour)}[{parameter}]" for parameter in CAPACITANCES + CHARGES]
    caps = [f"{device_path(f'xdevice{index}', flavour)}[{parameter}]"
            for index in range(len(found)) for parameter in ("capbd", "capbs")]

    vsb_list = " ".join(f"{value:.9g}" for value in grid.vsb_v)
    lines += [".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              "set appendwrite",
              f"save {' '.join(vectors)}",
              f"foreach vsb_v {vsb_list}",
              "alter vsb dc = $vsb_v",
              f"dc vds {grid.vds_v[0]:.9g} {grid.vds_v[-1]:.9g} {grid.drain_step_v:.9g} "
              f"vgs {grid.vgs_v[0]:.9g} {grid.vgs_v[-1]:.9g} {grid.step_v:.9g}",
              f"wrdata {SWEEP_FILE} {' '.join(vectors)}",
              "destroy all",
              "end",
              f"save {' '.join(intrinsic)}",
              f"foreach vsb_v {' '.join(f'{value:.9g}' for value in cap_grid.vsb_v)}",
              "alter vsb dc = $vsb_v",
              f"dc vds {cap_grid.vds_v[0]:.9g} {cap_grid.vds_v[-1]:.9g} {cap_grid.drain_step_v:.9g} "
              f"vgs {cap_grid.vgs_v[0]:.9g} {cap_grid.vgs_v[-1]:.9g} {cap_grid.step_v:.9g}",
              f"wrdata {CAPS_FILE} {' '.join(intrinsic)}",
              "destroy all",
              "end",
              "save all",
              "alter vsb dc = 0",
              f"alter vgs dc = {CAP_VGS_V:.9g}",
              f"alter vds dc = {CAP_VDS_V:.9g}",
              "op",
              f"print {' '.join(caps)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors, intrinsic


def swept(text, names, grid, per_device, label):
    """A sweep over vsb, vgs and vds of several quantities of each device, as an array
    of device, vsb, vgs, vds and quantity."""
    blocks = sweep_blocks(text, names, grid.points, len(grid.vsb_v))
    scale = np.tile(grid.vds_v, len(grid.vgs_v))
    devices_count = len(names) // per_device
    found = np.empty((devices_count, len(grid.vsb_v), len(grid.vgs_v), len(grid.vds_v), per_device))
    for block, table in enumerate(blocks):
        if not np.allclose(table[:, 0], scale, atol=1e-6):
            raise TableError(f"{label} sweep {block + 1} does not step vds over the grid")
        for index in range(devices_count):
            columns = table[:, 1 + per_device * index: 1 + per_device * (index + 1)]
            found[index, block] = columns.reshape(len(grid.vgs_v), len(grid.vds_v), per_device)
    return found


def device_arrays(log, sweep, caps, flavour, found, grid, cap_grid, vectors, intrinsic):
    currents = swept(sweep, vectors, grid, 2, "current")
    id_a, is_a = currents[..., 0], currents[..., 1]
    intrinsic_values = swept(caps, intrinsic, cap_grid, len(CAPACITANCES) + len(CHARGES), "capacitance")
    capacitances, charges = intrinsic_values[..., :len(CAPACITANCES)], intrinsic_values[..., len(CAPACITANCES):]

    printed = printed_values(log)
    cdb_f = np.empty(len(found))
    csb_f = np.empty(len(found))
    for index in range(len(found)):
        path = device_path(f"xdevice{index}", flavour)
        for parameter, target in (("capbd", cdb_f), ("capbs", csb_f)):
            key = f"{path}[{parameter}]"
            if key not in printed:
                raise TableError(f"ngspice printed no {key}")
            target[index] = printed[key]

    # the swept currents are kept in single precision to halve the files
    width_um = np.array([geometry.w_um for geometry in found])
    per_um = width_um[:, None, None, None]
    return {
        "id_a_per_um": (id_a / per_um).astype(np.float32),
        "is_a_per_um": (is_a / per_um).astype(np.float32),
        "caps_f_per_um": (capacitances / per_um[..., None]).astype(np.float32),
        "charges_c_per_um": (charges / per_um[..., None]).astype(np.float32),
        "cdb_f_per_um": cdb_f / width_um,
        "csb_f_per_um": csb_f / width_um,
    }


def space_geometries(base_path, flavour):
    """Every geometry of a flavour that the search can give a searched device."""
    from ortolan import space

    path = Path(base_path)
    try:
        base = yaml.safe_load(path.read_text())
        space.check_base(base, str(path))
        found = space.geometries(base)
    except (OSError, yaml.YAMLError, space.SpaceError) as error:
        raise TableError(f"{path}: no search space read ({error})") from None
    return {Geometry(l_um, w_um, nf) for model, l_um, w_um, nf in found if model == flavour}


def device_table(sizing_path, flavour, point, out, generator, step_v=STEP_V, vsb_v=VSB_V, cells=None, work=None, also=(),
                 space_base=None):
    check_flavour(flavour)
    process, _, label = point.partition("_")
    if process not in PROCESSES or not label:
        raise TableError(f"unknown process and temperature {point!r}: expected for example tt_27 or ss_m40")
    temp_c = parse_temp(label)
    loaded = [load_sizing(path) for path in (sizing_path, *also)]
    found = geometries(loaded, flavour, cells)
    if space_base:
        found = sorted(set(found) | space_geometries(space_base, flavour))
    grid = make_grid(step_v, vsb_v)
    cap_grid = make_grid(max(step_v, CAP_STEP_V), CAP_VSB_V, step_v)

    deck, vectors, intrinsic = device_deck(flavour, process, temp_c, found, grid, cap_grid)
    log, sweep, caps = simulate(deck, work)
    arrays = device_arrays(log, sweep, caps, flavour, found, grid, cap_grid, vectors, intrinsic)

    arrays |= {
        "vgs_v": grid.vgs_v,
        "vds_v": grid.vds_v,
        "vsb_v": grid.vsb_v,
        "cap_vgs_v": cap_grid.vgs_v,
        "cap_vds_v": cap_grid.vds_v,
        "cap_vsb_v": cap_grid.vsb_v,
        "l_um": np.array([geometry.l_um for geometry in found]),
        "w_um": np.array([geometry.w_um for geometry in found]),
        "nf": np.array([geometry.nf for geometry in found]),
        "process": np.array(process),
        "temp_c": np.array(temp_c),
        "generator": np.array(generator),
    }
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial.npz")
    np.savez_compressed(partial, **arrays)
    partial.replace(out)
    return out


# passives

def passive_decks(loaded, corners):
    """One deck for each library section, which runs its corners at their temperatures."""
    resistor = loaded.device("bias", "RB")
    unit = loaded.capacitors.unit
    if resistor.model != "res_high_po_0p35":
        raise TableError(f"bias resistor RB is {resistor.model}, not res_high_po_0p35")

    sections = {}
    for corner in corners:
        sections.setdefault(section(corner), []).append(corner)

    decks = {}
    for name, members in sections.items():
        lines = [f"* passives at library section {name}",
                 f".lib {MODELS} {name}",
                 f"vr r 0 {RESISTOR_TEST_V:g}",
                 f"xrb 0 r 0 {kit.model_name(resistor.model)} L={resistor.l_um:g} mult=1 m=1",
                 "vc c 0 0 ac 1",
                 f"xunit c 0 {kit.model_name(unit.model)} W={unit.w_um:g} L={unit.l_um:g} MF=1 m=1",
                 ".control",
                 "set num_threads=1"]
        for index, corner in enumerate(members):
            lines += [f"option temp={float(corner['temp']):g}",
                      "op",
                      f"let rb_ohm_{index} = -{RESISTOR_TEST_V:g} / i(vr)",
                      f"print rb_ohm_{index}",
                      f"ac lin 1 {CAPACITOR_TEST_HZ:g} {CAPACITOR_TEST_HZ:g}",
                      f"let unit_ff_{index} = -imag(i(vc)) / (2 * pi * {CAPACITOR_TEST_HZ:g}) * 1e15",
                      f"print unit_ff_{index}"]
        lines += [".endc", ".end"]
        decks[name] = ("\n".join(lines) + "\n", [corner["name"] for corner in members])
    return decks, resistor, unit


def passive_values(log, names):
    printed = printed_values(log)
    values = {}
    for index, name in enumerate(names):
        for key in (f"rb_ohm_{index}", f"unit_ff_{index}"):
            if key not in printed:
                raise TableError(f"ngspice printed no {key} for corner {name}")
        values[name] = (printed[f"rb_ohm_{index}"], printed[f"unit_ff_{index}"])
    return values


def passive_run(loaded, corners, work=None):
    """Bias resistor and MIM unit of each corner by name, and the two devices."""
    decks, resistor, unit = passive_decks(loaded, corners)

    # one ngspice process for each section, because a process that sources
    # section after section slows down with every circuit it has loaded
    values = {}
    for name, (deck, names) in decks.items():
        log, _, _ = simulate(deck, None if work is None else Path(work) / name)
        values |= passive_values(log, names)
    return values, resistor, unit


def passive_devices(resistor, unit):
    return {
        "bias_resistor": {"name": "RB", "model": resistor.model, "w_um": resistor.w_um, "l_um": resistor.l_um,
                          "test_v": RESISTOR_TEST_V},
        "mim_unit": {"model": unit.model, "w_um": unit.w_um, "l_um": unit.l_um, "test_hz": CAPACITOR_TEST_HZ},
    }


def passive_entry(corner, values):
    bias_resistor_ohm, mim_unit_ff = values
    return {"section": section(corner), "temp_c": float(corner["temp"]),
            "bias_resistor_ohm": bias_resistor_ohm, "mim_unit_ff": mim_unit_ff}


def passives(sizing_path, limits_path, out, generator, work=None):
    loaded = load_sizing(sizing_path)
    corners = limits_corners(limits_path)
    values, resistor, unit = passive_run(loaded, corners, work)
    document = {"generator": generator, "devices": passive_devices(resistor, unit)}
    for corner in corners:
        document[corner["name"]] = passive_entry(corner, values[corner["name"]])
    return write_json(out, document)


def passive_point(corner):
    return f"{section(corner)}_{temp_label(float(corner['temp']))}"


def _read_passives(path):
    if not path.is_file():
        raise TableError(f"{path} is missing: run make tables")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not readable passives: {error}") from None
    if not isinstance(document, dict):
        raise TableError(f"{path}: not a mapping of passives")
    return document


def _checked_entry(entry, where):
    try:
        found = {key: entry[key] for key in PASSIVE_KEYS}
        float(found["temp_c"]), float(found["bias_resistor_ohm"]), float(found["mim_unit_ff"])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{where}: not a passives entry ({error!r})") from None
    return found


def corner_passives(sizing_path, corners, folder, generator, sources=()):
    """Bias resistor and MIM unit at each corner, keyed by corner name: from passives.json
    where it holds the corner's section and temperature, else from a file of that section
    and temperature under passives/, simulated where it is missing or older than one of
    the sources."""
    folder = Path(folder)
    path = folder / "passives.json"
    document = _read_passives(path)
    listed = {}
    for name, entry in document.items():
        if name not in ("generator", "devices"):
            entry = _checked_entry(entry, f"{path}: {name}")
            listed.setdefault((entry["section"], float(entry["temp_c"])), entry)

    found = {}
    cached = {}
    missing = {}
    for corner in corners:
        key = (section(corner), float(corner["temp"]))
        own = document.get(corner["name"])
        if own is not None and (own["section"], float(own["temp_c"])) == key:
            found[corner["name"]] = own
        elif key in listed:
            found[corner["name"]] = listed[key]
        else:
            point = folder / "passives" / f"{passive_point(corner)}.json"
            cached[corner["name"]] = (point, key)
            if stale(point, sources):
                missing.setdefault(point, corner)

    if missing:
        values, resistor, unit = passive_run(load_sizing(sizing_path), list(missing.values()))
        for point, corner in missing.items():
            write_json(point, {"generator": generator, "devices": passive_devices(resistor, unit),
                               **passive_entry(corner, values[corner["name"]])})

    for name, (point, key) in cached.items():
        entry = _checked_entry(_read_passives(point), point)
        if (entry["section"], float(entry["temp_c"])) != key:
            raise TableError(f"{point}: holds {entry['section']} at {entry['temp_c']} C, not {key[0]} at {key[1]:g} C")
        found[name] = entry
    return found


def stale(path, sources):
    """Whether a built file is missing or older than one of the files it is built from."""
    path = Path(path)
    if not path.is_file():
        return True
    built = path.stat().st_mtime_ns
    for source in sources:
        source = Path(source)
        if not source.is_file():
            raise TableError(f"{source}: needed to build {path}, not found")
        if source.stat().st_mtime_ns > built:
            return True
    return False


# mismatch

def mismatch_deck(flavour, found):
    pmos = is_pmos(flavour)
    lines = [f"* local mismatch of {flavour}, {MISMATCH_SAMPLES} samples of {len(found)} geometries",
             f".lib {MODELS} {MISMATCH_PROCESS}_mm",
             f".option seed={MISMATCH_SEED}",
             f".temp {MISMATCH_TEMP_C:g}"]
    if pmos:
        lines += ["vgs 0 g 0", f"vds 0 d {MISMATCH_VDS_V:g}"]
    else:
        lines += ["vgs g 0 0", f"vds d 0 {MISMATCH_VDS_V:g}"]

    vectors = []
    for index, geometry in enumerate(found):
        for sample in range(MISMATCH_SAMPLES):
            tag = f"{index}_{sample}"
            lines.append(f"vdrain{tag} d{tag} d 0" if pmos else f"vdrain{tag} d d{tag} 0")
            lines.append(instance(f"xdevice{tag}", (f"d{tag}", "g", "0", "0"), flavour, geometry))
            vectors.append(f"i(vdrain{tag})")

    lines += [".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              f"save {' '.join(vectors)}",
              f"dc vgs {VGS_START_V:g} {SWEEP_STOP_V:g} {MISMATCH_STEP_V:g}",
              f"wrdata {SWEEP_FILE} {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def crossing_v(vgs_v, current_a, target_a):
    """Gate voltage of the first rise of the current through the target, by log interpolation."""
    above = np.nonzero(current_a >= target_a)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    high = above[0]
    low = high - 1
    if current_a[low] <= 0:
        return float(vgs_v[high])
    fraction = math.log(target_a / current_a[low]) / math.log(current_a[high] / current_a[low])
    return float(vgs_v[low] + fraction * (vgs_v[high] - vgs_v[low]))


def mismatch_sigmas(sweep, found, vectors):
    vgs_v = steps(VGS_START_V, SWEEP_STOP_V, MISMATCH_STEP_V)
    table = sweep_blocks(sweep, vectors, len(vgs_v), 1)[0]
    if not np.allclose(table[:, 0], vgs_v, atol=1e-6):
        raise TableError("mismatch sweep does not step vgs over its grid")
    entries = []
    for index, geometry in enumerate(found):
        currents = table[:, 1 + index * MISMATCH_SAMPLES: 1 + (index + 1) * MISMATCH_SAMPLES]
        # a density that no sample reaches below the end of the sweep is written as null
        means = []
        sigmas = []
        for density in MISMATCH_DENSITIES_UA_PER_UM:
            target_a = density * 1e-6 * geometry.w_um
            crossings = [crossing_v(vgs_v, currents[:, sample], target_a) for sample in range(MISMATCH_SAMPLES)]
            reached = None not in crossings
            means.append(float(np.mean(crossings)) if reached else None)
            sigmas.append(float(np.std(crossings, ddof=1)) if reached else None)
        entries.append({"l_um": geometry.l_um, "w_um": geometry.w_um, "nf": geometry.nf,
                        "mean_vgs_v": means, "sigma_vgs_v": sigmas})
    return entries


def mismatch(sizing_path, flavour, out, generator, work=None, also=()):
    check_flavour(flavour)
    loaded = [load_sizing(path) for path in (sizing_path, *also)]
    found = geometries(loaded, flavour)
    deck, vectors = mismatch_deck(flavour, found)
    _, sweep, _ = simulate(deck, work)
    document = {
        "generator": generator,
        "flavour": flavour,
        "geometries": mismatch_sigmas(sweep, found, vectors),
    }
    return write_json(out, document)


def join_mismatch(parts, out, generator):
    flavours = {}
    for part in parts:
        path = Path(part)
        if not path.is_file():
            raise TableError(f"{path}: mismatch part not found")
        try:
            document = json.loads(path.read_text())
            flavour = check_flavour(document["flavour"])
            flavours[flavour] = {"generator": document["generator"], "geometries": document["geometries"]}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise TableError(f"{path}: not a mismatch part ({error})") from None
    document = {
        "generator": generator,
        "process": MISMATCH_PROCESS,
        "temp_c": MISMATCH_TEMP_C,
        "samples": MISMATCH_SAMPLES,
        "seed": MISMATCH_SEED,
        "vds_v": MISMATCH_VDS_V,
        "vsb_v": 0.0,
        "densities_ua_per_um": list(MISMATCH_DENSITIES_UA_PER_UM),
        "flavours": flavours,
    }
    return write_json(out, document)


def write_json(out, document):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial")
    partial.write_text(json.dumps(document, indent=1) + "\n")
    partial.replace(out)
    return out


# command line

def voltages(text):
    try:
        return tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected comma-separated volts, got {text!r}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    generator = "python3 -m ortolan.tables " + shlex.join(argv)
    parser = argparse.ArgumentParser(prog="python3 -m ortolan.tables")
    commands = parser.add_subparsers(dest="command", required=True)

    device = commands.add_parser("device", help="current and capacitance table of one flavour at one process and temperature")
    device.add_argument("sizing_file")
    device.add_argument("flavour")
    device.add_argument("point", help="process and temperature, for example tt_27 or ss_m40")
    device.add_argument("out")
    device.add_argument("--step-v", type=float, default=STEP_V, help="vgs and vds step")
    device.add_argument("--vsb-v", type=voltages, default=VSB_V, help="comma-separated vsb values")
    device.add_argument("--cells", help="comma-separated cells whose geometries are taken, beside the unit devices")
    device.add_argument("--work", help="run folder kept after the run")
    device.add_argument("--also", action="append", default=[], help="another sizing file whose devices the table holds too")
    device.add_argument("--space", help="base file of the search, whose every searched geometry the table holds too")

    passive = commands.add_parser("passives", help="bias resistor and MIM unit at every corner of the limits")
    passive.add_argument("sizing_file")
    passive.add_argument("limits_file")
    passive.add_argument("out")
    passive.add_argument("--work")

    spread = commands.add_parser("mismatch", help="local gate-voltage mismatch of one flavour at tt, 27 C")
    spread.add_argument("sizing_file")
    spread.add_argument("flavour")
    spread.add_argument("out")
    spread.add_argument("--work")
    spread.add_argument("--also", action="append", default=[], help="another sizing file whose devices are taken too")

    join = commands.add_parser("join", help="one mismatch file from the parts of each flavour")
    join.add_argument("out")
    join.add_argument("parts", nargs="+")

    points = commands.add_parser("points", help="print the process and temperature pairs of the limits")
    points.add_argument("limits_file")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "device":
            cells = arguments.cells.split(",") if arguments.cells else None
            device_table(arguments.sizing_file, arguments.flavour, arguments.point, arguments.out, generator,
                         arguments.step_v, arguments.vsb_v, cells, arguments.work, arguments.also, arguments.space)
        elif arguments.command == "passives":
            passives(arguments.sizing_file, arguments.limits_file, arguments.out, generator, arguments.work)
        elif arguments.command == "mismatch":
            mismatch(arguments.sizing_file, arguments.flavour, arguments.out, generator, arguments.work, arguments.also)
        elif arguments.command == "join":
            join_mismatch(arguments.parts, arguments.out, generator)
        else:
            print(" ".join(process_points(limits_corners(arguments.limits_file))))
    except TableError as error:
        print(f"ortolan.tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
