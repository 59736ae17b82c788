# ----------------------------------------------------------------------------
# devices.py : single-transistor currents at each corner, and their reader
# ----------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import sim

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PATH = ROOT / "models" / "devices.csv"
BUILD = ROOT / "build" / "devices"

COLUMNS = ("corner", "kind", "w_um", "l_um", "vgs", "vds", "id_a")
MODELS = {
    "nfet":       "sky130_fd_pr__nfet_01v8",
    "pfet":       "sky130_fd_pr__pfet_01v8",
    "pfet_diode": "sky130_fd_pr__pfet_01v8",
}

# kind, w um, l um, one finger each
DEVICES = [
    ("nfet",       4.0, 0.15),   # MT, MB
    ("nfet",       2.0, 0.5),    # MK
    ("nfet",       5.0, 0.15),   # MR, and MN1, MN2, MN3 of the 1.8 V clamp
    ("nfet",       2.0, 1.0),    # MR
    ("nfet",       4.0, 0.18),   # MN of the 1.8 V clamp
    ("nfet",       1.2, 10.0),   # MN3 and MG of the 1.8 V clamp
    ("pfet",       5.0, 0.15),   # MP1, MP2
    ("pfet",       5.0, 0.18),   # MP1, MP2
    ("pfet",       5.0, 0.2),    # MP1 of the 1.8 V clamp
    ("pfet",       5.0, 0.25),   # MP1, MP2, and MP3 of the 1.8 V clamp
    ("pfet",       5.0, 0.5),    # MP1, MP2
    ("pfet",       0.5, 4.0),    # MS
    ("pfet_diode", 0.5, 4.0),    # MS
]

# grid, magnitudes in V
GATE  = numpy.linspace(0.0, 3.3, 67)
DRAIN = (0.05, 0.1, 0.5, 1.0, 1.5, 1.8, 2.5, 3.3)
DIODE = numpy.linspace(0.0, 1.8, 181)
RAIL  = 3.3

# Subthreshold current is exponential in vgs: a 50 mV step spans about half a
# decade, and a straight line across it overstates the midpoint by a sixth.
# Where either neighbour lies below LOG_BELOW (A per um), the two are joined
# in log current instead; a zero current, as the diode has at 0 V, stays linear.
LOG_BELOW = 1e-6
EDGE      = 1e-9


class DeviceError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def sweeps(kind):
    """(drain voltage, swept voltages) of each sweep of one run; the diode
    has no drain of its own."""
    if kind == "pfet_diode":
        return [(None, DIODE)]
    return [(drain, GATE) for drain in DRAIN]


