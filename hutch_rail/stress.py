# ----------------------------------------------------------------------------
# stress.py : worst voltage across any device terminal pair
# ----------------------------------------------------------------------------

import itertools
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import render, sim
from . import target as targets

ROOT = Path(__file__).resolve().parent.parent

TERMINALS = [
    (re.compile(r"sky130_fd_pr__[np]fet_\w+"), ("d", "g", "s", "b")),
    (re.compile(r"sky130_fd_pr__res_\w+"), ("r0", "r1", "sub")),
    (re.compile(r"sky130_fd_pr__cap_mim_\w+"), ("c0", "c1")),
    (re.compile(r"sky130_fd_pr__cap_var\w*"), ("c0", "c1", "b")),
    (re.compile(r"sky130_fd_pr__diode_\w+"), ("a", "k")),
]
KIT_MODEL = re.compile(r"(?i)^sky130_fd_pr__\w+$")
PORTS = {"VDD_H": "vddh", "VDD": "vdd", "VSS": "0"}
ONE_RAIL = ("VDD", "VSS")


class StressError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    terminals: dict


@dataclass
class Worst:
    volts: float
    device: str
    pair: str
    phase: str
    time: float


@dataclass
class Draw:
    amps: float
    phase: str
    time: float


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def devices(text, cell):
    """Kit devices of a flat subcircuit, with their terminals' nodes."""
    found, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        if head[0] != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop() if nodes else ""
        if not KIT_MODEL.match(model):
            raise StressError(f"{words[0]}: {model or 'nothing'} is not a kit device, and only flat netlists are read")
        names = next((names for pattern, names in TERMINALS if pattern.fullmatch(model)), None)
        if names is None:
            raise StressError(f"{words[0]}: no terminal list for {model}")
        if len(nodes) != len(names):
            raise StressError(f"{words[0]}: {model} takes {len(names)} terminals, the line gives {len(nodes)}")
        found.append(Device(words[0], model, dict(zip(names, nodes))))
    if ports is None:
        raise StressError(f"no subcircuit {cell} in the netlist")
    if not found:
        raise StressError(f"subcircuit {cell} holds no kit device")
    return ports, found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SOURCE   = re.compile(r"(?i)^(V\w+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(?:PWL\(([^)]*)\)|([-+.\w]+))[ \t]*$")
RESISTOR = re.compile(r"(?i)^(R\w+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+([-+.\w]+)[ \t]*$")

# VDD's source reaches the rail through a link, shorted while VDD is driven
# and open while it floats, so that every sequence edge shares one deck
LINK_SHORT = 1e-6
LINK_OPEN  = 1e15


def setting(line):
    """(name, nodes, values) of a line that a deck can alter: a voltage
    source as PWL values, a DC level as one PWL point, or a resistor given
    as a plain number. None for any other line."""
    line = line.strip()
    resistor = RESISTOR.match(line)
    if resistor:
        try:
            return resistor[1], (resistor[2], resistor[3]), [float(resistor[4])]
        except ValueError:
            return None
    source = SOURCE.match(line)
    if not source:
        return None
    try:
        values = [float(word) for word in (source[4].split() if source[4] is not None else ["0", source[5]])]
    except ValueError:
        raise StressError(f"source line not understood: {line}") from None
    if not values or len(values) % 2:
        raise StressError(f"source line not understood: {line}")
    return source[1], (source[2], source[3]), values


def shared_decks(runs):
    """Phases in order, grouped so that each group runs in one ngspice deck.
    A phase joins the group before it when only its sources' waveforms and
    its resistors' values differ; the deck then alters them, because loading
    the extracted netlist costs more than a slow ramp's whole transient."""
    groups = []
    for phase, (stimulus, analysis) in runs.items():
        settings, others = {}, []
        for line in stimulus:
            found = setting(line)
            if found is None:
                others.append(line)
            elif found[0].lower() in settings:
                raise StressError(f"the {phase} run sets {found[0]} twice")
            else:
                settings[found[0].lower()] = found
        shape = (sorted((name, found[1]) for name, found in settings.items()), others)
        if groups and groups[-1][0] == shape:
            groups[-1][1].append((phase, settings, analysis))
        else:
            groups.append((shape, [(phase, settings, analysis)]))
    return [(shape[1], phases) for shape, phases in groups]


def element(name, nodes, values):
    if name[0].upper() == "R":
        return f"{name} {nodes[0]} {nodes[1]} {values[0]:.10g}"
    return f"{name} {nodes[0]} {nodes[1]} {pwl(zip(values[0::2], values[1::2]))}"


def alter(name, values):
    if name[0].upper() == "R":
        return f"alter {name} = {values[0]:.10g}"
    return f"alter @{name}[pwl] = [ {' '.join(f'{value:.10g}' for value in values)} ]"


