import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from ortolan import tables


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
    samples: int
    seed: int
    name: str
    path: str


REQUIRED = ("cmti_vns", "supply_v", "temperature_c", "capacitor_ff")
DEFAULTS = {"cmti_dynamic_vns": 5.0, "delay_ns": 2.5, "iq_ua": 300.0, "margin": 1.3, "samples": 40, "seed": 1}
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


def _span(value, key, where, positive):
    if not isinstance(value, list) or len(value) != 2:
        raise TargetError(f"{where}: {key} must be a list of two numbers [low, high], got {value!r}")
    low, high = (_number(end, key, where, positive) for end in value)
    if low > high:
        raise TargetError(f"{where}: {key} is inverted, low {low:g} is above high {high:g}")
    return low, high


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

    unknown = [str(key) for key in data if key not in REQUIRED and key not in DEFAULTS and key not in ("name", "iq_margin")]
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
        supply_v=_span(values["supply_v"], "supply_v", path, positive=True),
        temperature_c=_span(values["temperature_c"], "temperature_c", path, positive=False),
        margin=_number(values["margin"], "margin", path, least=1),
        iq_margin=_number(values.get("iq_margin", values["margin"]), "iq_margin", path, least=1),
        samples=_count(values["samples"], "samples", path, least=1),
        seed=_count(values["seed"], "seed", path, least=0),
        name=name,
        path=str(path),
    )


def _inside(value, span):
    return span[0] - TOLERANCE <= value <= span[1] + TOLERANCE


def corners(target, limits_path):
    every = tables.limits_corners(limits_path)
    for corner in every:
        vdd = corner.get("vdd")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
            raise TargetError(f"{limits_path}: corner {corner['name']} has no supply")

    # a span end between corners would be sized at no corner, because the device
    # tables exist only at the corners' supplies and temperatures
    for key, field, unit in (("supply_v", "vdd", "V"), ("temperature_c", "temp", "C")):
        points = sorted({float(corner[field]) for corner in every})
        for end in getattr(target, key):
            if not any(abs(point - end) <= TOLERANCE for point in points):
                listed = ", ".join(f"{point:.9g}" for point in points)
                raise TargetError(
                    f"{target.path}: {key}: no corner of {limits_path} at {end:.9g} {unit} "
                    f"(corners lie at {listed} {unit})")

    chosen = [corner for corner in every
              if _inside(corner["vdd"], target.supply_v) and _inside(corner["temp"], target.temperature_c)]
    if not chosen:
        raise TargetError(
            f"{target.path}: supply_v and temperature_c: no corner of {limits_path} lies within both spans")
    return chosen
