import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ortolan.tables import TableError, temp_label

FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
GRIDS = ("vsb_v", "vgs_v", "vds_v")
CAP_GRIDS = ("cap_vsb_v", "cap_vgs_v", "cap_vds_v")
ARRAYS = ("id_a_per_um", "is_a_per_um")
VECTORS = ("l_um", "w_um", "nf", "cdb_f_per_um", "csb_f_per_um")

# the intrinsic capacitances of BSIM4 as ngspice gives them, the slope of each terminal's
# charge in each terminal's voltage: row terminal, column terminal
CAPACITANCES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")

# the intrinsic charge of gate, drain and source, in the table's sense
CHARGES = ("qg", "qd", "qs")

# capacitance is read at this bias, in volts, until an operating point is known
CAPACITANCE_BIAS_V = {"vsb_v": 0.0, "vgs_v": 0.9, "vds_v": 0.9}


def polarity(flavour):
    if flavour not in FLAVOURS:
        raise TableError(f"no table flavour {flavour}")
    return 1.0 if flavour.startswith("nfet") else -1.0


def table_path(folder, flavour, process, temp_c):
    return Path(folder) / flavour / f"{process}_{temp_label(temp_c)}.npz"


def _read(path):
    if not path.is_file():
        raise TableError(f"{path} is missing: run make tables")
    try:
        with np.load(path) as data:
            found = {key: data[key] for key in data.files}
    except (OSError, ValueError) as error:
        raise TableError(f"{path} is not a readable table: {error}") from None
    missing = [key for key in (*GRIDS, *CAP_GRIDS, *ARRAYS, *VECTORS, "caps_f_per_um", "charges_c_per_um") if key not in found]
    if missing:
        raise TableError(f"{path} has no {', '.join(missing)}")
    shape = (len(found["l_um"]), *(len(found[key]) for key in GRIDS))
    for key in ARRAYS:
        if found[key].shape != shape:
            raise TableError(f"{path}: {key} has shape {found[key].shape}, the grids give {shape}")
    cap_shape = (len(found["l_um"]), *(len(found[key]) for key in CAP_GRIDS), len(CAPACITANCES))
    if found["caps_f_per_um"].shape != cap_shape:
        raise TableError(f"{path}: caps_f_per_um has shape {found['caps_f_per_um'].shape}, the grids give {cap_shape}")
    charge_shape = (*cap_shape[:-1], len(CHARGES))
    if found["charges_c_per_um"].shape != charge_shape:
        raise TableError(f"{path}: charges_c_per_um has shape {found['charges_c_per_um'].shape}, the grids give {charge_shape}")
    for key in VECTORS:
        if found[key].shape != shape[:1]:
            raise TableError(f"{path}: {key} has {found[key].shape[0]} entries for {shape[0]} geometries")
    for key in (*GRIDS, *CAP_GRIDS):
        steps = np.diff(found[key])
        if len(steps) == 0 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * abs(steps[0]):
            raise TableError(f"{path}: grid {key} is not uniform and rising")
    for key in (*ARRAYS, "caps_f_per_um", "charges_c_per_um"):
        if not np.all(np.isfinite(found[key])):
            raise TableError(f"{path}: {key} holds a value that is not a number")
    return found


@dataclass
class Tables:
    """Stacked device tables of several corners, one row per corner and geometry."""

    grids: dict
    cap_grids: dict
    id_a_per_um: np.ndarray
    is_a_per_um: np.ndarray
    caps_f_per_um: np.ndarray
    charges_c_per_um: np.ndarray
    cdb_f_per_um: np.ndarray
    csb_f_per_um: np.ndarray
    rows: dict

    def __post_init__(self):
        # single precision halves the memory that every lookup walks through
        self.stack = np.ascontiguousarray(np.stack([self.id_a_per_um, self.is_a_per_um], axis=-1), dtype=np.float32)
        self.intrinsic = np.ascontiguousarray(np.concatenate([self.caps_f_per_um, self.charges_c_per_um], axis=-1), dtype=np.float32)

    def row(self, process, temp_c, flavour, l_um, w_um, nf):
        """The row of a device of the sizing: the tables hold every device at its own
        width and fingers, because the kit's corner shifts follow the whole width."""
        key = (process, temp_label(temp_c), flavour, round(l_um, 6), round(w_um, 6), int(nf))
        if key not in self.rows:
            raise TableError(f"no table of {flavour} l={l_um:g} um, w={w_um:g} um, nf={nf} at {process} {temp_c:g} C: "
                             "run make tables with this sizing")
        return self.rows[key]


