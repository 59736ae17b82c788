# ----------------------------------------------------------------------------
# schematic.py : a block's benches at every corner of its limits
# ----------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import render, rtemp, sim, stress, study
from . import target as targets

ROOT = Path(__file__).resolve().parent.parent

# ngspice keeps res_xhigh_po flat over temperature, so these benches run
# again at the short-RC and long-RC corners with every body scaled
DRIFT = {"ss_125": ("pulse", "pulse_powered"), "ff_m40": ("powerup",)}


def limits_path(name):
    return ROOT / "signoff" / f"{name}.limits.toml"


def printed(deck):
    """Names on the deck's print lines, which leaves out its meas steps."""
    names = []
    for line in Path(deck).read_text().splitlines():
        if line.startswith("print "):
            names += line.split()[1:]
    return names


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def bench_run(deck, point, folder, cell=None):
    try:
        return sim.run(deck, point, folder, cell=cell)
    except sim.SimulationError as error:
        return {"error": str(error)}


def stress_run(goal, netlist, point, folder):
    try:
        header = sim.header(point, folder)
        vddh = goal.operating.get("vddh")
        ranked, *_ = stress.measure(header, netlist, goal.name, vddh, goal.operating["vdd"],
                                    goal.operating["powerup_time"], folder)
    except (stress.StressError, sim.SimulationError, OSError) as error:
        return {"error": str(error)}
    return {"v_pair_max_v": ranked[0].volts, "worst": f"{ranked[0].device} {ranked[0].pair} in {ranked[0].phase}"}


def hand_tau(goal, point):
    """R1 against the block's MiMs in series, from the kit's cards with the
    temperature coefficients that ngspice drops."""
    cards = study.passive_cards(point)
    r1 = goal.resistors["R1"]
    resistance = r1["segments"] * study.xhigh_po(r1["w"], r1["l"], cards, point.temp)
    capacitance = 1 / sum(1 / study.mim(**size, cards=cards) for size in goal.capacitors.values())
    return resistance, capacitance, resistance * capacitance


def drift_netlist(cell, point, limits, folder):
    """The cell with each res_xhigh_po body scaled by the temperature factor
    that ngspice leaves out at this corner."""
    factor = study.body_factor(point.name, limits)
    text, _ = rtemp.scaled_netlist(cell.read_text(), factor)
    path = Path(folder) / f"{cell.stem}_drift_{point.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path, factor


def run_all(target_path, folder, workers):
    goal = targets.load(target_path)
    folder = Path(folder)
    render.render(target_path, root=folder)
    cell = folder / "cells" / f"{goal.name}.spice"
    points = sim.corners(limits_path(goal.name))
    benches = list(render.bench_templates(goal.name))

    jobs = {}
    for point in points:
        for bench in benches:
            deck = folder / "benches" / f"{goal.name}_{bench}.sp"
            jobs[(bench, point.name)] = (bench_run, deck, point, folder / "runs" / f"{bench}_{point.name}")
        jobs[("stress", point.name)] = (stress_run, goal, cell, point, folder / "runs" / f"stress_{point.name}")

    factors = {}
    for point in points:
        for bench in DRIFT.get(point.name, ()):
            netlist, factors[point.name] = drift_netlist(cell, point, limits_path(goal.name), folder / "drift")
            deck = folder / "benches" / f"{goal.name}_{bench}.sp"
            jobs[(f"{bench}_drift", point.name)] = (bench_run, deck, point,
                                                    folder / "runs" / f"{bench}_drift_{point.name}", netlist)

    with ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    shown = {bench: printed(folder / "benches" / f"{goal.name}_{bench}.sp") for bench in benches}
    shown["stress"] = ["v_pair_max_v"]
    return goal, points, results, factors, shown


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def verdicts(limits, points, results):
    """Each row of the limits with its worst corner. A row whose figure a
    run did not print fails, and a row on a figure that no bench here makes,
    or on mismatch samples, is listed as not run."""
    rows = []
    for spec in tomllib.loads(Path(limits).read_text())["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        corners = spec.get("corners", [point.name for point in points])
        stretch = spec.get("stretch", False)
        if "samples" in spec or not any(key[0] == bench for key in results):
            rows.append((spec["name"], "not run", None, None, stretch))
            continue
        values = [(results.get((bench, name), {}).get(figure, math.nan), name) for name in corners]
        if any(math.isnan(value) for value, _ in values):
            missing = next(name for value, name in values if math.isnan(value))
            rows.append((spec["name"], "fails", math.nan, missing, stretch))
            continue
        if "max" in spec:
            value, name = max(values)
            passed = value <= spec["max"]
        else:
            value, name = min(values)
            passed = value >= spec["min"]
        rows.append((spec["name"], "meets" if passed else "misses", value, name, stretch))
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(points, results, bench, names):
    lines = [f"{bench}", f"  {'corner':<8}" + "".join(f"{name:>16}" for name in names)]
    for point in points:
        row = results[(bench, point.name)]
        if "error" in row:
            lines.append(f"  {point.name:<8}  {row['error']}")
            continue
        lines.append(f"  {point.name:<8}" + "".join(f"{row.get(name, math.nan):>16.5g}" for name in names))
    return lines


def report(goal, points, results, factors, shown, rows):
    lines = [f"schematic runs of {goal.name} at {len(points)} corners", ""]
    for bench, names in shown.items():
        lines += table(points, results, bench, names) + [""]
    lines.append("worst stress pair by corner")
    for point in points:
        row = results[("stress", point.name)]
        lines.append(f"  {point.name:<8}  {row.get('worst', row.get('error'))}")

    lines += ["", "RC constant by hand", f"  {'corner':<8} {'R1':>10} {'C':>10} {'tau':>10}"]
    for point in points:
        resistance, capacitance, tau = hand_tau(goal, point)
        lines.append(f"  {point.name:<8} {resistance / 1e3:>6.1f} kOhm {capacitance * 1e12:>7.2f} pF {tau * 1e9:>7.0f} ns")

    lines += ["", "res_xhigh_po bodies scaled by the temperature factor that ngspice drops"]
    for (bench, name), row in results.items():
        if bench.endswith("_drift"):
            base = bench.removesuffix("_drift")
            text = row.get("error") or "  ".join(f"{key} = {row[key]:.5g}" for key in shown[base] if key in row)
            lines.append(f"  {name:<8} factor {factors[name]:.4f}  {base:<14} {text}")

    lines += ["", "rows of the limits"]
    for name, verdict, value, corner, stretch in rows:
        kind = " (stretch)" if stretch else ""
        worst = "" if value is None else f"  worst {value:.5g} at {corner}"
        lines.append(f"  {name:<26} {verdict}{kind}{worst}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail.schematic")
    parser.add_argument("target")
    parser.add_argument("--folder", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args(argv)

    try:
        name = targets.load(arguments.target).name
        goal, points, results, factors, shown = run_all(arguments.target, Path(arguments.folder) / name,
                                                        arguments.workers)
        rows = verdicts(limits_path(goal.name), points, results)
    except (targets.TargetError, sim.SimulationError, rtemp.RtempError, OSError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    print(report(goal, points, results, factors, shown, rows))
    missed = [row for row in rows if row[1] in ("fails", "misses") and not row[4]]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
