# ----------------------------------------------------------------------------
# clamp_current.py : clamp devices' own current under pulse and ramp
# ----------------------------------------------------------------------------

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import render, sim, stress
from . import target as targets

ROOT = Path(__file__).resolve().parent.parent

NFET        = "sky130_fd_pr__nfet_01v8"

PULSE_LEVEL = 0.9
# The pulse run ends at 20 ns, past the 15 ns that the turn-on row allows,
# so a clamp that never reaches the level still fails on the stop time. Its
# step is bounded as in the pulse bench, and the ramp's at 50 ps, because the
# trigger is read between two time points of a current that rises steeply.
PULSE_STOP  = 20e-9
PULSE_STEP  = render.PULSE_STEP
RAMP_STEP   = 50e-12
RAMP_TOP    = 5.0
RAMP_TIME   = 10e-9
RAMP_HOLD   = 10e-9
RAMP_LEVEL  = 10e-3


class ClampError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rails:
    rail: str
    node: str
    ports: dict
    floating: tuple


# the pulsed rail of each block, its bench node and the load on the others
BLOCKS = {
    "rail_clamp_2x": Rails("VDD_H", "vddh", {"VDD_H": "vddh", "VDD": "vdd", "VSS": "vss"},
                           ("Vsense vss 0 0", "Rvdd vdd 0 1G", "Cvdd vdd 0 100p")),
    "rail_clamp_1x": Rails("VDD", "vdd", {"VDD": "vdd", "VSS": "vss"},
                           ("Vsense vss 0 0", "Rvdd vdd 0 1G")),
}


def rails_of(block):
    if block not in BLOCKS:
        raise ClampError(f"no pulsed rail is known for block {block} (known: {', '.join(BLOCKS)})")
    return BLOCKS[block]


@dataclass
class Terminal:
    device: str
    terminal: str


@dataclass
class Run:
    names: list
    values: numpy.ndarray
    clamp: numpy.ndarray

    def column(self, vector):
        return lookup(self.names, self.values, vector)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def on_rail(node, rail="VDD_H"):
    node = node.upper()
    return node == rail or node.startswith(rail + "__")


def clamp_terminals(text, cell, rail="VDD_H"):
    """Drains and sources of the cell's nfets that sit on a piece of the pulsed rail."""
    try:
        ports, found = stress.devices(text, cell)
    except stress.StressError as error:
        raise ClampError(str(error)) from None
    terminals = [Terminal(device.name, terminal)
                 for device in found if device.model.lower() == NFET
                 for terminal in ("d", "s") if on_rail(device.terminals[terminal], rail)]
    if not terminals:
        raise ClampError(f"{cell} has no {NFET} with its drain or source on {rail}")
    return ports, terminals


def vectors(device):
    inner = f"@m.xdut.{device.lower()}.m{NFET}"
    return f"{inner}[id]", f"{inner}[isub]", f"{inner}[vds]"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def lookup(names, values, vector):
    for key in (vector, f"i({vector})", f"v({vector})"):
        if key in names:
            return values[:, names.index(key)]
    raise ClampError(f"{vector} is not in the simulation output")


# The kit's nfet is BSIM4. Its [id] is the channel current from the higher
# of drain and source to the lower, positive either way round, so the sign
# of [vds] says which terminal takes it. The impact ionization current
# [isub] also enters at the higher terminal and leaves by the bulk; at 5 V
# it is about 5 % of [id], so it is counted.
def clamp_sum(terminals, names, values):
    """Current into the clamp nfets from VDD_H, summed over their terminals."""
    total = numpy.zeros(len(values))
    for terminal in terminals:
        channel, impact, across = (lookup(names, values, vector) for vector in vectors(terminal.device))
        higher = across >= 0 if terminal.terminal == "d" else across < 0
        total += numpy.where(higher, channel + impact, -channel)
    return total


def crossing(times, values, level):
    """First time that 'values' reaches 'level', linear between samples, or None."""
    reached = numpy.flatnonzero(numpy.asarray(values) >= level)
    if not len(reached):
        return None
    index = int(reached[0])
    if index == 0:
        return float(times[0])
    before, after = values[index - 1], values[index]
    return float(times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1]))


