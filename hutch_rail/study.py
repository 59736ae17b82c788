# ----------------------------------------------------------------------------
# study.py : schematic runs behind the design reports
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import sim, stress, target

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "rail_clamp_2x.spice"
TARGET = ROOT / "targets" / "rail_clamp_2x.toml"
BUILD = ROOT / "build" / "study"
REPORTS = ROOT / "doc" / "reports"

LIMIT_PEAK = 5.0
LIMIT_STRESS = 1.98
CORES = 2

# bench ports of the device under test
PORTS = {"VDD_H": "v(vddh)", "VDD": "v(vdd)", "VSS": None}


# ----------------------------------------------------------------------------
# Decks and waves
# ----------------------------------------------------------------------------

def bench_copy(bench, name, probes, edits=()):
    """A copy of a committed bench in build/, edited and with its probes
    written by wrdata next to the run."""
    text = (ROOT / "benches" / f"rail_clamp_2x_{bench}.sp").read_text()
    for old, new in edits:
        if old not in text:
            raise sim.SimulationError(f"{bench} bench has no '{old}' to edit")
        text = text.replace(old, new)
    text = text.replace(".endc", f"wrdata waves.txt {' '.join(probes)}\n.endc", 1)
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{name}.sp"
    path.write_text(text)
    return path


def waves(folder, probes):
    data = np.loadtxt(Path(folder) / "waves.txt", ndmin=2)
    return data[:, 0], {probe: data[:, 2 * k + 1] for k, probe in enumerate(probes)}


def simulate(jobs, workers=CORES):
    """Runs (name, deck, corner, cell, probes) jobs, two at a time unless told."""
    def one(job):
        name, deck, corner, cell, probes = job
        folder = BUILD / name
        figures = sim.run(deck, sim.corner(corner), folder, cell=cell)
        time, values = waves(folder, probes) if probes else (None, {})
        return name, {"figures": figures, "time": time, "waves": values}

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, jobs))


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def first_above(time, values, level, after=0.0):
    index = np.flatnonzero((time > after) & (values > level))
    return float(time[index[0]]) if index.size else None


# ----------------------------------------------------------------------------
# Cell devices
# ----------------------------------------------------------------------------

def devices(cell=CELL):
    """Instance name and terminal nets of every kit device in the cell."""
    _, found = stress.devices(Path(cell).read_text(), "rail_clamp_2x")
    return [(device.name[1:], list(device.terminals.values())) for device in found]


def probe(net):
    return PORTS.get(net, f"v(xdut.{net})")


def nets(cell=CELL):
    return sorted({net for _, terminals in devices(cell) for net in terminals})


def worst_pairs(time, values, cell=CELL):
    """Worst voltage across any two terminals of each device, with the pair
    of nets and the moment."""
    names = ["time", *values]
    table = np.column_stack([time, *values.values()])
    _, found = stress.devices(Path(cell).read_text(), "rail_clamp_2x")
    terminals = {device.name: device.terminals for device in found}
    worst = {}
    for entry in stress.ranking(found, {"run": (names, table)}):
        name = entry.device[1:]
        if name not in worst:
            first, second = entry.pair.split("-")
            nets = terminals[entry.device]
            worst[name] = (entry.volts, f"{nets[first]}-{nets[second]}", entry.time)
    return {device.name[1:]: worst[device.name[1:]] for device in found}


# ----------------------------------------------------------------------------
# MiM cut
# ----------------------------------------------------------------------------

PULSE_PROBES = ["v(vddh)", "v(xdut.top)", "v(xdut.gate)", "v(xdut.rc)", "v(vdd)"]
HOLD_WIDTH = 3e-6


def long_pulse(width):
    stop = f"{width + 0.2e-6:.3g}"
    return [("twidth=1e-07", f"twidth={width:.3g}"),
            (".tran 10p 1.14e-07 0 5e-10", f".tran 10p {stop} 0 5e-10"),
            ("to=1.14e-07", f"to={stop}")]


def cut_cell(factor=10.0):
    """The cell with C1 and C2 each cut in area by factor."""
    side = 1.0 / math.sqrt(factor)
    sizes = target.load(TARGET).capacitors

    def scaled(match):
        size = sizes[match[1]]
        return f"{match[0].split(' w=')[0]} w={size['w'] * side:.4f} l={size['l'] * side:.4f}"

    text = re.sub(r"(?m)^X(C1|C2)\b.*$", scaled, CELL.read_text())
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "rail_clamp_2x_mim_cut.spice"
    path.write_text(text)
    return path, sizes["C1"]["w"] * side


