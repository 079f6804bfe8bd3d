import sys
from concurrent.futures import ThreadPoolExecutor
from tempfile import TemporaryDirectory

from tests import spice
from tests.test_compensation import COPY_FIGURES, LAG_FIGURES

BENCHES = {"copy_tb": COPY_FIGURES, "lag_tb": LAG_FIGURES}


def simulate(job):
    bench, corner = job
    extra = f".temp {corner['temp']}\n.param vdd={corner['vdd']}"
    with TemporaryDirectory() as folder:
        deck = spice.with_models(spice.netlist(bench), folder, spice.section(corner), extra)
        return spice.run(deck, folder, BENCHES[bench])


def main():
    corners = spice.corners()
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
