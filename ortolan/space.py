import copy
import itertools
from dataclasses import asdict, dataclass

from ortolan import placement

# the grid that the search walks, in this order
GRID = {
    "mirror_k": (0.25, 0.375, 0.5),
    "mirror_l_um": ((0.35, 0.35), (0.5, 0.35), (0.5, 0.5)),
    "mirror_scale": (0.5, 1.0),
    "idwn_fingers": (4, 6, 8, 10),
    "iup_fingers": (2, 3, 4, 5),
    "ccm_m": (2, 4),
    "copy_scale": (0.5, 1.0),
    "set1_pull_up_um": (2.0, 4.0, 6.0),
    "set2_pull_down_um": (1.0, 1.5, 2.0),
    "input_scale": (1, 2),
}

# fingers of the mirror diodes and of the compensation copies at scale 1
MIRROR_DIODE_FINGERS = 8
MIRROR_FINGER_UM = {"M1": 5.0, "M5": 2.5}
COPY_FINGERS = {"P": 14, "N": 6}
COPY_FINGER_UM = 5.0

# the PMOS cascode of the compensation diode keeps six fingers for every seven of the diode
CASCODE_PER_DIODE = 6 / 7

# the input stage at XC: its followers, the replica that sets their bias, and the
# decoupling of that bias scale together, so that the standing current stays and
# the decoupling keeps its ratio to the followers' gates
INPUT_STAGE = ("MNI", "MPI", "MRN", "MRP", "MRX", "MCN", "MCP")

SEARCHED = {
    "rx_path": ("M1", "M2", "M5", "M6", "MDN", "MUP", "MB1P", "MIN"),
    "comp_input": ("MPD", "MPK", "MPS", "MPR", "MND", "MNK", "MNS", "MNR") + INPUT_STAGE,
}


class SpaceError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    mirror_k: float
    mirror_l_um: tuple
    mirror_scale: float
    idwn_fingers: int
    iup_fingers: int
    ccm_m: int
    copy_scale: float
    set1_pull_up_um: float
    set2_pull_down_um: float
    input_scale: int = 1

    def label(self):
        # the input stage is named only where the search widened it
        stage = "" if self.input_scale == 1 else f", input stage x{self.input_scale}"
        return (f"k {self.mirror_k:g}, l {self.mirror_l_um[0]:g}/{self.mirror_l_um[1]:g} um, mirror x{self.mirror_scale:g}, "
                f"IDWN {self.idwn_fingers} and IUP {self.iup_fingers} fingers, m {self.ccm_m}, copy x{self.copy_scale:g}, "
                f"MB1P {self.set1_pull_up_um:g} um, MIN {self.set2_pull_down_um:g} um{stage}")

    def as_dict(self):
        found = asdict(self)
        found["mirror_l_um"] = list(self.mirror_l_um)
        return found


def candidates(grid=GRID):
    names = list(Candidate.__dataclass_fields__)
    if set(grid) != set(names):
        raise SpaceError(f"the grid must give exactly {', '.join(names)}")
    return [Candidate(**dict(zip(names, values))) for values in itertools.product(*(grid[name] for name in names))]


def _device(model, w_um, l_um, nf):
    return {"model": model, "w_um": round(w_um, 6), "l_um": round(l_um, 6), "nf": int(nf)}


def _fingers(value, what):
    if abs(value - round(value)) > 1e-9 or round(value) < 1:
        raise SpaceError(f"{what} comes to {value:g} fingers, not a whole number")
    return int(round(value))