def mim_cut(corner="ss_125"):
    faulted, side = cut_cell()
    short = bench_copy("pulse", "pulse_probed", PULSE_PROBES)
    held = bench_copy("pulse", "pulse_held", PULSE_PROBES, long_pulse(HOLD_WIDTH))
    results = simulate([
        ("mim_nominal", short, corner, CELL, PULSE_PROBES),
        ("mim_cut", short, corner, faulted, PULSE_PROBES),
        ("mim_nominal_held", held, corner, CELL, PULSE_PROBES),
        ("mim_cut_held", held, corner, faulted, PULSE_PROBES),
    ])

    rows = {}
    for label, name in (("nominal", "mim_nominal"), ("cut", "mim_cut")):
        run = results[name]
        time, values = run["time"], run["waves"]
        spike = int(np.argmax(values["v(vddh)"]))
        held = results[f"{name}_held"]
        rows[label] = {
            "peak": run["figures"]["vddh_peak_v"],
            "peak_at": float(time[spike]),
            "plateau": run["figures"]["vddh_plateau_v"],
            "rc_early": at(time, values["v(xdut.rc)"], 0.1e-9),
            "top_early": at(time, values["v(xdut.top)"], 0.1e-9),
            "letgo": let_go(held["time"], held["waves"]),
            "end": {probe: at(time, values[probe], 100e-9) for probe in PULSE_PROBES},
            "hold": first_above(held["time"], held["waves"]["v(vddh)"], LIMIT_PEAK, after=5e-9),
        }
    write_mim_report(rows, corner, side)
    return rows


def let_go(time, values):
    """Moment the lower gate first falls 0.5 V below top after turn-on, and
    how far VDD was below top then."""
    sag = values["v(xdut.top)"] - values["v(xdut.gate)"]
    index = np.flatnonzero((time > 5e-9) & (sag > 0.5))
    if not index.size:
        return None
    k = index[0]
    return float(time[k]), float(values["v(xdut.top)"][k] - values["v(vdd)"][k])


def mim_verdict(row):
    end = row["end"]
    return end["v(xdut.gate)"] < 0.5 * end["v(vddh)"]


def mim_capacitance_ratio(corner, side):
    point = sim.corner(corner)
    cards = passive_cards(point)
    sizes = target.load(TARGET).capacitors["C1"]
    return mim(side, side, cards) / mim(sizes["w"], sizes["l"], cards)


