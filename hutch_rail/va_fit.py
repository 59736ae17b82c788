# ----------------------------------------------------------------------------
# va_fit.py : transistor figures behind the Verilog-A model
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from . import render, sim, va_model
from . import target as targets

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "va_fit"
CORNER = "tt_27"

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# sweep grid, magnitudes in V
DRAIN_STEP = 0.05
GATE_STEP  = 0.1
SWEEP_TOP  = 5.0

# The gate's capacitance is read over a sweep of vgs with the finger in
# saturation, and its step across the threshold is fitted as a logistic. The
# kit's charge model is not reciprocal, so the gate-drain term is the gate's
# current when the drain is driven, the coupling that lifts a gate.
CAP_GATES = numpy.round(numpy.arange(0.0, 2.01, 0.1), 2)
CAP_VDS   = 1.5
FREQUENCY = 100e6

# Points below this share of the largest current are left out of the fit,
# because the model's subthreshold tail is not meant to follow the kit's.
FIT_FLOOR = 1e-4

START = {"beta": None, "vt": 0.5, "slope": 1.4, "theta": 1.0, "alpha": 1.0, "lambda": 0.05, "eta": 0.02}

BENCHES = {
    "standby_current": ("standby",       "i_vddh_na",      1e-9, "A"),
    "pulse_peak":      ("pulse",         "vddh_peak_v",    1.0,  "V"),
    "pulse_plateau":   ("pulse",         "vddh_plateau_v", 1.0,  "V"),
    "ramp_trigger":    ("esd_ramp",      "t_trigger_ns",   1e-9, "s"),
    "powered_peak":    ("pulse_powered", "vddh_peak_v",    1.0,  "V"),
}


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit runs
# ----------------------------------------------------------------------------

