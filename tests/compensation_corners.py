import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from tempfile import TemporaryDirectory

from tests import spice
from tests.test_compensation import COPY_FIGURES, LAG_FIGURES

LIMITS = spice.ROOT / "signoff" / "ccls_rx.limits.toml"
BENCHES = {"copy_tb": COPY_FIGURES, "lag_tb": LAG_FIGURES}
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


def simulate(job):
    bench, corner = job
    extra = f".temp {corner['temp']}\n.param vdd={corner['vdd']}"
    with TemporaryDirectory() as folder:
        deck = spice.with_models(spice.netlist(bench), folder, section(corner), extra)
        return spice.run(deck, folder, BENCHES[bench])


def main():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        section(corner)
    jobs = [(bench, corner) for bench in BENCHES for corner in corners]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(simulate, jobs))

    for bench, figures in BENCHES.items():
        print(f"\n{bench}\n")
        print("| corner | " + " | ".join(figures) + " |")
        print("|---" + "|--:" * len(figures) + "|")
        for (name, corner), values in zip(jobs, results):
            if name == bench:
                print(f"| {corner['name']} | " + " | ".join(f"{values[key]:.4g}" for key in figures) + " |")


if __name__ == "__main__":
    sys.exit(main())