def write_mim_report(rows, corner, side):
    nominal, cut = rows["nominal"], rows["cut"]
    ratio = mim_capacitance_ratio(corner, side)
    released = [label for label, row in rows.items() if mim_verdict(row)]
    corner_text = corner.replace("_m", " -").replace("_", " ") + " C"

    def ns(value):
        return "none" if value is None else f"{value * 1e9:.0f} ns"

    table = rst_table(
        ["Run", "Peak", "At", "Plateau", "Hold"],
        [[label, f"{row['peak']:.2f} V", f"{row['peak_at'] * 1e9:.2f} ns",
          f"{row['plateau']:.2f} V", ns(row["hold"])] for label, row in rows.items()])
    probes = rst_table(
        ["Run", "VDD_H", "top", "gate", "rc", "VDD"],
        [[label] + [f"{row['end'][name]:.2f} V" for name in PULSE_PROBES] for label, row in rows.items()])
    title = f"RC capacitance cut at {corner_text}"
    runs = textwrap.fill(
        f"The 1 A, 100 ns pulse bench was run on the schematic at corner {corner}, once on the "
        f"committed cell and once on a copy in which C1 and C2 are each cut tenfold in area "
        f"(w and l of {side:.2f} um). With the MiM corner of {corner}, the cut leaves {ratio:.3f} "
        f"of the nominal RC capacitance. Both were run again with the pulse held for "
        f"{HOLD_WIDTH * 1e6:.0f} us, to find when VDD_H first passes {LIMIT_PEAK:.1f} V after the "
        "turn-on spike. No extracted netlist was run.", 88)

    end = cut["end"]
    if released:
        release = (f"MR released the clamp within the 100 ns pulse in the {' and '.join(released)} run, "
                   "because the lower clamp gate had fallen below half of VDD_H by 100 ns.")
    else:
        release = (
            "MR did not release the clamp within the 100 ns pulse in either run. At 100 ns the lower "
            f"clamp gate of the cut run was still at {end['v(xdut.gate)']:.2f} V, and top stayed within "
            f"{end['v(vddh)'] - end['v(xdut.top)']:.2f} V of VDD_H. MR did conduct, but its source is the "
            "floating VDD rail (100 pF in the bench), so it charged VDD, to "
            f"{end['v(vdd)']:.2f} V in the cut run and {nominal['end']['v(vdd)']:.2f} V in the nominal run, "
            "instead of pulling top down.")
    if cut["letgo"]:
        moment, gap = cut["letgo"]
        release += (
            f" Under the held pulse the lower gate of the cut run began to fall at {moment * 1e9:.0f} ns, "
            f"when VDD had risen to within {gap:.2f} V of top. MP2's gate and the keeper's gate are both "
            "fed from VDD through R2, so the clamp lets go as VDD approaches top. The hold time "
            "therefore depends on the VDD rail capacitance as well as on tau.")
    release = textwrap.fill(release, 88)

    over = [label for label, row in rows.items() if row["peak"] > LIMIT_PEAK]
    if len(over) == 2:
        verdict = (f"Both peaks are above the {LIMIT_PEAK:.1f} V limit of pulse_peak_vddh, so on this "
                   "schematic the row fails the nominal cell as well as the fault.")
    elif over == ["cut"]:
        verdict = f"Only the cut peak is above the {LIMIT_PEAK:.1f} V limit of pulse_peak_vddh."
    else:
        verdict = (f"The cut peak is not above the {LIMIT_PEAK:.1f} V limit of pulse_peak_vddh, "
                   "so the row misses the fault.")
    spike = textwrap.fill(
        f"{verdict} Both peaks are the turn-on spike, at {nominal['peak_at'] * 1e9:.2f} ns and "
        f"{cut['peak_at'] * 1e9:.2f} ns, not a climb after a release. "
        f"In the cut run rc followed VDD_H up to {cut['rc_early']:.2f} V within the first 0.1 ns "
        f"(against {nominal['rc_early']:.2f} V in the nominal run), so MP1 was driven less hard and MR "
        f"conducted from the start. Top trailed the nominal run ({cut['top_early']:.2f} V against "
        f"{nominal['top_early']:.2f} V at 0.1 ns).", 88)

    text = f"""\
{"=" * len(title)}
{title}
{"=" * len(title)}

1. Runs
=======

{runs}

The runs were made by the following command, which writes the cut cell, the bench
copies and the waves into build/study/ and rewrites this page.

.. code-block:: console

   python3 -m hutch_rail.study mim_cut

2. Peaks
========

The figures are listed in the following table. The peak is taken from t = 0, the
plateau at 90 ns, and the hold is the time at which VDD_H passes {LIMIT_PEAK:.1f} V under
the held pulse.

{table}

{spike}

3. Release
==========

The node voltages at the end of the pulse (100 ns) are listed in the following table.

{probes}

{release}
"""
    REPORTS.mkdir(parents=True, exist_ok=True)
    (REPORTS / f"mim_cut_{corner.replace('_', '')}.rst").write_text(text)


# ----------------------------------------------------------------------------
# Rail order
# ----------------------------------------------------------------------------

def onset(current, voltage, level):
    index = np.flatnonzero(current > level)
    return round(float(voltage[index[0]]), 3) if index.size else None


def rail_order(corner="tt_27"):
    probes = [probe(net) for net in nets() if probe(net)] + ["i(Vvddh)", "i(Vvdd)"]
    orders = {
        "vddh_first": [("Vvdd  vdd  0 PWL(0 0 {tramp} {vdd})", "Vvdd  vdd  0 0")],
        "vdd_first": [("Vvddh vddh 0 PWL(0 0 {tramp} {vddh})", "Vvddh vddh 0 0")],
    }
    jobs = [(f"order_{name}", bench_copy("powerup", f"order_{name}", probes, edits), corner, CELL, probes)
            for name, edits in orders.items()]
    results = simulate(jobs)

    summary = {}
    for name in orders:
        run = results[f"order_{name}"]
        time, values = run["time"], run["waves"]
        summary[name] = {
            "mr_vgs": float(np.max(np.abs(values["v(xdut.rc)"] - values["v(vdd)"]))),
            "mt_vdg": float(np.max(np.abs(values["v(vddh)"] - values["v(xdut.top)"]))),
            "vdd_into_vddh": float(np.max(values["i(Vvddh)"])),
            "vdd_into_vddh_end": float(values["i(Vvddh)"][-1]),
            "vdd_at_1ua": onset(values["i(Vvddh)"], values["v(vdd)"], 1e-6),
            "vdd_at_10ua": onset(values["i(Vvddh)"], values["v(vdd)"], 10e-6),
            "clamp_peak": run["figures"]["i_clamp_peak_ua"] * 1e-6,
            "pairs": worst_pairs(time, values),
        }

    print(f"rail order at {corner}")
    for name, row in summary.items():
        print(f"\n{name}")
        print(f"  MR gate-source max      {row['mr_vgs']:.3f} V")
        print(f"  MT drain-gate max       {row['mt_vdg']:.3f} V")
        print(f"  current into VDD_H max  {row['vdd_into_vddh'] * 1e6:.3f} uA")
        print(f"  current into VDD_H end  {row['vdd_into_vddh_end'] * 1e6:.3f} uA")
        print(f"  VDD at 1 uA, 10 uA      {row['vdd_at_1ua']} V, {row['vdd_at_10ua']} V")
        print(f"  bench clamp peak        {row['clamp_peak'] * 1e6:.3f} uA")
        for device, (volts, pair, moment) in row["pairs"].items():
            flag = "over" if volts > LIMIT_STRESS else ""
            print(f"  {device:<6} {pair:<12} {volts:6.3f} V at {moment * 1e3:6.3f} ms {flag}")
    return summary


