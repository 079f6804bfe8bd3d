import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from ortolan import kit


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_um: float
    l_um: float
    nf: int = 1

    @property
    def finger_w_um(self):
        return self.w_um / self.nf

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um


@dataclass(frozen=True)
class Capacitors:
    unit: Device
    cset_units: int
    crst_units: int
    ccm_units: int
    dummy_units: int

    @property
    def unit_ff(self):
        return kit.mim_ff(self.unit.w_um, self.unit.l_um)


@dataclass(frozen=True)
class Sizing:
    kit: str
    ratios: dict
    currents: dict
    capacitors: Capacitors
    cells: dict

    def device(self, cell, name):
        return self.cells[cell][name]

    def cell_devices(self, cell, schematics=None):
        """Every sized device of a cell, with the bias units that take their size from currents."""
        devices = dict(self.cells.get(cell, {}))
        for name, (unit, count, nf) in unit_devices(schematics or SCHEMATICS).get(cell, {}).items():
            reference = self.currents[unit]
            devices[name] = Device(name, reference.model, reference.w_um * count, reference.l_um, nf)
        return devices


SCHEMATICS = Path(__file__).resolve().parent.parent / "xschem"

# a device size in a schematic reads tcleval($cell(NAME.w)); the capacitor
# array, the bias units and the ratios have their own sections
DEVICE_REFERENCE = re.compile(r"\$(\w+)\((\w+)\.(?:w|l|nf)\)")

# a bias unit device reads its width as $currents(unit_nfet.w), or as a whole
# multiple of it, with the unit's length
UNIT_REFERENCE = re.compile(
    r"\{name=(\w+) [^}]*?W=\"tcleval\((?:\[expr (\d+) \* )?\$currents\((unit_nfet|unit_pfet)\.w\)\]?\)\"[^}]*? nf=(\d+)")
OWN_SECTIONS = ("cap_array", "currents", "ratios")

RATIO_KEYS = ("mirror_k", "ccm_m", "copy", "copy_error_e")
CURRENT_KEYS = ("unit_ua", "idwn_ua", "iup_ua")
CAPACITOR_COUNTS = ("cset_units", "crst_units", "ccm_units", "dummy_units")

# decoupling of the replica bias nodes against the followers' gates, in gate
# area; 12 rather than 10 leaves room for the overlap capacitance
DECAP_AREA_RATIO = 12
RATIO_TOLERANCE = 0.01


