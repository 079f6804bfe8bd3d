import math

from ortolan.transmitter import EDGE_NS

TITLE = "A 600-V Fully-Integrated Hybrid-Burst Capacitor Coupling Level Shifter with 130-V/ns Common Mode Transient Immunity"

# figures of the reference (Section II.A, Section III.A and Table I)
CAPACITANCE_F = 100e-15
PULSE_A = (3e-3, 4e-3)
CMTI_STATIC_VNS = 130.0
DELAY_NS = 5.88
NODE_UM = 0.4
NODE = "0.4 um high-voltage CMOS"
VOLTAGE_MAX_V = 600.0
FOM1_TABLE = 0.0246

# the transmitter drivers swing VPS and VPR from 0 V to VCC
VCC_V = (1.6, 1.98)

COLUMNS = ("Check", "Reference", "Computed", "Difference")


class CheckError(Exception):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{name} must be a number, not {value!r}")
    return float(value)


def _positive(name, value):
    if _number(name, value) <= 0:
        raise CheckError(f"{name} must be positive, not {value!r}")
    return float(value)


def coupled_current_a(capacitance_f, slew_vns):
    return _positive("capacitance_f", capacitance_f) * _positive("slew_vns", slew_vns) * 1e9


def common_mode_a(capacitance_f, slew_vns):
    return coupled_current_a(capacitance_f, slew_vns)


def edge_slew_vns(current_a, capacitance_f):
    return _positive("current_a", current_a) / _positive("capacitance_f", capacitance_f) * 1e-9


def linear_edge_slew_vns(swing_v, edge_ns):
    # the plate ramps linearly over the whole edge time, so its 10-90 % slew
    # equals the full swing over the edge time
    return _positive("swing_v", swing_v) / _positive("edge_ns", edge_ns)


def fom1(delay_ns, length_um, voltage_v):
    return _positive("delay_ns", delay_ns) / (_positive("length_um", length_um) * _positive("voltage_v", voltage_v))


def relative_difference(computed, reference):
    reference = _positive("reference", reference)
    return (_number("computed", computed) - reference) / reference


def range_difference(computed, low, high):
    computed = _number("computed", computed)
    if _positive("high", high) < _positive("low", low):
        raise CheckError(f"range {low!r} to {high!r} is reversed")
    if computed < low:
        return relative_difference(computed, low)
    if computed > high:
        return relative_difference(computed, high)
    return 0.0


def _percent(fraction):
    return f"{100 * fraction:+.3g} %"


def _milliamps(current_a):
    return f"{current_a * 1e3:.3g} mA"


def rows():
    low_a, high_a = PULSE_A
    capacitance_ff = CAPACITANCE_F * 1e15
    pulse = f"{low_a * 1e3:g} to {high_a * 1e3:g} mA"
    found = []

    # edge slew of the reference's pulses
    for current_a in PULSE_A:
        slew = edge_slew_vns(current_a, CAPACITANCE_F)
        found.append((f"edge slew of {_milliamps(current_a)} through {capacitance_ff:g} fF",
                      f"{_milliamps(current_a)}, {capacitance_ff:g} fF", f"{slew:.3g} V/ns", "no slew stated"))

    # own transmitter edge
    for vcc_v in VCC_V:
        slew = linear_edge_slew_vns(vcc_v, EDGE_NS)
        current_a = coupled_current_a(CAPACITANCE_F, slew)
        bound_a = low_a if current_a < low_a else high_a
        difference = range_difference(current_a, low_a, high_a)
        found.append((f"own edge, {vcc_v:g} V linear over {EDGE_NS * 1e3:g} ps, through {capacitance_ff:g} fF", pulse,
                      f"{slew:.3g} V/ns, {_milliamps(current_a)}",
                      f"{_percent(difference)} from {_milliamps(bound_a)}" if difference else "inside"))

    # common-mode current at the static CMTI
    common_a = common_mode_a(CAPACITANCE_F, CMTI_STATIC_VNS)
    found.append((f"ICM at {CMTI_STATIC_VNS:g} V/ns through {capacitance_ff:g} fF", f"{CMTI_STATIC_VNS:g} V/ns CMTI static",
                  _milliamps(common_a), f"{common_a / high_a:.3g} to {common_a / low_a:.3g} times the {pulse} pulse"))

    # figure of merit
    figure = fom1(DELAY_NS, NODE_UM, VOLTAGE_MAX_V)
    found.append((f"FOM1, {DELAY_NS:g} ns, {NODE}, {VOLTAGE_MAX_V:g} V", f"{FOM1_TABLE:.4f} ns/(um V)",
                  f"{figure:.4f} ns/(um V)", _percent(relative_difference(figure, FOM1_TABLE))))
    return found


def table(found):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(row) + " |" for row in found]
    return "\n".join(lines)


def main():
    found = rows()
    print(f"Checks of {TITLE}, Sections II.A and III.A and Table I.")
    print()
    print(table(found))
    return 0