# ----------------------------------------------------------------------------
# RC constant
# ----------------------------------------------------------------------------

CARD = re.compile(r"(?m)^\.param\s+(\w+)\s*=\s*\{([-+\d.eE]+)\+corner_factor\*([-+\d.eE]+)\}")

# res_xhigh_po subcircuit of the kit, tnom 25 C
TNOM = 25.0
LENGTH_CUT = 0.0592
WIDTH_CUT = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69
HEAD = 188.2
HEAD_WIDTH = 1.41
HEAD_TC = (-4.3e-4, -1.3e-5)
BODY_TC2 = 2.7e-6


def passive_cards(point):
    folder = sim.kit_library().parent / "continuous"
    cards = {}
    for kind, corner in (("res", point.res), ("cap", point.cap)):
        name = "nom" if corner == "typ" else corner
        for key, base, step in CARD.findall((folder / f"parameters_{kind}_{name}.spice").read_text()):
            cards[key] = float(base) + float(step)
    return cards


def xhigh_po(w, l, cards, temp):
    sheet = cards["sw_sky130_fd_pr__res_xhigh_po_rs"]
    width = w - WIDTH_CUT - CROWDING * max(CROWDING_WIDTH - w, 0.0)
    delta = temp - TNOM
    body = sheet * (l - LENGTH_CUT) / width * (1 + (-1.47e-3 - 5e-7 * sheet) * delta + BODY_TC2 * delta**2)
    head = HEAD / (width + HEAD_WIDTH) * cards["sw_poly_head_res"]
    head *= 1 + HEAD_TC[0] * delta + HEAD_TC[1] * delta**2
    return body + 2 * head


def mim(w, l, cards):
    grow = cards["sw_cap_mim_dw"] * 1e6
    return cards["sw_cap_mim_ca"] * (w + grow) * (l + grow)


def hand_tau(corner):
    point = sim.corner(corner)
    cards = passive_cards(point)
    sizes = target.load(TARGET)
    r1 = sizes.resistors["R1"]
    resistance = r1["segments"] * xhigh_po(r1["w"], r1["l"], cards, point.temp)
    series = 1 / (1 / mim(**sizes.capacitors["C1"], cards=cards) + 1 / mim(**sizes.capacitors["C2"], cards=cards))
    return {"r1": resistance, "c": series, "tau": resistance * series, "cards": cards}


RC_DECK = """\
* rc : R1 and the stacked MiMs alone, stepped from 0 V to 1 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
Vstep vddh 0 PWL(0 0 1n 1)
Vbias vdd 0 {bias}
{devices}
.tran 1n 10u 0 5n uic
.control
run
meas tran t63 when v(rc)=0.632121 rise=1
let tau_ns = (t63 - 0.5e-9) * 1e9
print tau_ns
.endc
.end
"""


def rc_deck(bias):
    """The cell's R1 and C1, C2 lines, taken as they are from the schematic."""
    lines = [line for line in CELL.read_text().splitlines() if re.match(r"X(R1(_\d+)?|C1|C2)\s", line)]
    rename = {"VDD_H": "vddh", "VDD": "vdd", "VSS": "0"}
    lines = [" ".join(rename.get(word, word) for word in line.split()) for line in lines]
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "rc_alone.sp"
    path.write_text(RC_DECK.format(devices="\n".join(lines), bias=bias))
    return path


def body_factor(corner, limits=sim.ROOT / "signoff" / "rail_clamp_2x.limits.toml"):
    """Temperature factor of the res_xhigh_po body at a corner. ngspice drops
    tc1 and tc2 of a resistor whose value is an expression, so the kit's body
    resistance is flat over temperature in simulation."""
    point = sim.corner(corner, limits=limits)
    sheet = passive_cards(point)["sw_sky130_fd_pr__res_xhigh_po_rs"]
    delta = point.temp - TNOM
    return 1 + (-1.47e-3 - 5e-7 * sheet) * delta + BODY_TC2 * delta**2