def load(folder, points):
    """Tables of every (process, temp_c) pair in points, for the four flavours."""
    grids = None
    stacks = {key: [] for key in (*ARRAYS, "caps_f_per_um", "charges_c_per_um", "cdb_f_per_um", "csb_f_per_um")}
    rows = {}
    for process, temp_c in points:
        for flavour in FLAVOURS:
            path = table_path(folder, flavour, process, temp_c)
            found = _read(path)
            if grids is None:
                grids = {key: found[key].astype(float) for key in GRIDS}
                cap_grids = {key[4:]: found[key].astype(float) for key in CAP_GRIDS}
            elif any(not np.allclose(grids[key], found[key]) for key in GRIDS) or \
                    any(not np.allclose(cap_grids[key[4:]], found[key]) for key in CAP_GRIDS):
                raise TableError(f"{path}: its grid differs from the other tables")
            for index, (l_um, w_um, nf) in enumerate(zip(found["l_um"], found["w_um"], found["nf"])):
                rows[(process, temp_label(temp_c), flavour, round(float(l_um), 6), round(float(w_um), 6), int(nf))] = len(stacks["cdb_f_per_um"])
                for key in stacks:
                    stacks[key].append(found[key][index])
    if grids is None:
        raise TableError("no corner asked for")
    return Tables(grids, cap_grids, *(np.asarray(stacks[key], dtype=np.float64)
                                      for key in (*ARRAYS, "caps_f_per_um", "charges_c_per_um", "cdb_f_per_um", "csb_f_per_um")), rows)


def _locate(grid, value):
    """Cell and fraction of a value on a uniform grid; beyond the grid the end cell
    carries on linearly, so a forward junction keeps conducting past the table."""
    step = grid[1] - grid[0]
    position = (value - grid[0]) / step
    index = np.clip(np.floor(position), 0, len(grid) - 2).astype(np.int64)
    return index, position - index, 1.0 / step


def trilinear(table, row, vsb, vgs, vds, grids):
    """A table's value and its slopes at (vsb, vgs, vds); linear beyond the grid.
    The table may carry a last axis of several quantities, which come back along it."""
    ib, fb, sb = _locate(grids["vsb_v"], vsb)
    ig, fg, sg = _locate(grids["vgs_v"], vgs)
    id_, fd, sd = _locate(grids["vds_v"], vds)
    _, nb, ng, nd = table.shape[:4]
    flat = table.reshape(-1, *table.shape[4:])
    base = ((row * nb + ib) * ng + ig) * nd + id_
    if table.ndim == 5:
        fb, fg, fd, sb, sg, sd = (value[..., None] for value in (fb, fg, fd, sb, sg, sd))
    offsets = np.array([(b * ng + g) * nd + d for b in (0, 1) for g in (0, 1) for d in (0, 1)])
    corners = flat[base[..., None] + offsets]
    if table.ndim == 5:
        corners = np.moveaxis(corners, -2, 0)
    else:
        corners = np.moveaxis(corners, -1, 0)
    c000, c001, c010, c011, c100, c101, c110, c111 = corners
    along_d = (c001 - c000, c011 - c010, c101 - c100, c111 - c110)
    e00 = c000 + along_d[0] * fd
    e01 = c010 + along_d[1] * fd
    e10 = c100 + along_d[2] * fd
    e11 = c110 + along_d[3] * fd
    low = e00 + (e01 - e00) * fg
    high = e10 + (e11 - e10) * fg
    value = low + (high - low) * fb
    by_vsb = (high - low) * sb
    by_vgs = ((e01 - e00) * (1 - fb) + (e11 - e10) * fb) * sg
    low_d = along_d[0] + (along_d[1] - along_d[0]) * fg
    high_d = along_d[2] + (along_d[3] - along_d[2]) * fg
    by_vds = (low_d + (high_d - low_d) * fb) * sd
    return value, by_vsb, by_vgs, by_vds