def searched_devices(base, candidate):
    """Sizes of the searched devices of one candidate, by cell, in sizing-file form."""
    rx = base["cells"]["rx_path"]
    comp = base["cells"]["comp_input"]
    unit_n = base["currents"]["unit_nfet"]
    unit_p = base["currents"]["unit_pfet"]
    p_l, n_l = candidate.mirror_l_um
    found = {"rx_path": {}, "comp_input": {}}

    # mirrors
    for diode, output, l_um in (("M1", "M2", p_l), ("M5", "M6", n_l)):
        finger_um = MIRROR_FINGER_UM[diode] * candidate.mirror_scale
        output_fingers = _fingers(MIRROR_DIODE_FINGERS * candidate.mirror_k, f"{output} at k = {candidate.mirror_k}")
        model = rx[diode]["model"]
        found["rx_path"][diode] = _device(model, finger_um * MIRROR_DIODE_FINGERS, l_um, MIRROR_DIODE_FINGERS)
        found["rx_path"][output] = _device(model, finger_um * output_fingers, l_um, output_fingers)

    # hold sources, in unit devices
    found["rx_path"]["MDN"] = _device(unit_n["model"], unit_n["w_um"] * candidate.idwn_fingers, unit_n["l_um"], candidate.idwn_fingers)
    found["rx_path"]["MUP"] = _device(unit_p["model"], unit_p["w_um"] * candidate.iup_fingers, unit_p["l_um"], candidate.iup_fingers)

    # decision thresholds
    found["rx_path"]["MB1P"] = _device(rx["MB1P"]["model"], candidate.set1_pull_up_um, rx["MB1P"]["l_um"], 1)
    found["rx_path"]["MIN"] = _device(rx["MIN"]["model"], candidate.set2_pull_down_um, rx["MIN"]["l_um"], 1)

    # compensation diodes and copies: each copy is 1/m of its diode
    for side, names in (("P", ("MPD", "MPK", "MPS", "MPR")), ("N", ("MND", "MNK", "MNS", "MNR"))):
        diode_name, cascode_name, copy_name, reset_name = names
        copy_fingers = _fingers(COPY_FINGERS[side] * candidate.copy_scale, f"{copy_name} at scale {candidate.copy_scale}")
        diode_fingers = copy_fingers * candidate.ccm_m
        cascode_fingers = _fingers(diode_fingers * CASCODE_PER_DIODE, cascode_name) if side == "P" else diode_fingers
        for name, fingers in ((diode_name, diode_fingers), (cascode_name, cascode_fingers),
                              (copy_name, copy_fingers), (reset_name, copy_fingers)):
            entry = comp[name]
            found["comp_input"][name] = _device(entry["model"], COPY_FINGER_UM * fingers, entry["l_um"], fingers)

    # input stage at XC, in whole multiples of the base
    for name in INPUT_STAGE:
        entry = comp[name]
        scale = candidate.input_scale
        found["comp_input"][name] = _device(entry["model"], entry["w_um"] * scale, entry["l_um"], entry["nf"] * scale)
    return found


def capacitor_units(capacitor_ff, unit_ff):
    """Units of CSET and CRST nearest the capacitance asked for, in an even count of at
    least two, because the common-centroid array places every group in point-symmetric
    pairs."""
    return max(2, 2 * int(round(capacitor_ff / unit_ff / 2)))


def sizing_data(base, candidate, cset_units):
    """The whole sizing of one candidate: the base file with the searched devices,
    ratios, hold currents and capacitor counts replaced."""
    data = copy.deepcopy(base)
    for cell, entries in searched_devices(base, candidate).items():
        data["cells"][cell].update(entries)
    unit_ua = base["currents"]["unit_ua"]
    data["currents"]["idwn_ua"] = unit_ua * candidate.idwn_fingers
    data["currents"]["iup_ua"] = unit_ua * candidate.iup_fingers
    data["ratios"] = {"mirror_k": candidate.mirror_k, "ccm_m": candidate.ccm_m,
                      "copy": round(1.0 / candidate.ccm_m, 6), "copy_error_e": 0.0}
    caps = data["capacitors"]
    caps["cset_units"] = cset_units
    caps["crst_units"] = cset_units
    caps["ccm_units"] = cset_units * candidate.ccm_m
    total = cset_units * (2 + candidate.ccm_m)
    rows, columns = placement.core_shape(total)
    caps["dummy_units"] = 2 * (rows + columns) + 4
    return data


def geometries(base, grid=GRID):
    """Every (model, l_um, w_um, nf) that a candidate of the grid gives a searched device."""
    found = set()
    for candidate in candidates(grid):
        for entries in searched_devices(base, candidate).values():
            found |= {(entry["model"], entry["l_um"], entry["w_um"], entry["nf"]) for entry in entries.values()}
    return sorted(found)


def check_base(base, where):
    """The base file must name every searched device and the unit devices."""
    try:
        cells = base["cells"]
        for cell, names in SEARCHED.items():
            missing = [name for name in names if name not in cells[cell]]
            if missing:
                raise SpaceError(f"{where}: cell {cell} of the base file has no {', '.join(missing)}")
        for key in ("unit_nfet", "unit_pfet", "unit_ua"):
            base["currents"][key]
    except (KeyError, TypeError) as error:
        raise SpaceError(f"{where}: the base file has no {error}") from None


def unit_counts_total(data):
    caps = data["capacitors"]
    return caps["cset_units"] + caps["crst_units"] + caps["ccm_units"] + caps["dummy_units"]