def tc_cell(corner):
    """The cell with R1's bodies shortened or stretched by the factor that
    ngspice leaves out at this corner."""
    factor = body_factor(corner)

    def scaled(match):
        length = (float(match[2]) - LENGTH_CUT) * factor + LENGTH_CUT
        return f"{match[1]}l={length:.4f}"

    text = re.sub(r"(?m)^(XR1(?:_\d+)?\s.*\s)l=([\d.]+)", scaled, CELL.read_text())
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"rail_clamp_2x_tc_{corner}.spice"
    path.write_text(text)
    return path


def tau(corners=("tt_27", "ss_125", "ff_m40"), hold_corner="ss_125"):
    operating = target.load(TARGET).operating
    deck = rc_deck(operating["vdd"])
    lag_probes = ["v(vddh)", "v(xdut.rc)"]
    powerup = bench_copy("powerup", "powerup_lag", lag_probes)
    held = bench_copy("pulse", "pulse_held", PULSE_PROBES, long_pulse(HOLD_WIDTH))
    jobs = [(f"rc_{corner}", deck, corner, None, []) for corner in corners]
    jobs += [(f"lag_{corner}", powerup, corner, CELL, lag_probes) for corner in corners]
    jobs += [(f"lag_tc_{corner}", powerup, corner, tc_cell(corner), lag_probes) for corner in corners]
    jobs += [("hold", held, hold_corner, CELL, PULSE_PROBES),
             ("hold_tc", held, hold_corner, tc_cell(hold_corner), PULSE_PROBES)]
    results = simulate(jobs)

    def lag(name):
        time, values = results[name]["time"], results[name]["waves"]
        ramp = (time > 0.2 * operating["powerup_time"]) & (time < operating["powerup_time"])
        return float(np.max(values["v(vddh)"][ramp] - values["v(xdut.rc)"][ramp]))

    slope = operating["vddh"] / operating["powerup_time"]
    print(f"{'corner':<8} {'R1':>10} {'C':>9} {'tau hand':>9} {'tau rc':>9} "
          f"{'lag':>8} {'tau cell':>9} {'lag tc':>8} {'tau tc':>8}")
    summary = {}
    for corner in corners:
        hand = hand_tau(corner)
        alone = results[f"rc_{corner}"]["figures"]["tau_ns"] * 1e-9
        plain, fixed = lag(f"lag_{corner}"), lag(f"lag_tc_{corner}")
        summary[corner] = {**hand, "tau_rc": alone, "lag": plain, "lag_tc": fixed}
        print(f"{corner:<8} {hand['r1'] / 1e3:8.1f} k {hand['c'] * 1e12:7.3f} p "
              f"{hand['tau'] * 1e9:7.0f} n {alone * 1e9:7.0f} n {plain * 1e3:6.2f} m "
              f"{plain / slope * 1e9:7.0f} n {fixed * 1e3:6.2f} m {fixed / slope * 1e9:6.0f} n")

    for name in ("hold", "hold_tc"):
        run = results[name]
        moment = first_above(run["time"], run["waves"]["v(vddh)"], LIMIT_PEAK, after=5e-9)
        summary[name] = moment
        shown = "none" if moment is None else f"{moment * 1e9:.0f} ns"
        print(f"{name:<8} {hold_corner}: VDD_H first above {LIMIT_PEAK:.1f} V after the spike at {shown}, "
              f"peak {run['figures']['vddh_peak_v']:.2f} V")
    print("body factors " + ", ".join(f"{corner} {body_factor(corner):.4f}" for corner in corners))
    return summary


def ramp_lag(time, rail_wave, rc_wave, operating, rail):
    """tau as the largest lag of rc behind the rail over the power-up ramp
    (past its first fifth), over the ramp's slope."""
    ramp = (time > 0.2 * operating["powerup_time"]) & (time < operating["powerup_time"])
    return float(np.max(rail_wave[ramp] - rc_wave[ramp])) / (operating[rail] / operating["powerup_time"])


def extracted_tau(corners=("tt_27", "ss_125", "ff_m40")):
    """tau of the extracted block, read as the lag of rc behind VDD_H over
    the power-up ramp divided by the ramp's slope."""
    operating = target.load(TARGET).operating
    probes = ["v(vddh)", "v(xdut.rc)"]
    powerup = bench_copy("powerup", "powerup_lag_extracted", probes)
    if not EXTRACTED.exists():
        raise sim.SimulationError(f"{EXTRACTED} does not exist; run 'signoff extract signoff/rail_clamp_2x.toml'")
    results = simulate([(f"lag_extracted_{corner}", powerup, corner, EXTRACTED, probes) for corner in corners])
    slope = operating["vddh"] / operating["powerup_time"]
    summary = {}
    for corner in corners:
        run = results[f"lag_extracted_{corner}"]
        summary[corner] = ramp_lag(run["time"], run["waves"]["v(vddh)"], run["waves"]["v(xdut.rc)"], operating, "vddh")
        print(f"{corner:<8} lag {summary[corner] * slope * 1e3:6.3f} mV  tau {summary[corner] * 1e9:6.1f} ns")
    return summary


