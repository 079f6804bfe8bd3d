import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from tempfile import TemporaryDirectory

from tests import spice

LIMITS = spice.ROOT / "signoff" / "ccls_rx.limits.toml"
FIGURES = ("vdd_v", "unit_n_ua", "unit_p_ua", "bias_iq_ua", "por_iq_ua", "startup_ua", "por_rest_v",
           "nb_kick_mv", "pb_kick_mv", "bias_settle_fast_ns", "por_fall_fast_ns", "por_margin_fast_ns",
           "bias_settle_slow_ns", "por_fall_slow_ns", "por_margin_slow_ns")
RESCAP = {"high": "h", "low": "l"}


def section(corner):
    """The library section of a corner; the kit moves resistors and capacitors only about tt."""
    if "res" not in corner and "cap" not in corner:
        return corner["process"]
    if corner["process"] != "tt":
        raise ValueError(f"{corner['name']}: resistor and capacitor corners exist only about tt")
    try:
        return RESCAP[corner["res"]] + RESCAP[corner["cap"]]
    except KeyError as error:
        raise ValueError(f"{corner['name']}: no library section for {error}") from None


def simulate(corner):
    extra = f".temp {corner['temp']}\n.param vdd={corner['vdd']}"
    with TemporaryDirectory() as folder:
        deck = spice.with_models(spice.netlist("bias_tb"), folder, section(corner), extra)
        return corner["name"], spice.run(deck, folder, FIGURES)


def main():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        section(corner)
    print("| corner | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, figures in pool.map(simulate, corners):
            print(f"| {name} | " + " | ".join(f"{figures[key]:.4g}" for key in FIGURES) + " |", flush=True)


if __name__ == "__main__":
    sys.exit(main())