def spice(folder, name, lines):
    """Runs a small deck on the corner's model cards and returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    point = sim.corner(CORNER)
    (folder / "models.spice").write_text("\n".join(sim.model_lines(point)) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    deck = [f"* {name}", ".include models.spice", ".option seed=1", f".temp {point.temp}", *lines, ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(deck))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise FitError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    errors = sim.failures(output)
    if done.returncode != 0 or errors:
        raise FitError(f"{folder / name}.sp: {errors[0] if errors else f'exit {done.returncode}'}")
    return output


def printed(output, names, where):
    figures = {name: float(number) for name, number in sim.FIGURE.findall(output)}
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{where}: the run printed no {missing[0]}")
    return [figures[name] for name in names]


def geometry_name(polarity, w, l):
    return f"{polarity}fet_{w:g}x{l:g}"


def sweep(polarity, w, l):
    """|Id| over a grid of |vgs| and |vds| for one finger, source and bulk at 0 V."""
    folder = BUILD / geometry_name(polarity, w, l)
    sign = 1 if polarity == "n" else -1
    lines = [f"X1 d g 0 0 {MODELS[polarity]} w={w:g} l={l:g} m=1", "Vd d 0 0", "Vg g 0 0", ".control",
             f"dc Vd 0 {sign * SWEEP_TOP:g} {sign * DRAIN_STEP:g} Vg 0 {sign * SWEEP_TOP:g} {sign * GATE_STEP:g}",
             "wrdata sweep.txt i(Vd)", ".endc"]
    spice(folder, "sweep", lines)
    data = numpy.loadtxt(folder / "sweep.txt")
    drains = round(SWEEP_TOP / DRAIN_STEP) + 1
    gates = round(SWEEP_TOP / GATE_STEP) + 1
    if data.shape != (drains * gates, 2):
        raise FitError(f"{folder}/sweep.txt: expected {drains * gates} rows of 2 columns, got {data.shape}")
    vds = numpy.abs(data[:, 0])
    vgs = numpy.repeat(numpy.arange(gates) * GATE_STEP, drains)
    return vgs, vds, numpy.abs(data[:, 1])


def capacitance_run(polarity, w, l, name, gates, driven):
    """Drain and gate currents over omega at each vgs, with one terminal driven."""
    folder = BUILD / geometry_name(polarity, w, l)
    sign = 1 if polarity == "n" else -1
    omega = 2 * numpy.pi * FREQUENCY
    drain_ac, gate_ac = (1, 0) if driven == "d" else (0, 1)
    biases = " ".join(f"{sign * gate:g}" for gate in gates)
    lines = [f"X1 d g 0 0 {MODELS[polarity]} w={w:g} l={l:g} m=1",
             f"Vd d 0 dc {sign * CAP_VDS:g} ac {drain_ac}", f"Vg g 0 dc 0 ac {gate_ac}",
             ".control", f"foreach bias {biases}", "alter Vg dc = $bias", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let c_drain = abs(imag(i(Vd))) / {omega:.10g}",
             f"let c_gate = abs(imag(i(Vg))) / {omega:.10g}",
             "print c_drain c_gate", "end", ".endc"]
    output = spice(folder, name, lines)
    found = sim.FIGURE.findall(output)
    drains = [float(number) for key, number in found if key == "c_drain"]
    gate_readings = [float(number) for key, number in found if key == "c_gate"]
    if len(drains) != len(gates) or len(gate_readings) != len(gates):
        raise FitError(f"{folder / name}.sp: expected {len(gates)} readings, got {len(gate_readings)}")
    return numpy.array(drains), numpy.array(gate_readings)


def logistic(gates, off, on, knee, width):
    return off + (on - off) / (1 + numpy.exp(-(gates - knee) / width))


def capacitances(polarity, w, l):
    """Gate-source capacitance off and on with its knee and width, cgd and cdb, of one finger."""
    drains, couplings = capacitance_run(polarity, w, l, "ac_drain", [0.0], "d")
    cdd, cgd = drains[0], couplings[0]
    gate_total = capacitance_run(polarity, w, l, "ac_gate", CAP_GATES, "g")[1] * 1e15

    def residual(values):
        return (logistic(CAP_GATES, *values) - gate_total) / gate_total.max()

    start = [gate_total[0], gate_total[-1], 0.6, 0.1]
    result = least_squares(residual, start, bounds=([0, 0, 0.0, 0.01], [100, 100, 2.0, 1.0]))
    if not result.success:
        raise FitError(f"capacitance fit did not converge: {result.message}")
    off, on, knee, width = result.x
    return {"cgs_off": off * 1e-15 - cgd, "cgs_on": on * 1e-15 - cgd, "knee": knee, "width": width,
            "cgd": cgd, "cdb": cdd - cgd}


def fit_channel(vgs, vds, current):
    keep = (current > FIT_FLOOR * current.max()) & (vds > 0)
    keys = [key for key, *_ in va_model.CHANNEL]
    lower = [least for _, _, least, _ in va_model.CHANNEL]
    upper = [greatest for _, _, _, greatest in va_model.CHANNEL]
    start = [START[key] if START[key] is not None else current.max() / 16 for key in keys]

    def residual(values):
        p = dict(zip(keys, values))
        return numpy.log(va_model.channel(vgs[keep], vds[keep], p) / current[keep])

    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise FitError(f"channel fit did not converge: {result.message}")
    return dict(zip(keys, result.x)), float(numpy.sqrt(numpy.mean(result.fun ** 2)))


def resistances(block):
    """Each kit resistor of the cell, all its segments, with 1 V across."""
    make = render.helpers(block)["resistor"]
    lines = []
    for name in va_model.PASSIVES:
        node = name.lower()
        lines += make(name, f"{node}_a", f"{node}_b", f"{node}_a")
        lines += [f"V{name}_a {node}_a 0 1", f"V{name}_b {node}_b 0 0"]
    lines += [".control", "op"]
    lines += [f"let r_{name.lower()} = 1 / i(V{name}_b)" for name in va_model.PASSIVES]
    lines += ["print " + " ".join(f"r_{name.lower()}" for name in va_model.PASSIVES), ".endc"]
    output = spice(BUILD / "passives", "passives", lines)
    values = printed(output, [f"r_{name.lower()}" for name in va_model.PASSIVES], BUILD / "passives")
    return dict(zip(va_model.PASSIVES, values))


def schematic(target_path):
    """The project's benches on the rendered schematic at tt_27."""
    root = BUILD / "schematic"
    render.render(target_path, root=root)
    cell = root / "cells" / "rail_clamp_2x.spice"
    figures = {}
    for key, (bench, figure, scale, _) in BENCHES.items():
        deck = root / "benches" / f"rail_clamp_2x_{bench}.sp"
        printed_figures = sim.run(deck, sim.corner(CORNER), root / "runs" / bench, cell=cell)
        if figure not in printed_figures:
            raise FitError(f"{deck}: the run printed no {figure}")
        figures[key] = printed_figures[figure] * scale
    return figures


# ----------------------------------------------------------------------------
# Fit file
# ----------------------------------------------------------------------------