# ----------------------------------------------------------------------------
# Powered pulse
# ----------------------------------------------------------------------------
# Each attempt edits a copy of the extracted netlist, so that no layout is
# drawn for a trial: MR's fingers give way to one small MR, and coupling
# capacitors land on one piece of each net.

EXTRACTED = ROOT / "build" / "extracted" / "rail_clamp_2x.spice"
POWERED_CORNERS = ("ss_m40", "tt_27")
SMALL_MR = "w=2 l=1"
ATTEMPTS = {
    "block":     (False, []),
    "mr_small":  (True, []),
    "mim_30":    (True, [("VDD_H", "top", "cap_mim_m3_1", 30), ("top", "gate", "cap_mim_m3_1", 30)]),
    "mim_50":    (True, [("VDD_H", "top", "cap_mim_m3_1", 50), ("top", "gate", "cap_mim_m3_1", 50)]),
    "mos_mid":   (True, [("mid", "VSS", "nfet_01v8", 120)]),
}


def piece(text, net):
    """One piece of an extracted net, the first that the netlist names."""
    found = re.search(rf"\b({re.escape(net)}__\w+)", text)
    if not found:
        raise sim.SimulationError(f"no piece of net {net} in the extracted netlist")
    return found[1]


def small_release(text):
    """MR's fingers, the nfets between top and VDD, replaced by one small MR."""
    lines, kept = [], None
    for line in text.split("\n"):
        words = line.split()
        nodes = words[1:5] if len(words) > 5 else []
        if (len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8" and nodes[1].startswith("rc__")
                and any(node.startswith("VDD__") for node in nodes)):
            if kept is None:
                kept = " ".join(words[:6]) + " " + SMALL_MR
                lines.append(kept)
            continue
        lines.append(line)
    if kept is None:
        raise sim.SimulationError("no release device between top and VDD in the extracted netlist")
    return "\n".join(lines)


def attempt_cell(name, small, additions, netlist=EXTRACTED):
    text = Path(netlist).read_text()
    if "\n.ends" not in text:
        raise sim.SimulationError(f"{netlist} has no .ends")
    if small:
        text = small_release(text)
    lines = []
    for n, (first, second, device, size) in enumerate(additions):
        a, b = piece(text, first), piece(text, second)
        if device == "cap_mim_m3_1":
            lines.append(f"XADD{n} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={size} l={size}")
        else:
            # nfet capacitor, gate on the first net
            lines.append(f"XADD{n} {b} {a} {b} {b} sky130_fd_pr__nfet_01v8 w=5 l=1 m={size}")
    if lines:
        text = text.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends", 1)
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"powered_{name}.spice"
    path.write_text(text)
    return path


def powered(corners=POWERED_CORNERS, workers=8):
    """Peak, its moment and VDD_H at 90 ns of every attempt."""
    probes = ["v(vddh)"]
    deck = bench_copy("pulse_powered", "pulse_powered_probed", probes)
    jobs = [(f"powered_{name}_{corner}", deck, corner, attempt_cell(name, *attempt), probes)
            for name, attempt in ATTEMPTS.items() for corner in corners]
    results = simulate(jobs, workers)
    print(f"{'attempt':<10} {'corner':<7} {'peak':>7} {'at':>8} {'90 ns':>7}")
    table = {}
    for name in ATTEMPTS:
        for corner in corners:
            run = results[f"powered_{name}_{corner}"]
            time, vddh = run["time"], run["waves"]["v(vddh)"]
            peak = int(np.argmax(vddh))
            row = {"peak": run["figures"]["vddh_peak_v"], "at": float(time[peak]), "plateau": at(time, vddh, 90e-9)}
            table[name, corner] = row
            print(f"{name:<10} {corner:<7} {row['peak']:7.3f} {row['at'] * 1e9:5.2f} ns {row['plateau']:7.3f}")
    return table


# ----------------------------------------------------------------------------
# Hold against a hand estimate
# ----------------------------------------------------------------------------
# The extracted netlist that signoff wrote in its last run of the block, its
# tau read as in extracted_tau, and its hold from the committed hold bench,
# against the two-phase estimate of the sizing tool's regulated_hold from
# that tau, the rail that the tool finds held by the clamp, and the first
# stage's switch points from the kit's device data.