def value_at(times, values, time):
    if not times[0] <= time <= times[-1] * (1 + 1e-9):
        raise ClampError(f"{time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    return float(numpy.interp(time, times, values))


# A clamp that never reaches the level is a failing design, not a failed
# run, so its figure is given at the worst end of the run: the stop time,
# or VDD_H at the top of the ramp. The sign-off row then fails on the value.
def pulse_figures(run, operating, stop):
    times = run.column("time")
    level = PULSE_LEVEL * operating["pulse_current"]
    reached = crossing(times, run.clamp, level)
    figures = {
        "t90_ns":        (stop if reached is None else reached) * 1e9,
        "i_clamp_end_a": value_at(times, run.clamp, stop),
    }
    return figures, reached


def ramp_figures(run, node="vddh"):
    times = run.column("time")
    rail = run.column(f"v({node})")
    reached = crossing(times, run.clamp, RAMP_LEVEL)
    figures = {
        f"ramp_trigger_{node}_v": float(rail[-1]) if reached is None else value_at(times, rail, reached),
        "ramp_clamp_current_a":   value_at(times, run.clamp, RAMP_TIME + RAMP_HOLD),
    }
    return figures, reached


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pulse_stimulus(operating, rails=BLOCKS["rail_clamp_2x"]):
    current, width, edge = (operating[key] for key in ("pulse_current", "pulse_width", "pulse_edge"))

    stop = PULSE_STOP
    stimulus = [
        f"Ipulse 0 {rails.node} PULSE(0 {current:.10g} 0 {edge:.10g} {edge:.10g} {width - edge:.10g} 1)",
        *rails.floating,
    ]
    return stimulus, f"tran 10p {stop:.6g} 0 {PULSE_STEP:g}", stop


def ramp_stimulus(rails=BLOCKS["rail_clamp_2x"]):
    end = RAMP_TIME + RAMP_HOLD
    node = rails.node
    floating = [line for line in rails.floating if not line.split()[1] == node]
    stimulus = [f"V{node} {node} 0 PWL(0 0 {RAMP_TIME:g} {RAMP_TOP:g} {end:g} {RAMP_TOP:g})", *floating]
    return stimulus, f"tran 10p {end:g} 0 {RAMP_STEP:g}"


# Both runs share one deck, because loading the extracted netlist costs
# about as much as either transient. The ramp's source reaches the rail
# through a link that the pulse run holds open and the ramp run shorts, and
# the ramp run sets the pulse source to zero.
LINK_OPEN  = stress.LINK_OPEN
LINK_SHORT = stress.LINK_SHORT


def joined(pulse, ramp, rails=BLOCKS["rail_clamp_2x"]):
    """Element lines of the one deck, and the lines that turn the pulse run
    into the ramp run."""
    node = rails.node
    source, *_ = ramp
    words = source.split()
    if words[1] != node or not words[3].startswith("PWL("):
        raise ClampError(f"the ramp does not drive {node} with a PWL source: {source}")
    current = next((line for line in pulse if line.split()[0].lower() == "ipulse"), None)
    if current is None:
        raise ClampError("the pulse has no Ipulse source")
    levels = current[current.index("PULSE(") + 6:current.rindex(")")].split()
    lines = [*pulse, f"{words[0]} {node}_ramp 0 {' '.join(words[3:])}", f"Rlink {node}_ramp {node} {LINK_OPEN:g}"]
    switch = [f"alter @ipulse[pulse] = [ 0 0 {' '.join(levels[2:])} ]", f"alter rlink = {LINK_SHORT:g}"]
    return lines, switch


def deck(header, netlist, cell, ports, terminals, elements, runs, also=(), rails=BLOCKS["rail_clamp_2x"]):
    """runs: (name, lines before the analysis, analysis) in order."""
    pins = " ".join(rails.ports[port.upper()] for port in ports)
    devices = sorted({terminal.device for terminal in terminals})
    control = []
    for name, before, analysis in runs:
        control += [*before, analysis, render.RUSAGE, f"write {name}.raw"]
    return "\n".join([
        f"* clamp_current : {cell} clamp nfets' own current, {', '.join(name for name, _, _ in runs)}",
        f".include {header}",
        f".include {netlist}",
        ".option noinit",
        ".option seed=1",
        f"Xdut {pins} {cell}",
        *elements,
        ".control",
        "set filetype=binary",
        " ".join([f"save v({rails.node})", *also]),
        *(f"save {' '.join(vectors(device))}" for device in devices),
        *control,
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def read_saved(path):
    """Raw file columns, without the vectors that ngspice could not find.
    It lists a saved name that matches no device as 'dims=0' and fills it
    with zeros, with no warning."""
    names, values = stress.read_raw(path)
    data = Path(path).read_bytes()
    header = data[:data.find(b"Binary:\n")].decode(errors="replace")
    listing = header.split("Variables:\n", 1)[1].splitlines()[:len(names)]
    kept = [index for index, line in enumerate(listing) if "dims=0" not in line]
    return [names[index] for index in kept], values[:, kept]


def simulate(header, netlist, cell, ports, terminals, elements, runs, folder, also=(),
             rails=BLOCKS["rail_clamp_2x"]):
    """One ngspice run of every (name, lines before, analysis) in runs, a Run for each."""
    names = [name for name, _, _ in runs]
    raws = [folder / f"{name}.raw" for name in names]
    path = folder / "clamp_current.sp"
    path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), cell, ports, terminals,
                         elements, runs, also, rails))
    for raw in raws:
        raw.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "clamp_current.out").write_text(output)
    errors = sim.failures(output)
    lost = [name for name, raw in zip(names, raws) if not raw.exists()]
    if done.returncode != 0 or errors or lost:
        shown = errors[0] if errors else f"exit {done.returncode}" if done.returncode else f"no raw file of the {lost[0]} run"
        raise ClampError(f"ngspice failed in the {' and '.join(names)} runs: {shown}")
    results = []
    for name, raw in zip(names, raws):
        columns, values = read_saved(raw)
        raw.unlink()
        if not columns or columns[0] != "time":
            raise ClampError(f"the {name} run wrote no time axis")
        results.append(Run(columns, values, clamp_sum(terminals, columns, values)))
    return results


