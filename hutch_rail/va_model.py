# ----------------------------------------------------------------------------
# va_model.py : writes the Verilog-A model of rail_clamp_2x
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy
from scipy.optimize import brentq

from . import target as targets

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "targets" / "rail_clamp_2x.toml"
FIT = ROOT / "views" / "rail_clamp_2x.fit.toml"
OUT = ROOT / "views" / "rail_clamp_2x.va"

# kT/q at 27 C, the only temperature that the fit file describes
THERMAL = 0.025852

# ----------------------------------------------------------------------------
# Devices of the model
# ----------------------------------------------------------------------------
# Each device is (name, polarity, gate, source, drain), with its bulk on its
# source as in the cell. The pfets are written with source-gate and
# source-drain voltages, so every device uses the one channel law.

DEVICES = (
    ("MT",  "n", "top",  "mid",   "VDD_H"),
    ("MB",  "n", "gate", "VSS",   "mid"),
    ("MP1", "p", "rc",   "VDD_H", "top"),
    ("MP2", "p", "bias", "top",   "gate"),
    ("MK",  "n", "bias", "VSS",   "gate"),
    ("MR",  "n", "rc",   "VDD",   "top"),
)
CLAMP = ("MT", "MB")
LABELS = {
    "MT":  "upper clamp",
    "MB":  "lower clamp",
    "MP1": "trigger driver, pulls top to VDD_H while rc lags",
    "MP2": "lower gate driver from top",
    "MK":  "keeper on bias",
    "MR":  "release, pulls top to VDD as rc charges",
}

# key, unit (None for a plain number), least, greatest
CHANNEL = (
    ("beta",   None, 1e-6, 10.0),
    ("vt",     "V",  0.0,  2.0),
    ("slope",  None, 1.0,  5.0),
    ("theta",  None, 0.0,  100.0),
    ("alpha",  None, 0.1,  10.0),
    ("lambda", None, 0.0,  2.0),
    ("eta",    None, 0.0,  0.5),
)
CAPACITANCE = (
    ("cgs_off", "F", 0.0,  1e-13),
    ("cgs_on",  "F", 0.0,  1e-13),
    ("knee",    "V", 0.0,  2.0),
    ("width",   "V", 0.01, 1.0),
    ("cgd",     "F", 0.0,  1e-13),
    ("cdb",     "F", 0.0,  1e-13),
)
GEOMETRY = (("w", "m"), ("l", "m"))
PASSIVES = ("R1", "RT", "R2", "RM")
SCHEMATIC = {
    "standby_current": "A",
    "pulse_peak":      "V",
    "pulse_plateau":   "V",
    "ramp_trigger":    "s",
    "powered_peak":    "V",
}

# The clamp strength is set from the schematic's plateau. A factor this far
# from 1 means that the device fit and the plateau no longer describe the
# same block.
STRENGTH = (0.7, 1.4)

GATE_FLOOR = 1e-12


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Channel law
# ----------------------------------------------------------------------------
# The same law is written into the Verilog-A below. A square law in a
# softplus of the overdrive, with mobility and velocity terms, and source
# and drain exchanged when vds is negative.

def softplus(x, k):
    return k * numpy.logaddexp(0.0, x / k)


def channel(vgs, vds, p):
    vgs, vds = numpy.asarray(vgs, float), numpy.asarray(vds, float)
    forward = vds >= 0
    drive = numpy.where(forward, vgs, vgs - vds)
    span = numpy.abs(vds)
    k = 2 * p["slope"] * THERMAL
    over = drive - p["vt"] + p["eta"] * span
    f = softplus(over, k)
    r = softplus(over - p["alpha"] * span, k)
    current = p["beta"] * (f * f - r * r) / (1 + p["theta"] * f) * (1 + p["lambda"] * span)
    return numpy.where(forward, current, -current)


def stack_current(v, upper, lower, fingers):
    """Current of the clamp stack with both gates at VDD_H = v."""
    def unbalance(mid):
        return fingers[0] * channel(v - mid, v - mid, upper) - fingers[1] * channel(v, mid, lower)
    mid = brentq(unbalance, 0.0, v, xtol=1e-9)
    return float(fingers[1] * channel(v, mid, lower))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read(path, what):
    try:
        return targets.read_toml(path, what)
    except targets.TargetError as error:
        raise ModelError(str(error)) from None


def value(data, key, unit, bounds, where):
    if key not in data:
        raise ModelError(f"{where}: missing key '{key}'")
    text = data[key]
    if unit is None:
        if not isinstance(text, (int, float)) or isinstance(text, bool) or not math.isfinite(text):
            raise ModelError(f"{where}.{key}: expected a plain number, got {text!r}")
        number = float(text)
    else:
        try:
            number = targets.quantity(text, unit, f"{where}.{key}")
        except targets.TargetError as error:
            raise ModelError(str(error)) from None
    if bounds and not bounds[0] <= number <= bounds[1]:
        raise ModelError(f"{where}.{key}: {text!r} lies outside {bounds[0]:g} to {bounds[1]:g}")
    return number