def _section(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SizingError(f"{where}: section '{key}' is missing or is not a mapping")
    return value


def _number(value, what, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{what}: expected a number, got {value!r}")
    if positive and value <= 0:
        raise SizingError(f"{what}: must be positive, got {value}")
    return float(value)


def _count(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizingError(f"{what}: expected a whole number of at least {least}, got {value!r}")
    return value


def _device(name, entry, where):
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: device {name} is not a mapping")
    model = entry.get("model")
    if model not in kit.FLAVORS:
        raise SizingError(f"{where}: device {name} has unknown model {model!r}")
    w_um = _number(entry.get("w_um"), f"{where}: {name} w_um")
    l_um = _number(entry.get("l_um"), f"{where}: {name} l_um")
    nf = _count(entry.get("nf", 1), f"{where}: {name} nf")
    device = Device(name, model, w_um, l_um, nf)

    flavor = kit.FLAVORS[model]
    if device.finger_w_um < flavor.w_min_um - 1e-9:
        raise SizingError(
            f"{where}: {name} finger width {device.finger_w_um:g} um is below "
            f"the kit minimum {flavor.w_min_um} um of {model}")
    if l_um < flavor.l_min_um - 1e-9:
        raise SizingError(
            f"{where}: {name} length {l_um:g} um is below the kit minimum "
            f"{flavor.l_min_um} um of {model}")
    if flavor.w_max_um and device.finger_w_um > flavor.w_max_um + 1e-9:
        raise SizingError(f"{where}: {name} width {device.finger_w_um:g} um is above {flavor.w_max_um} um")
    if flavor.l_max_um and l_um > flavor.l_max_um + 1e-9:
        raise SizingError(f"{where}: {name} length {l_um:g} um is above {flavor.l_max_um} um")
    return device


def _close(actual, stated):
    return abs(actual - stated) <= RATIO_TOLERANCE * abs(stated)


def _check_ratios(sizing, where):
    rx = sizing.cells["rx_path"]
    ratios = sizing.ratios
    for diode, output in (("M1", "M2"), ("M5", "M6")):
        if rx[diode].l_um != rx[output].l_um or rx[diode].model != rx[output].model:
            raise SizingError(f"{where}: mirror {diode}/{output} differs in model or length")
        k = rx[output].w_um / rx[diode].w_um
        if not _close(k, ratios["mirror_k"]):
            raise SizingError(f"{where}: {output}/{diode} gives k = {k:.4g}, not the stated {ratios['mirror_k']}")

    caps = sizing.capacitors
    if caps.cset_units != caps.crst_units:
        raise SizingError(f"{where}: CSET has {caps.cset_units} units and CRST {caps.crst_units}")
    m = caps.ccm_units / caps.cset_units
    if not _close(m, ratios["ccm_m"]):
        raise SizingError(f"{where}: CCM / CSET is {m:.4g}, not the stated ccm_m {ratios['ccm_m']}")
    copy = (1 + ratios["copy_error_e"]) / ratios["ccm_m"]
    if not _close(copy, ratios["copy"]):
        raise SizingError(f"{where}: (1 + e) / m is {copy:.4g}, not the stated copy {ratios['copy']}")


def _check_currents(sizing, where):
    currents = sizing.currents
    rx = sizing.cells["rx_path"]
    for key, name, unit in (("idwn_ua", "MDN", "unit_nfet"), ("iup_ua", "MUP", "unit_pfet")):
        reference = currents[unit]
        source = rx[name]
        if source.model != reference.model or source.l_um != reference.l_um:
            raise SizingError(f"{where}: {name} differs from {unit} in model or length")
        current = currents["unit_ua"] * source.w_um / reference.w_um
        if not _close(current, currents[key]):
            raise SizingError(f"{where}: {name} carries {current:.4g} uA, not the stated {key} {currents[key]}")


def _check_decoupling(sizing, where):
    rx = sizing.cells["rx_path"]
    for decap, follower in (("MCN", "MNI"), ("MCP", "MPI")):
        ratio = rx[decap].gate_area_um2 / rx[follower].gate_area_um2
        if ratio < DECAP_AREA_RATIO:
            raise SizingError(
                f"{where}: {decap} has {ratio:.3g} times the gate area of {follower}, "
                f"below {DECAP_AREA_RATIO}")


def required_devices(folder=SCHEMATICS):
    """Every device that the schematics size from the sizing file, by cell."""
    required = {}
    for schematic in sorted(Path(folder).glob("*.sch")):
        for cell, name in DEVICE_REFERENCE.findall(schematic.read_text()):
            if cell not in OWN_SECTIONS:
                required.setdefault(cell, set()).add(name)
    if not required:
        raise SizingError(f"{folder}: no schematic sizes a device from the sizing file")
    return required


def unit_devices(folder=SCHEMATICS):
    """Devices of the cell schematics sized as bias units: unit, count of units and fingers, by cell."""
    found = {}
    for schematic in sorted(Path(folder).glob("*.sch")):
        if schematic.stem.endswith("_tb"):
            continue
        for name, count, unit, nf in UNIT_REFERENCE.findall(schematic.read_text()):
            found.setdefault(schematic.stem, {})[name] = (unit, int(count or 1), int(nf))
    return found


def load(path, schematics=SCHEMATICS):
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise SizingError(f"{where}: sizing file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SizingError(f"{where}: not valid YAML ({error})") from None
    return parse(data, where, schematics)


def parse(data, where, schematics=SCHEMATICS):
    """A sizing from the mapping of a sizing file; where names it in messages."""
    if not isinstance(data, dict):
        raise SizingError(f"{where}: expected a mapping at the top level")

    if data.get("kit") not in kit.KITS:
        raise SizingError(f"{where}: unknown kit {data.get('kit')!r}")

    ratios_section = _section(data, "ratios", where)
    ratios = {}
    for key in RATIO_KEYS:
        if key not in ratios_section:
            raise SizingError(f"{where}: ratios.{key} is missing")
        ratios[key] = _number(ratios_section[key], f"{where}: ratios.{key}", positive=key != "copy_error_e")

    currents_section = _section(data, "currents", where)
    currents = {}
    for key in CURRENT_KEYS:
        if key not in currents_section:
            raise SizingError(f"{where}: currents.{key} is missing")
        currents[key] = _number(currents_section[key], f"{where}: currents.{key}")
    for key in ("unit_nfet", "unit_pfet"):
        currents[key] = _device(key, currents_section.get(key), f"{where}: currents")

    caps_section = _section(data, "capacitors", where)
    unit = _device("unit", caps_section.get("unit"), f"{where}: capacitors")
    if unit.model != "cap_mim_m3_1":
        raise SizingError(f"{where}: capacitor unit must be cap_mim_m3_1, got {unit.model}")
    counts = {}
    for key in CAPACITOR_COUNTS:
        if key not in caps_section:
            raise SizingError(f"{where}: capacitors.{key} is missing")
        counts[key] = _count(caps_section[key], f"{where}: capacitors.{key}")
    capacitors = Capacitors(unit, **counts)

    cells_section = _section(data, "cells", where)
    cells = {}
    for cell, required in sorted(required_devices(schematics).items()):
        entries = _section(cells_section, cell, f"{where}: cells")
        missing = sorted(name for name in required if name not in entries)
        if missing:
            raise SizingError(f"{where}: cell {cell} is missing device(s) {', '.join(missing)}")
        extra = [name for name in entries if name not in required]
        if extra:
            raise SizingError(f"{where}: cell {cell} has device(s) {', '.join(extra)} that no schematic uses")
        cells[cell] = {name: _device(name, entry, f"{where}: {cell}") for name, entry in entries.items()}
    unused = sorted(set(cells_section) - set(cells))
    if unused:
        raise SizingError(f"{where}: cell(s) {', '.join(unused)} are in no schematic")

    sizing = Sizing(data["kit"], ratios, currents, capacitors, cells)
    _check_ratios(sizing, where)
    _check_currents(sizing, where)
    _check_decoupling(sizing, where)
    return sizing
