import sys
from concurrent.futures import ThreadPoolExecutor
from tempfile import TemporaryDirectory

from tests import spice

FIGURES = ("vdd_v", "unit_n_ua", "unit_p_ua", "bias_iq_ua", "por_iq_ua", "startup_f_pct", "startup_e_pct", "por_rest_v",
           "nb_kick_mv", "pb_kick_mv", "bias_settle_fast_ns", "por_fall_fast_ns", "por_margin_fast_ns",
           "bias_settle_slow_ns", "por_fall_slow_ns", "por_margin_slow_ns", "por_assert_fast_v", "por_assert_slow_v")


def simulate(corner):
    extra = f".temp {corner['temp']}\n.param vdd={corner['vdd']}"
    with TemporaryDirectory() as folder:
        deck = spice.with_models(spice.netlist("bias_tb"), folder, spice.section(corner), extra)
        return corner["name"], spice.run(deck, folder, FIGURES)


def main():
    corners = spice.corners()
    print("| corner | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, figures in pool.map(simulate, corners):
            print(f"| {name} | " + " | ".join(f"{figures[key]:.4g}" for key in FIGURES) + " |", flush=True)


if __name__ == "__main__":
    sys.exit(main())