def hold_estimate(block, corner="tt_27"):
    from . import devices, size

    netlist = ROOT / "build" / "signoff" / block / "netlists" / f"{block}.spice"
    if not netlist.is_file():
        raise sim.SimulationError(f"{netlist} does not exist; run 'signoff run signoff/{block}.toml' first")
    path = ROOT / "targets" / f"{block}.toml"
    operating = target.load(path).operating
    rail = "vddh" if block == "rail_clamp_2x" else "vdd"
    point = sim.corner(corner, ROOT / "signoff" / f"{block}.limits.toml")

    # tau: the lag of rc behind the rail over the power-up ramp, over its slope
    probes = [f"v({rail})", "v(xdut.rc)"]
    text = (ROOT / "benches" / f"{block}_powerup.sp").read_text()
    BUILD.mkdir(parents=True, exist_ok=True)
    deck = BUILD / f"hold_lag_{block}.sp"
    deck.write_text(text.replace(".endc", f"wrdata waves.txt {' '.join(probes)}\n.endc", 1))
    folder = BUILD / f"hold_lag_{block}_{corner}"
    sim.run(deck, point, folder, cell=netlist)
    time, values = waves(folder, probes)
    tau_extracted = ramp_lag(time, values[probes[0]], values[probes[1]], operating, rail)

    # the extracted hold
    measured = sim.run(ROOT / "benches" / f"{block}_hold.sp", point, BUILD / f"hold_{block}_{corner}", cell=netlist)

    # the estimate, with the tool's held rail and switch points
    sizing = size.Sizing(path, devices.load(), None)
    sizing.run()
    switch, held, end = sizing.hold_switch(corner), sizing.hold_rail(corner), sizing.hold_end()
    first = switch(held)
    estimate = sizing.hold_bench(corner, tau_extracted)
    summary = {"tau_ns": tau_extracted * 1e9, "held_v": held, "switch_v": first, "end_v": end, "switch_end_v": switch(end),
               "first_phase_ns": tau_extracted * math.log(held / first) * 1e9,
               "estimate_ns": estimate * 1e9, "extracted_ns": measured["on_time_ns"]}
    summary["ratio"] = summary["extracted_ns"] / summary["estimate_ns"]
    print(f"{block} at {corner}, extracted netlist {netlist.relative_to(ROOT)}")
    for name, value in summary.items():
        print(f"  {name:<16} {value:.4g}")
    return summary


# ----------------------------------------------------------------------------
# Loss of the 1x powered spike
# ----------------------------------------------------------------------------
# The extracted parasitics of rail_clamp_1x taken out one group at a time,
# and the turn-on spike of the powered pulse rerun on each copy.

LOSS_BLOCK = "rail_clamp_1x"
LOSS_CORNER = "ss_m40"
LOSS_NETLIST = ROOT / "build" / "extracted" / f"{LOSS_BLOCK}.spice"
SHORT = "1m"
SPICE_NUMBER = re.compile(r"(?i)^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:t|g|meg|k|m|u|n|p|f)?$")

# key, row of the table, nets whose resistors are shorted and nets whose
# capacitors are removed (None for every net of the netlist)
LOSS_VARIANTS = [
    ("extracted",       "as extracted",                                   (),           ()),
    ("short_vdd",       "resistors of VDD shorted",                       ("VDD",),     ()),
    ("short_vss",       "resistors of VSS shorted",                       ("VSS",),     ()),
    ("short_gate",      "resistors of gate shorted",                      ("gate",),    ()),
    ("short_n1_n2",     "resistors of n1 and n2 shorted",                 ("n1", "n2"), ()),
    ("short_rc",        "resistors of rc shorted",                        ("rc",),      ()),
    ("short_every",     "resistors of every net shorted",                 None,         ()),
    ("open_n1_n2_gate", "wiring capacitance on n1, n2 and gate removed",  (),           ("n1", "n2", "gate")),
]


def net_of(node):
    return node.split("__", 1)[0]


def element_nodes(words):
    if words[0][0] in "Xx":
        return [word for word in words[1:] if "=" not in word][:-1]
    if words[0][0] in "Mm":
        return words[1:5]
    return words[1:3]


def cell_body(text, cell):
    """Start and end line of the cell's subcircuit."""
    lines = text.split("\n")
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line)), None)
    if start is None:
        raise sim.SimulationError(f"the netlist has no subcircuit {cell}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[k])), None)
    if end is None:
        raise sim.SimulationError(f"subcircuit {cell} has no .ends")
    return lines, start, end


def cell_nets(text, cell=LOSS_BLOCK):
    lines, start, end = cell_body(text, cell)
    found = {net_of(port) for port in lines[start].split()[2:]}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].isalpha():
            found.update(net_of(node) for node in element_nodes(words))
    return found


