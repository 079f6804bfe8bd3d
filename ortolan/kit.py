from dataclasses import dataclass


@dataclass(frozen=True)
class Flavor:
    kind: str
    w_min_um: float
    l_min_um: float
    w_max_um: float | None = None
    l_max_um: float | None = None


# minima follow the kit's device generators and, for pfet_01v8_lvt, the
# shortest length that its models cover
FLAVORS = {
    "nfet_01v8": Flavor("nmos", 0.42, 0.15),
    "nfet_01v8_lvt": Flavor("nmos", 0.42, 0.15),
    "pfet_01v8": Flavor("pmos", 0.42, 0.15),
    "pfet_01v8_lvt": Flavor("pmos", 0.42, 0.35),
    "cap_mim_m3_1": Flavor("mim", 2.0, 2.0, 30.0, 30.0),
    "res_high_po_0p35": Flavor("res", 0.35, 0.5, 0.35),
}

KITS = ("sky130A",)

# capacitance of cap_mim_m3_1 at the typical corner
MIM_AREA_FF_PER_UM2 = 2.0
MIM_PERIMETER_FF_PER_UM = 0.19


def mim_ff(w_um, l_um):
    return MIM_AREA_FF_PER_UM2 * w_um * l_um + MIM_PERIMETER_FF_PER_UM * 2 * (w_um + l_um)


def model_name(model):
    return f"sky130_fd_pr__{model}"