def deck(header, netlist, cell, ports, others, phases):
    pins = " ".join(PORTS[port.upper()] for port in ports)
    _, first, _ = phases[0]
    lines = [
        f"* stress : {cell} device terminals, {', '.join(phase for phase, _, _ in phases)}",
        f".include {header}",
        f".include {netlist}",
        ".option noinit",
        f"Xdut {pins} {cell}",
        *(element(*found) for found in first.values()),
        *others,
        ".control",
        "set filetype=binary",
    ]
    for index, (phase, sources, analysis) in enumerate(phases):
        if index:
            lines += [alter(name, values) for name, _, values in sources.values()]
        lines += [analysis, render.RUSAGE, f"write stress_{phase}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


# A run that reads only voltages bounds its step by a hundredth of the run.
# The current drawn from VDD_H rings from step to step under the trapezoidal
# rule at that step, and overshoots after a rail's corner, so the sequence
# runs that read it keep a five-hundredth.
RAMP_STEPS = 100
DRAW_STEPS = 500

# an undriven VDD: leakage to VSS and the rail's capacitance
FLOATING = ("Rvdd vdd 0 1G", "Cvdd vdd 0 100p")


def phases(vddh, vdd, ramp):
    """Standby and power-up. A block on VDD alone has vddh None."""
    high = [] if vddh is None else [f"Vvddh vddh 0 {vddh}"]
    ramped = [] if vddh is None else [f"Vvddh vddh 0 PWL(0 0 {ramp:g} {vddh})"]
    standby = ([*high, f"Vvdd vdd 0 {vdd}"], "op")
    powerup = ([*ramped, f"Vvdd vdd 0 PWL(0 0 {ramp:g} {vdd})"],
               f"tran {ramp / 1000:g} {1.2 * ramp:g} 0 {ramp / RAMP_STEPS:g}")
    return {"standby": standby, "powerup": powerup}


def step_phase(vddh, vdd, slew):
    """VDD held at its level while VDD_H steps from VDD to its own at 'slew' V/s."""
    rise = (vddh - vdd) / slew
    stimulus = [f"Vvddh vddh 0 PWL(0 {vdd:.10g} {rise:.10g} {vddh:.10g} {5 * rise:.10g} {vddh:.10g})",
                f"Vvdd vdd 0 {vdd:.10g}"]
    return {"vddh_step_up": (stimulus, f"tran {rise / 100:.6g} {6 * rise:.6g} 0 {rise / 200:.6g}")}


def pwl(points):
    return "PWL(" + " ".join(f"{time:.10g} {volts:.10g}" for time, volts in points) + ")"


def sequence_phases(vddh, vdd, ramp, apart=1.8, steps=DRAW_STEPS):
    """Rails at the edges of the power sequence rule: VDD_H at most 'apart'
    above VDD, and VDD never above VDD_H, up and down at VDD_H's ramp rate."""
    rate = vddh / ramp
    late = apart / rate
    level = vdd / rate
    held = (vdd - (vddh - apart)) / rate
    edges = {
        "vddh_first_up":   ([(0, 0), (ramp, vddh)], [(0, 0), (late, 0), (late + level, vdd)]),
        "vdd_first_up":    ([(0, 0), (ramp, vddh)], [(0, 0), (level, vdd)]),
        "vddh_first_down": ([(0, vddh), (ramp, 0)], [(0, vdd), (ramp - level, vdd), (ramp, 0)]),
        "vdd_first_down":  ([(0, vddh), (held, vddh), (held + ramp, 0)], [(0, vdd), (level, 0)]),
    }

    result = {}
    for name, (high, low) in edges.items():
        end = 1.2 * max(time for time, _ in high + low)
        result[name] = ([f"Vvddh vddh 0 {pwl(high)}", f"Vvdd vdd_drive 0 {pwl(low)}",
                         f"Rlink vdd_drive vdd {LINK_SHORT:g}", *FLOATING],
                        f"tran {end / 1000:.6g} {end:.6g} 0 {end / steps:.6g}")
    return result


def undriven_phases(vddh, vdd, ramp, apart=1.8, steps=DRAW_STEPS):
    """VDD_H up to the highest level allowed with VDD undriven, held, and down
    again, at VDD_H's ramp rate, with VDD floating as in the pulse bench. That
    level is VDD's own, or the gap if lower, as an undriven VDD may sit at 0 V.

    Both edges run in one transient from 0 V, because an operating point with
    VDD_H up and VDD on its 1 GOhm alone is nearly singular at -40 C and
    failed now and then on the extracted netlist.
    """
    rate = vddh / ramp
    top = min(apart, vdd)
    edge = top / rate
    hold = 0.2 * edge
    points = [(0, 0), (edge, top), (edge + hold, top), (2 * edge + hold, 0)]
    end = 1.1 * points[-1][0]
    analysis = f"tran {end / 1000:.6g} {end:.6g} 0 {end / steps:.6g}"
    stimulus = [f"Vvddh vddh 0 {pwl(points)}", "Vvdd vdd_drive 0 PWL(0 0)", f"Rlink vdd_drive vdd {LINK_OPEN:g}",
                *FLOATING]
    return {"vddh_up_down_vdd_undriven": (stimulus, analysis)}


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and values of an ngspice binary raw file with one real plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    if not count or not points or "complex" in header.split("Variables:")[0].lower():
        raise StressError(f"{path}: raw header not understood")
    count, points = int(count[1]), int(points[1])
    listing = header.split("Variables:\n", 1)[1].splitlines()[:count]
    names = [line.split()[1].lower() for line in listing]
    body = data[marker + 8:]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body) / 8:g} values for {count} variables over {points} points")
    values = numpy.frombuffer(body, dtype="<f8")
    return names, values.reshape(points, count)


