import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from ortolan import kit, tables


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Target:
    cmti_vns: float
    supply_v: tuple
    temperature_c: tuple
    capacitor_ff: float
    cmti_dynamic_vns: float
    delay_ns: float
    iq_ua: float
    margin: float
    iq_margin: float
    cmti_margin: float
    delay_margin: float
    samples: int
    seed: int
    name: str
    path: str
    given_margins: tuple = ()

    def asked(self, row):
        """The margin that a row of the search must hold."""
        return getattr(self, ROW_MARGINS[row])


@dataclass(frozen=True)
class Allowance:
    key: str
    rows: tuple
    figure: str
    error: str
    default: float
    run: str


MARGINS_CHECK_RUN = ("make margins-check at commit 57165f2, the hand sizing at tt, sf_1v98_125c and ss_1v60_m40c "
                     "(Margin model, Against simulation, hand sizing)")

# where a target gives no margin, each row asks the model's measured error for its kind
# of figure
ALLOWANCES = (
    Allowance("iq_margin", ("iq",), "iq against the hold bench", "within 5 %", 1.05,
              "hold bench at fs_1v98_125c, the corner of greatest iq: 258.5 against 248 uA for the hand sizing and "
              "236 against 226 uA for the sizing chosen at commit 0e6d84f, signed off on its schematic "
              "(Design review, Findings of the margin model, N9)"),
    Allowance("cmti_margin", ("cmti_quasi_static", "cmti_residual_3sigma"),
              "rising trip slew against the trip-slew bench", "within 6 %", 1.06, MARGINS_CHECK_RUN),
    # the least ratio of the comparison, at ss_1v60_m40c with VCC 1.98 V, sets the default
    Allowance("delay_margin", ("delay_to_det",), "delay against the transfer bench", "0.67 to 0.71 of the bench", 1.49,
              MARGINS_CHECK_RUN),
    Allowance("margin", ("transient ramps",), "rising trip slew against the trip-slew bench", "within 6 %", 1.06,
              MARGINS_CHECK_RUN),
)
ROW_MARGINS = {row: allowance.key for allowance in ALLOWANCES for row in allowance.rows}

REQUIRED = ("cmti_vns", "supply_v", "temperature_c", "capacitor_ff")
DEFAULTS = {"cmti_dynamic_vns": 5.0, "delay_ns": 2.5, "iq_ua": 300.0, "samples": 40, "seed": 1,
            **{allowance.key: allowance.default for allowance in ALLOWANCES}}
POSITIVE = ("cmti_vns", "capacitor_ff", "cmti_dynamic_vns", "delay_ns", "iq_ua")
NAME = re.compile(r"[\w.-]+")
TOLERANCE = 1e-9


def _number(value, key, where, positive=False, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{where}: {key} must be a number, got {value!r}")
    if positive and value <= 0:
        raise TargetError(f"{where}: {key} must be positive, got {value}")
    if least is not None and value < least:
        raise TargetError(f"{where}: {key} must be at least {least}, got {value}")
    return float(value)


def _count(value, key, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise TargetError(f"{where}: {key} must be a whole number of at least {least}, got {value!r}")
    return value


def _span(value, key, where, positive, envelope, unit):
    if not isinstance(value, list) or len(value) != 2:
        raise TargetError(f"{where}: {key} must be a list of two numbers [low, high], got {value!r}")
    low, high = (_number(end, key, where, positive) for end in value)
    if low > high:
        raise TargetError(f"{where}: {key} is inverted, low {low:g} is above high {high:g}")
    for end in (low, high):
        if not envelope[0] - TOLERANCE <= end <= envelope[1] + TOLERANCE:
            raise TargetError(f"{where}: {key}: {end:.9g} {unit} lies outside the kit's envelope of "
                              f"{envelope[0]:g} to {envelope[1]:g} {unit}")
    return low, high


def _whole_degrees(span, key, where):
    # the device tables are labelled by whole degrees
    for end in span:
        if end != round(end):
            raise TargetError(f"{where}: {key}: {end:g} C is not a whole number of degrees")
    return span


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"{path}: target file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TargetError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise TargetError(f"{path}: not a YAML mapping of target keys")

    unknown = [str(key) for key in data if key not in REQUIRED and key not in DEFAULTS and key != "name"]
    if unknown:
        raise TargetError(f"{path}: unknown key {', '.join(unknown)}")
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise TargetError(f"{path}: required key {', '.join(missing)} is missing")
    values = {**DEFAULTS, **data}

    name = values.get("name", path.stem)
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise TargetError(f"{path}: name must be a word of letters, digits, dots or dashes, got {name!r}")

    return Target(
        **{key: _number(values[key], key, path, positive=True) for key in POSITIVE},
        supply_v=_span(values["supply_v"], "supply_v", path, True, kit.SUPPLY_V, "V"),
        temperature_c=_whole_degrees(_span(values["temperature_c"], "temperature_c", path, False, kit.TEMPERATURE_C, "C"),
                                     "temperature_c", path),
        **{allowance.key: _number(values[allowance.key], allowance.key, path, least=1) for allowance in ALLOWANCES},
        samples=_count(values["samples"], "samples", path, least=1),
        seed=_count(values["seed"], "seed", path, least=0),
        name=name,
        path=str(path),
        given_margins=tuple(allowance.key for allowance in ALLOWANCES if allowance.key in data),
    )


def supply_label(supply_v):
    whole, _, fraction = f"{supply_v:.4f}".rstrip("0").partition(".")
    return f"{whole}v{fraction.ljust(2, '0')}"


def _corner(process, supply_v, temp_c, rescap=None, tag=None):
    name = f"{tag or process}_{supply_label(supply_v)}_{tables.temp_label(temp_c)}c"
    corner = {"name": name, "process": process, "vdd": supply_v, "temp": temp_c}
    if rescap is not None:
        corner |= {"res": rescap, "cap": rescap}
    return corner


def _nearest(value, span):
    return min(max(value, span[0]), span[1])


def corners(target):
    """The corners of a target's own spans: tt at the nominal supply and temperature, or
    the nearest ends of the spans, each process corner at every pair of span ends, then
    the kit's resistor and capacitor corners."""
    supplies = sorted(set(target.supply_v))
    temps = sorted(set(target.temperature_c))
    low_v, high_v = supplies[0], supplies[-1]
    cold_c, hot_c = temps[0], temps[-1]

    # tt
    typical_v = _nearest(kit.NOMINAL_SUPPLY_V, target.supply_v)
    typical_c = _nearest(kit.NOMINAL_TEMP_C, target.temperature_c)
    typical = _corner("tt", typical_v, typical_c)
    if typical_v == kit.NOMINAL_SUPPLY_V and typical_c == kit.NOMINAL_TEMP_C:
        typical["name"] = "tt"
    found = [typical]

    # process corners
    found += [_corner(process, supply_v, temp_c)
              for process in kit.PROCESS_CORNERS for supply_v in supplies for temp_c in temps]

    # resistor and capacitor corners
    found += [_corner("tt", low_v, hot_c, "high", "tt_rchigh"), _corner("tt", high_v, cold_c, "low", "tt_rclow")]
    return found