def deck(point, kind, w, l):
    """One transistor with the gate swept at each drain voltage. The pfet's
    source and bulk sit at RAIL, with vg and vd set as magnitudes below it."""
    device = f"{MODELS[kind]} w={w:g} l={l:g} m=1"
    if kind == "nfet":
        body = [f"xm d g 0 0 {device}", "vg g 0 0", "vd d 0 0"]
    elif kind == "pfet":
        body = [f"vs s 0 {RAIL:g}", f"xm d g s s {device}", "vg s g 0", "vd s d 0"]
    else:
        body = [f"vs s 0 {RAIL:g}", f"xm d d s s {device}", "vd s d 0"]

    control = []
    for index, (drain, swept) in enumerate(sweeps(kind)):
        step = swept[1] - swept[0]
        if drain is None:
            control.append(f"dc vd {swept[0]:g} {swept[-1]:g} {step:g}")
        else:
            control += [f"alter vd dc = {drain:g}", f"dc vg {swept[0]:g} {swept[-1]:g} {step:g}"]
        control.append(f"wrdata sweep_{index}.txt i(vd)")

    return "\n".join([
        f"* {kind} {w:g}/{l:g} at {point.name}",
        ".include models.spice",
        ".option seed=1",
        f".temp {point.temp}",
        *body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def characterise(point, kind, w, l, folder):
    """Rows (vgs, vds, |Id| in A) of one device at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.txt"):
        old.unlink()
    (folder / "models.spice").write_text("\n".join(sim.model_lines(point)) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "deck.sp").write_text(deck(point, kind, w, l))

    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise sim.SimulationError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    errors = sim.failures(output)
    if done.returncode != 0 or errors:
        raise sim.SimulationError(f"{folder / 'deck.sp'}: {errors[0] if errors else f'exit {done.returncode}'}")

    rows = []
    for index, (drain, swept) in enumerate(sweeps(kind)):
        path = folder / f"sweep_{index}.txt"
        if not path.exists():
            raise sim.SimulationError(f"{folder / 'deck.sp'} wrote no {path.name}")
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
        if table.shape != (len(swept), 2) or not numpy.allclose(table[:, 0], swept, rtol=0, atol=1e-6):
            raise sim.SimulationError(f"{path}: the sweep does not run {swept[0]:g} to {swept[-1]:g} V "
                                      f"in {len(swept)} points")
        for vgs, current in zip(swept, numpy.abs(table[:, 1])):
            rows.append((vgs, vgs if drain is None else drain, current))
    return rows


def characterise_all(workers=2, folder=BUILD):
    """Rows (corner, kind, w, l, vgs, vds, id) of every device at every
    corner, and the number of runs."""
    jobs = [(point, device) for point in sim.corners() for device in DEVICES]

    def one(job):
        point, (kind, w, l) = job
        name = f"{point.name}_{kind}_{w:g}x{l:g}".replace(".", "p")
        rows = characterise(point, kind, w, l, Path(folder) / name)
        return [(point.name, kind, w, l, *row) for row in rows]

    with ThreadPoolExecutor(workers) as pool:
        return [row for rows in pool.map(one, jobs) for row in rows], len(jobs)


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = [word for word in done.stdout.split() if word.startswith("ngspice-")]
    return found[0] if found else "ngspice"


def write(rows, path, command):
    lines = [
        f"# {Path(path).name} : |Id| of single sky130 fets at the nine corners",
        f"# Generated by `{command}`. Rerun it; do not edit this file.",
        f"# {ngspice_version()}, {sim.kit_library()}, m=1, one finger.",
        f"# nfet source and bulk at 0 V; pfet source and bulk at {RAIL:g} V, with vgs and vds",
        "# as magnitudes; pfet_diode has its gate on its drain, so vds equals vgs.",
        "# ngspice's default gmin of 1 pS sits across each junction, as in the benches, so",
        "# off currents of long devices floor near 1 pA per V of vds.",
        ",".join(COLUMNS),
    ]
    lines += [f"{corner},{kind},{w:g},{l:g},{vgs:.6g},{vds:.6g},{current:.6g}"
              for corner, kind, w, l, vgs, vds, current in rows]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    vds: float
    vgs: numpy.ndarray
    per_um: numpy.ndarray


def blend(x, x0, x1, y0, y1):
    t = numpy.where(x1 > x0, (x - x0) / numpy.where(x1 > x0, x1 - x0, 1.0), 0.0)
    linear = y0 + t * (y1 - y0)
    logged = (numpy.minimum(y0, y1) < LOG_BELOW) & (y0 > 0) & (y1 > 0)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        geometric = numpy.exp(numpy.log(y0) + t * (numpy.log(y1) - numpy.log(y0)))
    return numpy.where(logged, geometric, linear)


def along(xs, ys, x):
    if len(xs) == 1:
        return numpy.full_like(x, ys[0])
    k = numpy.clip(numpy.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2)
    return blend(x, xs[k], xs[k + 1], ys[k], ys[k + 1])


class Curves:
    def __init__(self, path, table):
        self.path = Path(path)
        self.table = table

    def corners(self):
        return list(dict.fromkeys(corner for corner, *_ in self.table))

    def lengths(self, kind):
        return sorted({l for _, found, _, l in self.table if found == kind})

    def current(self, corner, kind, w, l, vgs, vds):
        """|Id| in A of a device w um wide at |vgs| (scalar or array) and |vds|,
        scaled from the characterised finger nearest in width."""
        if kind not in ("nfet", "pfet"):
            raise DeviceError(f"current() takes nfet or pfet, not {kind}; the diode has diode()")
        found, width = self.device(corner, kind, w, l)
        drain = float(vds)
        drains = numpy.array([sweep.vds for sweep in found])
        name = f"{kind} {width:g}/{l:g} at {corner}"
        if not drains[0] - EDGE <= drain <= drains[-1] + EDGE:
            raise DeviceError(f"vds {drain:g} V lies outside the {drains[0]:g} to {drains[-1]:g} V "
                              f"of {name} in {self.path}")
        drain = min(max(drain, drains[0]), drains[-1])

        # vgs at the neighbouring drain voltages, then between them
        if len(found) == 1:
            per_um = self.at_gate(found[0], vgs, name)
        else:
            k = min(int(numpy.searchsorted(drains, drain, side="right")) - 1, len(found) - 2)
            low, high = found[k], found[k + 1]
            per_um = blend(drain, low.vds, high.vds, self.at_gate(low, vgs, name), self.at_gate(high, vgs, name))
        return self.scaled(per_um, w, vgs)

    def diode(self, corner, w, l, v):
        """Current in A of the diode-connected pfet w um wide at v (scalar or array)."""
        found, width = self.device(corner, "pfet_diode", w, l)
        return self.scaled(self.at_gate(found[0], v, f"pfet_diode {width:g}/{l:g} at {corner}"), w, v)

    def device(self, corner, kind, w, l):
        if corner not in self.corners():
            raise DeviceError(f"no corner {corner} in {self.path}; it holds {', '.join(self.corners())}")
        if not (math.isfinite(w) and w > 0):
            raise DeviceError(f"a width of {w} um carries no current")
        keys = [key for key in self.table
                if key[0] == corner and key[1] == kind and math.isclose(key[3], l, rel_tol=1e-9)]
        if not keys:
            held = ", ".join(f"{length:g}" for length in self.lengths(kind)) or "none"
            raise DeviceError(f"no {kind} of l = {l:g} um in {self.path}; it holds l = {held} um")

        # nearest width, ties to the narrower, whatever the file order
        key = min(keys, key=lambda key: (abs(key[2] - w), key[2]))
        return self.table[key], key[2]

    def at_gate(self, sweep, vgs, name):
        x = numpy.asarray(vgs, dtype=float)
        low, high = sweep.vgs[0], sweep.vgs[-1]
        if not numpy.all(numpy.isfinite(x)) or x.min(initial=low) < low - EDGE or x.max(initial=high) > high + EDGE:
            shown = f"{x:g}" if x.ndim == 0 else f"{numpy.nanmin(x):g} to {numpy.nanmax(x):g}"
            raise DeviceError(f"vgs {shown} V lies outside the {low:g} to {high:g} V of {name} in {self.path}")
        return along(sweep.vgs, sweep.per_um, numpy.clip(x, low, high))

    @staticmethod
    def scaled(per_um, w, vgs):
        result = per_um * w
        return float(result) if numpy.ndim(vgs) == 0 else result


def load(path=DEFAULT_PATH):
    """The curves of a file written by python3 -m hutch_rail.devices."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceError(f"{path}: cannot read ({error.strerror}); "
                          "python3 -m hutch_rail.devices writes it") from None

    header, points, first = None, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        where = f"{path}, line {number}"

        # header
        if header is None:
            unknown = [field for field in fields if field not in COLUMNS]
            missing = [column for column in COLUMNS if column not in fields]
            if unknown:
                raise DeviceError(f"{where}: unknown column '{unknown[0]}'")
            if missing or len(set(fields)) != len(fields):
                raise DeviceError(f"{where}: the header needs each of {','.join(COLUMNS)} once")
            header = fields
            continue

        # row
        if len(fields) != len(header):
            raise DeviceError(f"{where}: garbled row, {len(fields)} fields for {len(header)} columns")
        row = dict(zip(header, fields))
        try:
            w, l, vgs, vds, current = (float(row[column]) for column in COLUMNS[2:])
        except ValueError:
            raise DeviceError(f"{where}: garbled row '{line}'") from None
        corner, kind = row["corner"], row["kind"]
        if kind not in MODELS:
            raise DeviceError(f"{where}: unknown kind '{kind}'")
        if not corner or not all(math.isfinite(value) and value >= 0 for value in (w, l, vgs, vds, current)):
            raise DeviceError(f"{where}: garbled row '{line}'")
        if w == 0 or l == 0:
            raise DeviceError(f"{where}: a device needs a width and a length")
        if kind == "pfet_diode" and vds != vgs:
            raise DeviceError(f"{where}: a pfet_diode row needs vds equal to vgs")

        drain = None if kind == "pfet_diode" else vds
        key = (corner, kind, w, l)
        first.setdefault(key[1:], number)
        at = points.setdefault(key, {}).setdefault(drain, {})
        if vgs in at:
            raise DeviceError(f"{where}: repeats vgs {vgs:g} V, vds {vds:g} V of {kind} {w:g}/{l:g} at {corner}")
        at[vgs] = current / w

    if header is None or not points:
        raise DeviceError(f"{path}: no header or no rows")

    # every device at every corner
    corners = list(dict.fromkeys(corner for corner, *_ in points))
    for device, number in first.items():
        for corner in corners:
            if (corner, *device) not in points:
                kind, w, l = device
                raise DeviceError(f"{path}, line {number}: {kind} {w:g}/{l:g} has rows, "
                                  f"but none at {corner}")

    table = {}
    for key, drains in points.items():
        table[key] = [Sweep(drain, numpy.array(sorted(at)), numpy.array([at[vgs] for vgs in sorted(at)]))
                      for drain, at in sorted(drains.items(), key=lambda item: item[0] or 0.0)]
    return Curves(path, table)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail.devices")
    parser.add_argument("--out", default=str(DEFAULT_PATH))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m hutch_rail.devices", *(argv if argv is not None else sys.argv[1:])])

    started = time.monotonic()
    try:
        rows, runs = characterise_all(arguments.workers)
        write(rows, arguments.out, command)
        load(arguments.out)
    except (sim.SimulationError, DeviceError, OSError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    size = Path(arguments.out).stat().st_size
    print(f"devices: {runs} runs on {arguments.workers} workers in {seconds:.1f} s, "
          f"{len(rows)} rows, {size / 1e6:.2f} MB in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