def voltage_of(names, values):
    columns = {name: index for index, name in enumerate(names)}

    def lookup(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return numpy.zeros(len(values))
        for key in (f"v({node})", node):
            if key in columns:
                return values[:, columns[key]]
        raise StressError(f"node {node} is not in the simulation output")

    return lookup


def ranking(devices_found, phase_results):
    """Largest |V(a) - V(b)| of every terminal pair over both phases, worst first."""
    spans = {}
    for phase, (names, values) in phase_results.items():
        lookup = voltage_of(names, values)
        times = values[:, 0] if names[0] == "time" else numpy.zeros(len(values))
        for device in devices_found:
            nodes = {terminal: lookup(inner(node)) for terminal, node in device.terminals.items()}
            for first, second in itertools.combinations(device.terminals, 2):
                span = numpy.abs(nodes[first] - nodes[second])
                index = int(numpy.argmax(span))
                key = (device.name, f"{first}-{second}")
                if key not in spans or span[index] > spans[key].volts:
                    spans[key] = Worst(float(span[index]), device.name, key[1], phase, float(times[index]))
    if not spans:
        raise StressError("no terminal pair was measured")
    return sorted(spans.values(), key=lambda worst: -worst.volts)


def worst_pair(devices_found, phase_results):
    return ranking(devices_found, phase_results)[0]


def inner(node):
    return PORTS[node.upper()] if node.upper() in PORTS else f"xdut.{node}"


def clamp_draws(phase_results):
    """Peak current drawn from VDD_H in each phase, worst first."""
    draws = []
    for phase, (names, values) in phase_results.items():
        if "i(vvddh)" not in names:
            raise StressError(f"the {phase} run holds no current of Vvddh")
        times = values[:, 0] if names[0] == "time" else numpy.zeros(len(values))
        drawn = -values[:, names.index("i(vvddh)")]
        index = int(numpy.argmax(drawn))
        draws.append(Draw(float(drawn[index]), phase, float(times[index])))
    if not draws:
        raise StressError("no clamp current was measured")
    return sorted(draws, key=lambda draw: -draw.amps)


def peak_clamp_current(phase_results):
    return clamp_draws(phase_results)[0]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def single_thread(folder):
    """One ngspice thread a run and the kit's start-up settings, each added
    to whatever .spiceinit the folder has unless it sets that variable."""
    init = folder / ".spiceinit"
    text = init.read_text() if init.exists() else ""
    settings = re.findall(r"(?m)^\s*set\s+(\w+)", text)
    missing = [line for line in sim.STARTUP if line.split()[1].split("=")[0] not in settings]
    if missing:
        init.write_text(text + ("" if not text or text.endswith("\n") else "\n") + "".join(f"{line}\n" for line in missing))


def measure(header, netlist, cell, vddh, vdd, ramp, folder, sequence=None, step=None, currents=None, draws=False):
    """Worst pairs, device count, MiM names and sequence draws. A currents
    dict, if given, receives the standby current drawn from the top rail."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    single_thread(folder)
    text = Path(netlist).read_text()
    ports, found = devices(text, cell)
    expected = ONE_RAIL if vddh is None else tuple(PORTS)
    if sorted(port.upper() for port in ports) != sorted(expected):
        raise StressError(f"{cell} has ports {' '.join(ports)}, not {' '.join(expected)}")
    if vddh is None and (step or sequence):
        raise StressError(f"{cell} has no VDD_H, so it has no power sequence or VDD_H step to run")
    results = {}
    if step:
        runs = step_phase(vddh, vdd, step)
    elif sequence:
        steps = DRAW_STEPS if draws else RAMP_STEPS
        runs = sequence_phases(vddh, vdd, ramp, sequence, steps) | undriven_phases(vddh, vdd, ramp, sequence, steps)
    else:
        runs = phases(vddh, vdd, ramp)
    for others, members in shared_decks(runs):
        names = [phase for phase, _, _ in members]
        stem = f"stress_{names[0]}" if len(names) == 1 else f"stress_{names[0]}_to_{names[-1]}"
        raws = [folder / f"stress_{phase}.raw" for phase in names]
        for raw in raws:
            raw.unlink(missing_ok=True)
        path = folder / f"{stem}.sp"
        path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), cell, ports, others, members))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        (folder / f"{stem}.out").write_text(done.stdout + done.stderr)
        errors = sim.failures(done.stdout + done.stderr)
        lost = [phase for phase, raw in zip(names, raws) if not raw.exists()]
        if done.returncode != 0 or errors or lost:
            shown = errors[0] if errors else f"exit {done.returncode}" if done.returncode else f"no raw file of {lost[0]}"
            raise StressError(f"ngspice failed in the {', '.join(names)} run: {shown}")
        for phase, raw in zip(names, raws):
            results[phase] = read_raw(raw)
            raw.unlink()
    mims = {device.name for device in found if "cap_mim" in device.model}
    draws = [] if vddh is None else clamp_draws(results)
    if currents is not None and "standby" in results:
        names, values = results["standby"]
        source = "i(vvdd)" if vddh is None else "i(vvddh)"
        if source not in names:
            raise StressError(f"the standby run has no {source}")
        currents["standby"] = -float(values[0, names.index(source)])
    return ranking(found, results), len(found), mims, draws


def main(argv=None):
    parser = sim.command_parser("hutch_rail.stress", "build/stress")
    parser.add_argument("--show", type=int, default=5, help="how many of the worst pairs to list")
    parser.add_argument("--sequence", type=float, metavar="VOLTS",
                        help="rails at the edges of the power sequence rule, VDD_H at most VOLTS above VDD")
    parser.add_argument("--draws", action="store_true",
                        help="with --sequence, the current drawn from VDD_H instead of the terminal pairs")
    parser.add_argument("--step", type=float, metavar="V_PER_US",
                        help="only VDD_H stepped from VDD to its level at this slew, VDD held")
    arguments = parser.parse_args(argv)

    try:
        goal = targets.load(arguments.target)
        if arguments.corner:
            point = sim.corner(arguments.corner, limits=ROOT / "signoff" / f"{goal.name}.limits.toml")
            arguments.header = str(sim.header(point, arguments.folder))
            os.environ["SIGNOFF_VDD"] = str(point.vdd)
            if "vddh" in point.params:
                os.environ["SIGNOFF_VDDH"] = str(point.params["vddh"])
        if not arguments.header or not arguments.netlist:
            raise StressError("no header or netlist given (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        if arguments.draws and not arguments.sequence:
            raise StressError("--draws reads the power sequence's edges, so it needs --sequence")
        vddh = None
        if "vddh" in goal.operating:
            vddh = float(os.environ.get("SIGNOFF_VDDH", goal.operating["vddh"]))
        vdd = float(os.environ.get("SIGNOFF_VDD", goal.operating["vdd"]))
        currents = {}
        ranked, count, capacitors, draws = measure(arguments.header, arguments.netlist, goal.name, vddh, vdd,
                               goal.operating["powerup_time"], arguments.folder, arguments.sequence,
                               arguments.step * 1e6 if arguments.step else None, currents, arguments.draws)
    except (StressError, targets.TargetError, OSError, ValueError, RuntimeError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    if arguments.draws:
        print(f"i_sequence_clamp_peak_ua = {draws[0].amps * 1e6:.6g}")
        print(f"Peak draw from VDD_H in {draws[0].phase} at {draws[0].time * 1e6:.4g} us, by edge:")
        for draw in draws:
            print(f"  {draw.amps * 1e6:10.4f} uA  in {draw.phase} at {draw.time * 1e6:.4g} us")
        return 0
    name = "v_pair_step_v" if arguments.step else "v_pair_sequence_v" if arguments.sequence else "v_pair_max_v"
    print(f"{name} = {ranked[0].volts:.6g}")
    # The worst pair is often pinned by a rail, so the MiMs, which the bias
    # stack sets, are reported too and show that mismatch acts.
    mims = [worst for worst in ranked if worst.device in capacitors]
    if mims:
        print(f"v_mim_pair_max_v = {mims[0].volts:.6g}")
    # On one rail every pair of the standby and power-up runs is pinned, so
    # the standby current, which mismatch moves, is printed beside them.
    if "standby" in currents:
        print(f"i_standby_na = {currents['standby'] * 1e9:.6g}")
    print(f"Worst pairs of {count} devices:")
    for worst in ranked[:arguments.show]:
        print(f"  {worst.volts:8.4f} V  {worst.device} {worst.pair} in {worst.phase} at {worst.time * 1e6:.4g} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
