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

# 1.28 V is the least supply at which the kit characterizes its 1.8 V standard cells
# (sky130_fd_sc_hd ss_n40C_1v28 under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib);
# 1.98 V and the temperatures -40 to 125 C are the ends of the locked specification's
# corners, past which no bench of the project has run the 1.8 V devices
SUPPLY_V = (1.28, 1.98)
TEMPERATURE_C = (-40.0, 125.0)

NOMINAL_SUPPLY_V = 1.8
NOMINAL_TEMP_C = 27.0
PROCESS_CORNERS = ("ss", "ff", "sf", "fs")

# cap_mim_m3_1 as libs.tech/combined models it: sw_cap_mim_ca in fF per um2 times
# (w + sw_cap_mim_dw) (l + sw_cap_mim_dw) in um, with no perimeter term, the two taken
# from continuous/parameters_cap_{nom,high,low}.spice at corner_factor = 1
MIM_CORNERS = {"typical": (2.0, 0.15), "high": (2.23, 0.245), "low": (1.78, 0.055)}


def mim_ff(w_um, l_um, cap="typical"):
    area_ff_per_um2, widening_um = MIM_CORNERS[cap]
    return area_ff_per_um2 * (w_um + widening_um) * (l_um + widening_um)


def model_name(model):
    return f"sky130_fd_pr__{model}"
