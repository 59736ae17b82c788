# ----------------------------------------------------------------------------
# sim.py : runs a bench deck at one corner in batch ngspice
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = re.compile(r"(?im)^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$")
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(?mi)^(error\b.*|.*\bfatal\b.*|.*timestep too small.*|.*singular matrix.*)$")
RECOVERED = re.compile(r"(?mi)^note: (?:true |dynamic )?gmin stepping completed|^note: source stepping completed")


# ngspice's start-up lines of every run: one thread, and the kit's own
# settings, of which hsa also cuts the loading of an extracted netlist from
# about 18 s to 4 s
STARTUP = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict, hash=False, compare=False)


def corners(limits=ROOT / "signoff" / "rail_clamp_2x.limits.toml"):
    table = tomllib.loads(Path(limits).read_text())
    return [Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"],
                   entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {})))
            for entry in table["corner"]]


def corner(name, limits=ROOT / "signoff" / "rail_clamp_2x.limits.toml"):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise SimulationError(f"no corner named {name} in {limits}")


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.exists():
        raise SimulationError(f"{path} does not exist")
    return path


def section(path, name):
    text = path.read_text()
    match = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", text)
    if not match:
        raise SimulationError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from section(path.parent / words[1].strip("\"'"), words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def model_lines(point, mismatch=False):
    """The kit pairs passive corners with typical transistors only, so the
    resistor and capacitor parameter files are swapped into the section."""
    name = point.process + ("_mm" if mismatch else "")
    text = "\n".join(section(kit_library(), name))
    if point.res != "typ" or point.cap != "typ":
        if "res_nom" not in text:
            raise SimulationError(f"section {name} names no passive corner to swap")
        text = text.replace("res_nom", f"res_{point.res}").replace("cap_nom", f"cap_{point.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{point.res}__cap_{point.cap}")
    return text.split("\n")


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def prepare(deck, point, folder, cell=None, seed=None, params=None, osdi=None):
    deck, folder = Path(deck), Path(folder)
    libraries = [osdi] if isinstance(osdi, (str, Path)) else list(osdi or [])
    for library in libraries:
        if not Path(library).is_file():
            raise SimulationError(f"{library}: no such compiled model")
    text = deck.read_text()
    if not KIT_LIB.search(text):
        raise SimulationError(f"{deck} loads no sky130.lib.spice section")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text("\n".join(model_lines(point, seed is not None)) + "\n")
    text = KIT_LIB.sub(".include models.spice", text, count=1)
    if cell is not None:
        text = re.sub(r"(?im)^\.include\s+\S*cells/\S+\.spice\s*$", f".include {Path(cell).resolve()}", text)
    else:
        text = re.sub(r"(?im)^(\.include\s+)(\.\./\S+)", lambda m: m[1] + str((deck.parent / m[2]).resolve()), text)
    extra = [f".option seed={seed or 1} klu", f".temp {point.temp}", f".param vdd={point.vdd}"]
    extra += [f".param {key}={value}" for key, value in {**point.params, **(params or {})}.items()]
    lines = text.rstrip().split("\n")
    end = len(lines) - 1 if lines[-1].strip().lower() == ".end" else len(lines)
    lines[end:end] = extra
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.end\n")

    # The kit's own start-up file sets hsa, which picks the model bins that
    # signoff's runs use. ngspice 45 has no pre_osdi, and an osdi line in
    # .spiceinit is read before the netlist, so compiled models load there.
    loads = "".join(f"osdi {Path(library).resolve()}\n" for library in libraries)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in STARTUP) + loads)
    return folder / "deck.sp"


def failures(output):
    """ngspice's error lines in a run's output.

    A singular matrix at the operating point that gmin or source stepping
    then solved is no failure: near-floating nodes of the extracted netlist
    at -40 C give one now and then, and the run goes on to its end.
    """
    found = ERROR.findall(output)
    if RECOVERED.search(output):
        found = [line for line in found if "singular matrix" not in line.lower()]
    return found


def run(deck, point, folder, cell=None, seed=None, params=None, osdi=None):
    """Figures that the deck prints as 'name = number'. Any ngspice error fails.
    osdi names compiled Verilog-A models (one path or a list) to load first."""
    path = prepare(deck, point, folder, cell, seed, params, osdi)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (path.parent / "run.log").write_text(output)
    errors = failures(output)
    if done.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit {done.returncode}"
        raise SimulationError(f"{path}: {shown}")
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    if not figures:
        raise SimulationError(f"{path}: the run printed no figure")
    return figures


# ----------------------------------------------------------------------------
# Command benches
# ----------------------------------------------------------------------------

def header(point, folder):
    """The header that signoff gives a command bench, for a run by hand."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = model_lines(point) + [".option klu", f".temp {point.temp}", f".param vdd={point.vdd}"]
    lines += [f".param {key}={value}" for key, value in point.params.items()]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def command_parser(prog, folder):
    """Options of a command bench, which signoff sets through SIGNOFF_*."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--target", default=str(ROOT / "targets" / "rail_clamp_2x.toml"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", folder))
    parser.add_argument("--corner", help="build the header for this corner of the locked limits")
    return parser