UNITS = {"V": "V", "F": "fF", "A": "nA", "s": "ns"}
SCALES = {"fF": 1e15, "nA": 1e9, "ns": 1e9, "V": 1.0}


def written(number, unit):
    shown = UNITS[unit]
    return f'"{number * SCALES[shown]:.5g} {shown}"'


def plain(number):
    """A fitted factor for the file, with one that sits on its zero bound written as 0."""
    return "0.0" if abs(number) < 1e-9 else f"{number:.5g}"


def fit_text(target_path, devices, passives, figures):
    sizes = va_model.shown(targets.sizes_path(target_path))
    lines = [
        "# Generated by 'python3 -m hutch_rail.va_fit'. Do not edit this file.",
        "# Run the command again after a change of sizes, then 'python3 -m hutch_rail.va_model'.",
        "# ----------------------------------------------------------------------------",
        "# rail_clamp_2x.fit.toml : transistor figures behind the Verilog-A model",
        "# ----------------------------------------------------------------------------",
        "",
        f'corner = "{CORNER}"',
        "",
        "# ----------------------------------------------------------------------------",
        "# Devices",
        "# ----------------------------------------------------------------------------",
        f"# One finger of each device at its size in {sizes}. The channel law",
        "# is fitted in log current to a DC sweep of vgs and vds from 0 to 5 V, and the",
        f"# capacitances from AC runs at vds {CAP_VDS:g} V over vgs from 0 to 2 V. beta is in A/V2,",
        "# theta and lambda in 1/V, and slope, alpha and eta are plain factors.",
    ]
    for name, polarity, *_ in va_model.DEVICES:
        figures_of = devices[name]
        lines += ["", f"[device.{name}]",
                  f'run     = "{figures_of["run"]}"',
                  f'w       = "{figures_of["w"]:g} um"',
                  f'l       = "{figures_of["l"]:g} um"']
        for key, unit, *_ in va_model.CHANNEL:
            number = f"{plain(figures_of[key])}" if unit is None else written(figures_of[key], unit)
            lines.append(f"{key:<7} = {number}")
        for key, unit, *_ in va_model.CAPACITANCE:
            lines.append(f"{key:<7} = {written(figures_of[key], unit)}")

    lines += ["", "# ----------------------------------------------------------------------------",
              "# Resistors", "# ----------------------------------------------------------------------------",
              "", "[passive]",
              f'run = "va_fit operating point of each kit resistor, all segments, 1 V across and body at the high end, {CORNER}"']
    lines += [f'{name} = "{passives[name] / 1e3:.5g} kOhm"' for name in va_model.PASSIVES]

    lines += ["", "# ----------------------------------------------------------------------------",
              "# Schematic figures", "# ----------------------------------------------------------------------------",
              "# The project's benches on the schematic from 'python3 -m hutch_rail render',",
              f"# at {CORNER}. The model's clamp strength is set from the plateau.", "", "[schematic]"]
    for key, (bench, figure, _, unit) in BENCHES.items():
        lines.append(f'{key:<15} = {{ value = {written(figures[key], unit)}, run = "{bench} bench, {figure}" }}')
    return "\n".join(lines) + "\n"


def fit(target_path=va_model.TARGET, out=va_model.FIT):
    block = targets.load(target_path)
    fitted = {}
    devices = {}
    for name, polarity, *_ in va_model.DEVICES:
        size = block.fets[name]
        key = (polarity, size["w"], size["l"])
        if key not in fitted:
            vgs, vds, current = sweep(*key)
            channel, spread = fit_channel(vgs, vds, current)
            fitted[key] = {**channel, **capacitances(*key)}
            print(f"{geometry_name(*key)}: rms log error {spread:.3f}")
        run = f"va_fit DC sweep and AC runs of {MODELS[polarity]} w={size['w']:g} l={size['l']:g}, one finger, {CORNER}"
        devices[name] = {"run": run, "w": size["w"], "l": size["l"], **fitted[key]}
    passives = resistances(block)
    figures = schematic(target_path)
    text = fit_text(target_path, devices, passives, figures)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hutch_rail.va_fit")
    parser.add_argument("--target", default=str(va_model.TARGET))
    parser.add_argument("--out", default=str(va_model.FIT))
    arguments = parser.parse_args(argv)
    try:
        path = fit(arguments.target, arguments.out)
    except (FitError, targets.TargetError, sim.SimulationError) as error:
        print(f"va_fit: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