def section(data, key, where):
    try:
        return targets.table(data, key, where)
    except targets.TargetError as error:
        raise ModelError(str(error)) from None


def extra_keys(data, known, where):
    try:
        targets.unknown(data, known, where)
    except targets.TargetError as error:
        raise ModelError(str(error)) from None


def load_fit(path):
    raw = read(path, "fit file")
    where = str(path)
    extra_keys(raw, ("corner", "device", "passive", "schematic"), where)
    if raw.get("corner") != "tt_27":
        raise ModelError(f"{where}: corner must be 'tt_27', got {raw.get('corner')!r}")

    devices = {}
    table = section(raw, "device", where)
    for name, *_ in DEVICES:
        entry = section(table, name, f"{where}: device")
        at = f"{where}: device.{name}"
        known = ["run"] + [key for key, *_ in GEOMETRY + CHANNEL + CAPACITANCE]
        extra_keys(entry, known, at)
        if not isinstance(entry.get("run"), str) or not entry["run"].strip():
            raise ModelError(f"{at}: 'run' must name the run that made these figures")
        figures = {key: value(entry, key, unit, None, at) * 1e6 for key, unit in GEOMETRY}
        figures.update({key: value(entry, key, unit, (least, greatest), at)
                        for key, unit, least, greatest in CHANNEL + CAPACITANCE})
        devices[name] = figures

    table = section(raw, "passive", where)
    extra_keys(table, ("run", *PASSIVES), f"{where}: passive")
    passives = {name: value(table, name, "Ohm", (1.0, 1e9), f"{where}: passive") for name in PASSIVES}

    table = section(raw, "schematic", where)
    extra_keys(table, SCHEMATIC, f"{where}: schematic")
    schematic = {}
    for key, unit in SCHEMATIC.items():
        entry = section(table, key, f"{where}: schematic")
        at = f"{where}: schematic.{key}"
        extra_keys(entry, ("value", "run"), at)
        if not isinstance(entry.get("run"), str) or not entry["run"].strip():
            raise ModelError(f"{at}: 'run' must name the run that made this figure")
        schematic[key] = value(entry, "value", unit, (0.0, 1e3), at)
    return {"devices": devices, "passives": passives, "schematic": schematic}


def load(target_path, fit_path):
    try:
        block = targets.load(target_path)
    except targets.TargetError as error:
        raise ModelError(str(error)) from None
    sizes = targets.sizes_path(target_path)
    generated = read(sizes, "sizes file")
    predictions = section(generated, "predictions", str(sizes))
    where = f"{sizes}: predictions"
    tau = value(predictions, "tau_tt_27", "s", (1e-9, 1e-3), where)
    standby = value(predictions, "standby_tt_27", "A", (0.0, 1e-3), where)

    fit = load_fit(fit_path)
    for name, *_ in DEVICES:
        size, figures = block.fets[name], fit["devices"][name]
        if not (math.isclose(size["w"], figures["w"], rel_tol=1e-6) and math.isclose(size["l"], figures["l"], rel_tol=1e-6)):
            raise ModelError(f"{fit_path}: device.{name} was fitted at {figures['w']:g}/{figures['l']:g} um, "
                             f"but {sizes} sizes it {size['w']:g}/{size['l']:g} um; run 'python3 -m hutch_rail.va_fit'")
    return block, {"tau": tau, "standby": standby}, fit


def strength(block, fit):
    """The factor on both clamp devices that puts the model's plateau at
    the pulse current on the schematic's plateau."""
    upper, lower = (fit["devices"][name] for name in CLAMP)
    fingers = [block.fets[name]["fingers"] for name in CLAMP]
    plateau = fit["schematic"]["pulse_plateau"]
    factor = block.operating["pulse_current"] / stack_current(plateau, upper, lower, fingers)
    if not STRENGTH[0] <= factor <= STRENGTH[1]:
        raise ModelError(f"the fitted clamp carries {1 / factor:.3g} times the pulse current at the schematic's "
                         f"plateau of {plateau:.4g} V; refit with 'python3 -m hutch_rail.va_fit'")
    return factor


# ----------------------------------------------------------------------------
# Verilog-A text
# ----------------------------------------------------------------------------

def g(number):
    return f"{number:.6g}"


def device_lines(name, polarity, gate, source, drain, fingers, figures):
    args = ", ".join(g(figures[key]) for key, *_ in CHANNEL)
    scale = f"clamp * {fingers}" if name in CLAMP else f"{fingers}"
    if polarity == "n":
        drive, span, branch = f"V({gate}, {source})", f"V({drain}, {source})", f"I({drain}, {source})"
    else:
        drive, span, branch = f"V({source}, {gate})", f"V({source}, {drain})", f"I({source}, {drain})"
    knee = f"{g(figures['knee'])}, {g(figures['width'])}"
    charge = f"{g(fingers * figures['cgs_off'])}, {g(fingers * figures['cgs_on'])}, {knee}"
    first, second = (gate, source) if polarity == "n" else (source, gate)
    lines = [f"    // {name}, {LABELS[name]}",
             f"    {branch:<14} <+ {scale} * channel({drive}, {span}, {args});",
             f"    {f'I({first}, {second})':<14} <+ ddt(inversion({drive}, {charge}));"]
    for first, second, capacitance in ((gate, drain, figures["cgd"]), (drain, source, figures["cdb"])):
        lines.append(f"    {f'I({first}, {second})':<14} <+ ddt({g(fingers * capacitance)} * V({first}, {second}));")
    return lines