def channel(tables, row, vgs, vds, vsb):
    """Drain current in and source current out of a device in the table's sense, per um,
    with their slopes in vgs, vds and vsb; a negative vds swaps drain and source."""
    reverse = vds < 0
    vgs_e = np.where(reverse, vgs - vds, vgs)
    vds_e = np.abs(vds)
    vsb_e = np.where(reverse, vsb + vds, vsb)
    value, by_vsb, by_vgs, by_vds = trilinear(tables.stack, row, vsb_e, vgs_e, vds_e, tables.grids)
    i_d, d_b, d_g, d_d = value[..., 0], by_vsb[..., 0], by_vgs[..., 0], by_vds[..., 0]
    i_s, s_b, s_g, s_d = value[..., 1], by_vsb[..., 1], by_vgs[..., 1], by_vds[..., 1]

    # reversed, the table's source current leaves through the drain
    drain = np.where(reverse, -i_s, i_d)
    source = np.where(reverse, -i_d, i_s)
    drain_slopes = (
        np.where(reverse, -s_g, d_g),
        np.where(reverse, s_g + s_d - s_b, d_d),
        np.where(reverse, -s_b, d_b),
    )
    source_slopes = (
        np.where(reverse, -d_g, s_g),
        np.where(reverse, d_g + d_d - d_b, s_d),
        np.where(reverse, -d_b, s_b),
    )
    return drain, source, drain_slopes, source_slopes


def capacitances(tables, row, vgs, vds, vsb):
    """The nine intrinsic capacitances per um in the order of CAPACITANCES and the three
    charges per um in the order of CHARGES, in the table's sense, with drain and source
    swapped back for a device that runs reversed."""
    reverse = vds < 0
    vgs_e = np.where(reverse, vgs - vds, vgs)
    vds_e = np.abs(vds)
    vsb_e = np.where(reverse, vsb + vds, vsb)
    value = trilinear(tables.intrinsic, row, vsb_e, vgs_e, vds_e, tables.cap_grids)[0]
    caps, charges = value[..., :len(CAPACITANCES)], value[..., len(CAPACITANCES):]
    caps = np.where(reverse[..., None], caps[..., [CAPACITANCES.index(name) for name in SWAPPED]], caps)
    charges = np.where(reverse[..., None], charges[..., [0, 2, 1]], charges)
    return caps, charges


# each capacitance of a reversed device read from the table's entry with drain and source swapped
SWAPPED = tuple(name[0] + {"d": "s", "s": "d", "g": "g"}[name[1]] + {"d": "s", "s": "d", "g": "g"}[name[2]]
                for name in CAPACITANCES)


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing: run make tables")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not readable {what}: {error}") from None


def spread_v(mismatch, flavour, l_um, w_um, nf, density_ua_per_um):
    """One sigma of a device's gate voltage in the mismatch run, at the tabulated density
    nearest the one asked: the device itself where the run held it, else the device of its
    flavour and length nearest in width, scaled by the square root of the width."""
    try:
        entries = mismatch["flavours"][flavour]["geometries"]
        densities = mismatch["densities_ua_per_um"]
    except (KeyError, TypeError):
        raise TableError(f"mismatch holds no {flavour}: run make tables") from None
    nearest = min(range(len(densities)), key=lambda index: abs(math.log(densities[index] / max(density_ua_per_um, 1e-3))))
    found = [entry for entry in entries if abs(entry["l_um"] - l_um) < 1e-6 and entry["sigma_vgs_v"][nearest] is not None]
    if not found:
        raise TableError(f"mismatch holds no {flavour} l={l_um:g} um at {densities[nearest]:g} uA per um")
    exact = [entry for entry in found if abs(entry["w_um"] - w_um) < 1e-6 and entry["nf"] == nf]
    entry = exact[0] if exact else min(found, key=lambda entry: abs(math.log(entry["w_um"] / w_um)))
    return entry["sigma_vgs_v"][nearest] * math.sqrt(entry["w_um"] / w_um)


def inverter_threshold_v(tables, vdd, up_rows, up_w_um, down_rows, down_w_um, steps):
    """Input level at which a static inverter's output sits at half the supply, by bisection;
    the rows and widths may be arrays of like shape, one inverter each."""
    shape = np.broadcast_shapes(np.shape(up_rows), np.shape(up_w_um), np.shape(down_rows), np.shape(down_w_um))
    low = np.zeros(shape)
    high = np.full(shape, float(vdd))
    half = np.full(shape, vdd / 2)
    still = np.zeros(shape)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        source = channel(tables, np.broadcast_to(up_rows, shape), vdd - middle, half, still)[0] * up_w_um
        sink = channel(tables, np.broadcast_to(down_rows, shape), middle, half, still)[0] * down_w_um
        high = np.where(sink > source, middle, high)
        low = np.where(sink > source, low, middle)
    return 0.5 * (low + high)

