# ----------------------------------------------------------------------------
# rtemp.py : pulse and power-up with res_xhigh_po drift restored
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import clamp_current, sim, stress, study
from . import target as targets

ROOT = Path(__file__).resolve().parent.parent

BODY = re.compile(r"(?i)^sky130_fd_pr__res_xhigh_po(?:_\d+p\d+)?$")
LENGTH = re.compile(r"(?i)^l=((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$")
CELL_INCLUDE = re.compile(r"(?im)^\.include\s+\S*cells/\S+\.spice\s*$")

# corner, and the benches that run there with the figure of each; {rail} is
# the bench node of the block's pulsed rail (vddh of the 2xVDD clamp, vdd of
# the 1.8 V clamp). The short-RC corner runs the pulse and the hold, the
# long-RC corner the power-up.
FIGURES = {
    "ss_125": (("pulse", "{rail}_peak_v"), ("hold", "on_time_ns")),
    "ff_m40": (("powerup", "i_clamp_peak_ua"),),
}


class RtempError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def scaled_netlist(text, factor):
    """The netlist with the body of every res_xhigh_po scaled by factor
    through its l, the heads kept, and the number of bodies scaled.

    A scaled l only stands in for a resistance and is never drawn, so R2 at
    0.51 um may fall below the drawn minimum of 0.50 um at 125 C.
    """
    if factor <= 0:
        raise RtempError(f"a body factor of {factor:g} leaves no body")
    lines, count = [], 0
    for line in re.sub(r"\n[ \t]*\+", " ", text).split("\n"):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words or words[0][0] not in "xX" or not any(BODY.match(word) for word in words):
            lines.append(line)
            continue

        lengths = [k for k, word in enumerate(words) if word.lower().startswith("l=")]
        found = LENGTH.match(words[lengths[0]]) if len(lengths) == 1 else None
        if not found:
            raise RtempError(f"{words[0]}: a res_xhigh_po line needs one length written as l=<um>")
        length = float(found[1])
        if length <= study.LENGTH_CUT:
            raise RtempError(f"{words[0]}: l={length:g} leaves the kit's formula no body")

        scaled = (length - study.LENGTH_CUT) * factor + study.LENGTH_CUT
        words[lengths[0]] = f"l={scaled:.6f}"
        lines.append(" ".join(words))
        count += 1
    if not count:
        raise RtempError("no res_xhigh_po body in the netlist")
    return "\n".join(lines), count


def figures(cell):
    """Corner to a list of bench, bench figure and printed figure, for the
    cell's rail."""
    node = clamp_current.rails_of(cell).node
    return {corner: [(bench, figure.format(rail=node), figure.format(rail=node) + "_rtemp")
                     for bench, figure in runs]
            for corner, runs in FIGURES.items()}


def scale(corner, netlist, cell, folder):
    """Writes the scaled copy of the netlist into folder, and gives its path,
    the body factor and the number of bodies scaled."""
    text = Path(netlist).read_text()
    ports, _ = stress.devices(text, cell)
    wired = [port.upper() for port in clamp_current.rails_of(cell).ports]
    if [port.upper() for port in ports] != wired:
        raise RtempError(f"{cell} has ports {' '.join(ports)}, and the benches wire {' '.join(wired)}")

    factor = study.body_factor(corner)
    scaled, count = scaled_netlist(text, factor)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_rtemp.spice"
    path.write_text(scaled)
    return path, factor, count


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_deck(bench, cell, header, netlist):
    """The committed bench with the header and the scaled netlist in place
    of its kit section and its cell."""
    path = ROOT / "benches" / f"{cell}_{bench}.sp"
    text = path.read_text()
    text, libraries = sim.KIT_LIB.subn("", text)
    text, cells = CELL_INCLUDE.subn(f".include {Path(netlist).resolve()}", text)
    if libraries != 1 or cells != 1:
        raise RtempError(f"{path}: expected one kit .lib line and one .include of the cell, "
                         f"found {libraries} and {cells}")

    # The header goes last, so that its corner parameters override the
    # bench's own .param values.
    lines = text.rstrip().split("\n")
    if lines[-1].strip().lower() == ".end":
        lines.pop()
    return "\n".join(lines + [f".include {Path(header).resolve()}", ".end", ""])


def run_bench(bench, figure, cell, header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stress.single_thread(folder)
    deck = folder / f"rtemp_{bench}.sp"
    deck.write_text(bench_deck(bench, cell, header, netlist))

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"rtemp_{bench}.log").write_text(output)
    errors = sim.failures(output)
    if done.returncode != 0 or errors:
        raise RtempError(f"ngspice failed in the {bench} run: {errors[0] if errors else f'exit {done.returncode}'}")
    figures = dict(sim.FIGURE.findall(output))
    if figure not in figures:
        raise RtempError(f"the {bench} run printed no {figure}, see {folder / f'rtemp_{bench}.log'}")
    return float(figures[figure])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = sim.command_parser("hutch_rail.rtemp", "build/rtemp")
    arguments = parser.parse_args(argv)

    try:
        name = arguments.corner or os.environ.get("SIGNOFF_CORNER")
        if not name:
            raise RtempError("no corner given (--corner, SIGNOFF_CORNER)")
        cell = targets.load(arguments.target).name
        table = figures(cell)
        point = sim.corner(name, ROOT / "signoff" / f"{cell}.limits.toml")
        temp = os.environ.get("SIGNOFF_TEMP")
        if not arguments.corner and temp is not None and float(temp) != point.temp:
            raise RtempError(f"SIGNOFF_TEMP is {temp}, and the corner table puts {name} at {point.temp:g} C")

        # figures of other corners
        if name not in table:
            owners = ", ".join(f"{printed} belongs to {corner}"
                               for corner, runs in table.items() for *_, printed in runs)
            print(f"rtemp: nothing runs at {name}; {owners}")
            return 0

        if arguments.corner:
            arguments.header = str(sim.header(point, arguments.folder))
        if not arguments.header or not arguments.netlist:
            raise RtempError("no header or netlist given (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        netlist, factor, count = scale(name, arguments.netlist, cell, arguments.folder)
        sheet = study.passive_cards(point)["sw_sky130_fd_pr__res_xhigh_po_rs"]
        print(f"rtemp: body factor {factor:.4f} at {name}, {point.temp:g} C and {sheet:g} Ohm/sq, "
              f"on {count} res_xhigh_po bodies", flush=True)

        # Every bench of the corner runs before any figure is printed, so a
        # failed run leaves no figure of the corner behind.
        results = []
        for bench, figure, printed in table[name]:
            started = time.monotonic()
            value = run_bench(bench, figure, cell, arguments.header, netlist, arguments.folder)
            results.append((bench, printed, value, time.monotonic() - started))
    except (RtempError, clamp_current.ClampError, sim.SimulationError, stress.StressError, targets.TargetError,
            OSError, ValueError) as error:
        print(f"rtemp: {error}", file=sys.stderr)
        return 1

    for bench, printed, value, seconds in results:
        print(f"{printed} = {value:.6g}")
        print(f"rtemp: {bench} bench on the scaled netlist in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