def measure(header, netlist, cell, operating, folder, also=(), block="rail_clamp_2x"):
    """Pulse and ramp runs of the cell, with the terminals that were summed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stress.single_thread(folder)
    rails = rails_of(block)
    ports, terminals = clamp_terminals(Path(netlist).read_text(), cell, rails.rail)
    if sorted(port.upper() for port in ports) != sorted(rails.ports):
        raise ClampError(f"{cell} has ports {' '.join(ports)}, not {' '.join(rails.ports)}")

    pulse, pulse_analysis, stop = pulse_stimulus(operating, rails)
    ramp, ramp_analysis = ramp_stimulus(rails)
    elements, switch = joined(pulse, ramp, rails)
    runs = [("pulse", [], pulse_analysis), ("ramp", switch, ramp_analysis)]
    pulse, ramp = simulate(header, netlist, cell, ports, terminals, elements, runs, folder, also, rails)
    return pulse, ramp, stop, terminals


def main(argv=None):
    parser = sim.command_parser("hutch_rail.clamp_current", "build/clamp_current")
    parser.add_argument("--cell", help="subcircuit to run, the target's block by default")
    arguments = parser.parse_args(argv)

    try:
        if arguments.corner:
            arguments.header = str(sim.header(sim.corner(arguments.corner), arguments.folder))
        if not arguments.header or not arguments.netlist:
            raise ClampError("no header or netlist given (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        goal = targets.load(arguments.target)
        rails = rails_of(goal.name)
        pulse, ramp, stop, terminals = measure(arguments.header, arguments.netlist, arguments.cell or goal.name,
                                               goal.operating, arguments.folder, block=goal.name)
        rise, t90 = pulse_figures(pulse, goal.operating, stop)
        held, trigger = ramp_figures(ramp, rails.node)
    except (ClampError, stress.StressError, sim.SimulationError, targets.TargetError, OSError, ValueError) as error:
        print(f"clamp_current: {error}", file=sys.stderr)
        return 1

    for name, value in {**rise, **held}.items():
        print(f"{name} = {value:.6g}")

    # summed terminals
    drains = sum(terminal.terminal == "d" for terminal in terminals)
    count = len({terminal.device for terminal in terminals})
    print(f"Summed {len(terminals)} nfet terminals on {rails.rail}: {drains} drains and "
          f"{len(terminals) - drains} sources of {count} devices")

    # crossings
    level = PULSE_LEVEL * goal.operating["pulse_current"]
    if t90 is None:
        print(f"Pulse: the clamp current never reached {level:g} A by {stop * 1e9:g} ns, "
              f"the stop time given as t90_ns")
    else:
        print(f"Pulse: the clamp current reached {level:g} A at {t90 * 1e9:.4g} ns")
    if trigger is None:
        print(f"Ramp: the clamp current never reached {RAMP_LEVEL * 1e3:g} mA, "
              f"{rails.rail} at the end given as ramp_trigger_{rails.node}_v")
    else:
        print(f"Ramp: the clamp current reached {RAMP_LEVEL * 1e3:g} mA at {trigger * 1e9:.4g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
