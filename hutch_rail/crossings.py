# ----------------------------------------------------------------------------
# crossings.py : benches at the corner crossings that CI does not run
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import sys
from pathlib import Path

from . import sim

ROOT = Path(__file__).resolve().parent.parent

# Slow transistors against slow (long) RC and fast against short RC are the
# opposite of the locked pairing, and sf and fs split the two transistor types.
CROSSINGS = [
    ("ss_m40_high_rc", "ss", -40, "high"),
    ("ss_125_high_rc", "ss", 125, "high"),
    ("ff_m40_low_rc",  "ff", -40, "low"),
    ("ff_125_low_rc",  "ff", 125, "low"),
    ("sf_m40",         "sf", -40, "typ"),
    ("sf_125",         "sf", 125, "typ"),
    ("fs_m40",         "fs", -40, "typ"),
    ("fs_125",         "fs", 125, "typ"),
]

FIGURES = {
    "standby": [("i_vddh_na", "nA", None)],
    "powerup": [("i_clamp_peak_ua", "uA", 10.0)],
    "pulse":   [("vddh_peak_v", "V", 5.0), ("t90_ns", "ns", 15.0)],
}


def corners(vdd=1.8, vddh=3.3):
    return [sim.Corner(name, process, temp, vdd, passive, passive, {"vddh": vddh})
            for name, process, temp, passive in CROSSINGS]


def run_all(block, cell, folder, workers):
    jobs = [(bench, point) for bench in FIGURES for point in corners()]

    def one(job):
        bench, point = job
        deck = ROOT / "benches" / f"{block}_{bench}.sp"
        try:
            return bench, point.name, sim.run(deck, point, Path(folder) / f"{bench}_{point.name}", cell=cell), None
        except sim.SimulationError as error:
            return bench, point.name, {}, str(error)

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, jobs))


def table(results):
    rows = []
    for bench, corner, figures, error in results:
        for name, unit, limit in FIGURES[bench]:
            if error or name not in figures:
                rows.append((corner, f"{bench}.{name}", "failed", unit, error or "not printed"))
                continue
            value = figures[name]
            verdict = "" if limit is None else ("met" if value <= limit else "MISSED")
            rows.append((corner, f"{bench}.{name}", f"{value:.4g}", unit, verdict))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail.crossings")
    parser.add_argument("--block", default="rail_clamp_2x")
    parser.add_argument("--cell", help="netlist to simulate in place of the schematic")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    rows = table(run_all(arguments.block, arguments.cell, arguments.folder, arguments.workers))
    width = max(len(row[1]) for row in rows)
    for corner, figure, value, unit, verdict in rows:
        print(f"{corner:<16} {figure:<{width}} {value:>10} {unit:<3} {verdict}")
    return 1 if any(row[2] == "failed" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