def parasitic_variant(text, shorted=(), removed=(), cell=LOSS_BLOCK):
    """The extracted cell with every resistor inside one of the shorted nets
    set to 1 mOhm, and every capacitor on one of the removed nets left out."""
    lines, start, end = cell_body(text, cell)
    known = cell_nets(text, cell)
    unknown = sorted(set(shorted) - known) + sorted(set(removed) - known)
    if unknown:
        raise sim.SimulationError(f"subcircuit {cell} has no net {', '.join(unknown)}")

    kept = lines[:start + 1]
    for line in lines[start + 1:end]:
        words = line.split()
        kind = words[0][0].upper() if words else ""
        if kind == "R":
            if len(words) < 4 or not SPICE_NUMBER.match(words[3]):
                raise sim.SimulationError(f"resistor value does not parse in '{line.strip()}'")
            first, second = map(net_of, words[1:3])
            if first == second and first in shorted:
                line = " ".join([*words[:3], SHORT, *words[4:]])
        elif kind == "C" and {net_of(node) for node in words[1:3]} & set(removed):
            continue
        kept.append(line)
    return "\n".join(kept + lines[end:])


def spike_deck(block=LOSS_BLOCK):
    """The powered bench with only its fine run of the first 5 ns, which
    prints vspike."""
    bench = ROOT / "benches" / f"{block}_pulse_powered.sp"
    text = bench.read_text()
    control = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)
    fine = control and re.search(r"(?m)^(option method=trap\n)?tran 1e-11 5e-09 0 1e-11\n", control[1])
    measure = control and re.search(r"(?m)^meas tran vspike .*\n", control[1])
    if not (fine and measure):
        raise sim.SimulationError(f"{bench} has no fine run that measures vspike")

    # no analysis card, so that nothing but the fine run can run
    text = re.sub(r"(?m)^\.tran\s.*\n", "", text)
    text = text.replace(control[0], f".control\n{fine[0]}{measure[0]}print vspike\n.endc", 1)
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{block}_spike.sp"
    path.write_text(text)
    return path


def study_path(variable, defaults):
    """The file that the environment names, or the first default that exists."""
    given = os.environ.get(variable)
    candidates = [Path(given)] if given else list(defaults)
    for path in candidates:
        if path.is_file():
            return path
    raise sim.SimulationError(f"{candidates[0]} does not exist; set {variable} to the file to study")


def loss_1x(workers=CORES):
    netlist = study_path("HUTCH_RAIL_NETLIST", [LOSS_NETLIST])
    schematic = study_path("HUTCH_RAIL_SCHEMATIC", [ROOT / "build" / "rendered" / "cells" / f"{LOSS_BLOCK}.spice",
                                                    ROOT / "cells" / f"{LOSS_BLOCK}.spice"])
    text = netlist.read_text()
    every = sorted(cell_nets(text))
    folder = BUILD / "loss_1x"
    folder.mkdir(parents=True, exist_ok=True)

    # variant netlists
    cells = {}
    for key, _, shorted, removed in LOSS_VARIANTS:
        cells[key] = folder / f"{key}.spice"
        cells[key].write_text(parasitic_variant(text, every if shorted is None else shorted, removed))
    cells["schematic"] = schematic
    labels = {key: label for key, label, *_ in LOSS_VARIANTS} | {"schematic": "schematic"}

    deck = spike_deck()
    point = sim.corner(LOSS_CORNER, ROOT / "signoff" / f"{LOSS_BLOCK}.limits.toml")

    def one(key):
        return key, sim.run(deck, point, folder / key, cell=cells[key])["vspike"]

    with ThreadPoolExecutor(workers) as pool:
        spikes = dict(pool.map(one, cells))

    table = {labels[key]: spike for key, spike in spikes.items()}
    print(f"turn-on spike of the powered pulse at {LOSS_CORNER}, netlist {netlist}, schematic {schematic}")
    print(rst_table(["Variant", "Spike"], [[label, f"{spike:.3f} V"] for label, spike in table.items()]))
    return table


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

STUDIES = {"mim_cut": mim_cut, "powered": powered, "rail_order": rail_order, "tau": tau,
           "extracted_tau": extracted_tau, "loss_1x": loss_1x,
           "hold_estimate_2x": lambda: hold_estimate("rail_clamp_2x"),
           "hold_estimate_1x": lambda: hold_estimate("rail_clamp_1x")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail.study")
    parser.add_argument("study", choices=sorted(STUDIES))
    arguments = parser.parse_args(argv)
    try:
        STUDIES[arguments.study]()
    except (sim.SimulationError, target.TargetError) as error:
        print(f"hutch_rail.study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