def text(block, predictions, fit, sources):
    passives = fit["passives"]
    body = []
    for name, polarity, gate, source, drain in DEVICES:
        body += device_lines(name, polarity, gate, source, drain, block.fets[name]["fingers"], fit["devices"][name])
        body.append("")
    devices = "\n".join(body).rstrip()
    return f"""\
// Generated by 'python3 -m hutch_rail.va_model' from {sources}. Do not edit this file.
// ----------------------------------------------------------------------------
// rail_clamp_2x.va : behavioural model of the 2xVDD rail clamp
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module rail_clamp_2x(VDD_H, VDD, VSS);
  inout VDD_H, VDD, VSS;
  electrical VDD_H, VDD, VSS;
  electrical rc, top, gate, mid, bias;

  // ----------------------------------------------------------------------------
  // Parameters at tt, 27 C
  // ----------------------------------------------------------------------------

  // RC trigger and gate holds
  parameter real tau     = {g(predictions["tau"])};
  parameter real r1      = {g(passives["R1"])};
  parameter real rt      = {g(passives["RT"])};
  parameter real r2      = {g(passives["R2"])};
  parameter real rm      = {g(passives["RM"])};

  // standby current at the nominal rail
  parameter real standby = {g(predictions["standby"])};
  parameter real vnom    = {g(block.operating["vddh"])};

  // clamp strength, set from the schematic's plateau
  parameter real clamp   = {g(strength(block, fit))};
  parameter real gfloor  = {g(GATE_FLOOR)};

  // ----------------------------------------------------------------------------
  // Channel law
  // ----------------------------------------------------------------------------

  analog function real softplus;
    input x, k;
    real x, k;
    begin
      if (x > 0)
        softplus = x + k * ln(1 + exp(-x / k));
      else
        softplus = k * ln(1 + exp(x / k));
    end
  endfunction

  analog function real channel;
    input vgs, vds, beta, vt, slope, theta, alpha, lambda, eta;
    real vgs, vds, beta, vt, slope, theta, alpha, lambda, eta;
    real drive, span, k, over, f, r, current;
    begin
      if (vds >= 0) begin
        drive = vgs;
        span = vds;
      end else begin
        drive = vgs - vds;
        span = -vds;
      end
      k = 2 * slope * {THERMAL};
      over = drive - vt + eta * span;
      f = softplus(over, k);
      r = softplus(over - alpha * span, k);
      current = beta * (f * f - r * r) / (1 + theta * f) * (1 + lambda * span);
      if (vds >= 0)
        channel = current;
      else
        channel = -current;
    end
  endfunction

  // The gate-source charge grows from its off to its on capacitance across
  // a logistic step, so a gate that is still off charges at the smaller one.
  analog function real inversion;
    input v, off, on, knee, width;
    real v, off, on, knee, width;
    begin
      inversion = off * v + (on - off) * softplus(v - knee, width);
    end
  endfunction

  analog begin

    // ----------------------------------------------------------------------------
    // Devices, with the capacitance of their fingers
    // ----------------------------------------------------------------------------

{devices}

    // ----------------------------------------------------------------------------
    // RC trigger, holds and standby
    // ----------------------------------------------------------------------------

    // rc lumps C1 and C2 in series
    I(VDD_H, rc)   <+ V(VDD_H, rc) / r1;
    I(rc, VSS)     <+ ddt(tau / r1 * V(rc, VSS));

    // gate holds and the mid bleed
    I(top, VDD)    <+ V(top, VDD) / rt;
    I(VDD, bias)   <+ V(VDD, bias) / r2;
    I(mid, VDD)    <+ V(mid, VDD) / rm;

    // The lower gate has no resistor of its own, and with VDD floating at 0 V
    // both its drivers are off, so a tiny conductance keeps the matrix regular.
    I(gate, VSS)   <+ gfloor * V(gate, VSS);

    // standby current, spread as a conductance
    I(VDD_H, VSS)  <+ standby / vnom * V(VDD_H, VSS);
  end
endmodule
"""


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def generate(target_path=TARGET, fit_path=FIT, out=OUT):
    """Reads every input before writing, so that a bad input writes nothing."""
    block, predictions, fit = load(target_path, fit_path)
    sources = f"{shown(targets.sizes_path(target_path))} and {shown(fit_path)}"
    written = text(block, predictions, fit, sources)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hutch_rail.va_model")
    parser.add_argument("--target", default=str(TARGET))
    parser.add_argument("--fit", default=str(FIT))
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    try:
        path = generate(arguments.target, arguments.fit, arguments.out)
    except ModelError as error:
        print(f"va_model: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
