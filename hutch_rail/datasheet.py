# ----------------------------------------------------------------------------
# datasheet.py : datasheet page of a block from its signoff run
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import jinja2.meta
import numpy
from matplotlib.figure import Figure

from . import clamp_current, sim

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "doc"
TYPICAL = "tt_27"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("layout", "schematic", "configured")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
LIMIT = re.compile(r"at least (?P<low>\S+?)(?:, at most (?P<both>\S+))?|at most (?P<high>\S+)|no limit")
NAME = re.compile(r"\w[\w.+-]*")


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
BASES = ("V", "A", "s", "Ohm", "F", "Hz")
FIGURE_UNITS = {"v": "V", "a": "A", "ma": "mA", "ua": "uA", "na": "nA", "ns": "ns", "us": "us", "ps": "ps"}
LAYOUT_CHECKS = ("guard_ring", "taps")


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def rails_of(block):
    try:
        return clamp_current.rails_of(block)
    except clamp_current.ClampError as error:
        raise DatasheetError(str(error)) from None


def measured_by(block):
    """Sizing predictions, by quantity, against the bench figure that measures it."""
    node = rails_of(block).node
    return {"standby": f"standby.i_{node}_na", "plateau": f"pulse.{node}_plateau_v", "tau": None,
            "hold": "hold.on_time_ns"}


def block_file(folder, name):
    path = ROOT / folder / name
    if not path.is_file():
        raise DatasheetError(f"{folder}/{name} does not exist")
    return path


# ----------------------------------------------------------------------------
# Signoff run
# ----------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


@dataclass
class Line:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


@dataclass
class Row:
    name: str
    about: str
    unit: str
    figure: str
    low: float | None
    high: float | None
    limit: str
    status: str
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    out_of_reach: list = field(default_factory=list)
    values: list = field(default_factory=list)
    layout: bool = False

    def margin(self, value):
        return margin(value, self.low, self.high)

    @property
    def worst(self):
        return worst(self.values, self.low, self.high)

    @property
    def best(self):
        return best(self.values, self.low, self.high)

    @property
    def least(self):
        return min(value.value for value in self.values)

    @property
    def greatest(self):
        return max(value.value for value in self.values)

    @property
    def typical(self):
        """The tt_27 value, or the single value of a row that no corner bears on."""
        if self.layout and len(self.values) == 1:
            return self.values[0].value
        return self.at(TYPICAL)

    def at(self, corner):
        for value in self.values:
            if value.where == corner:
                return value.value
        return None

    @property
    def bar(self):
        """The limit that the worst value comes nearest."""
        value = self.worst.value
        bars = [bar for bar in (self.low, self.high) if bar is not None]
        return min(bars, key=lambda bar: abs(value - bar))


@dataclass
class Run:
    folder: Path
    rows: list
    report: dict | None
    written: str
    digest: str
    changed: list = field(default_factory=list)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"the run in {shown(self.folder)} has no row {name}")


def margin(value, low=None, high=None):
    """Distance inside the limits, negative outside, as signoff judges it."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise DatasheetError("a row with no limit has no margin")
    return min(distances)


def worst(values, low=None, high=None):
    if not values:
        raise DatasheetError("no values to pick a worst corner from")
    return min(values, key=lambda value: margin(value.value, low, high))


def best(values, low=None, high=None):
    if not values:
        raise DatasheetError("no values to pick a best corner from")
    return max(values, key=lambda value: margin(value.value, low, high))


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}:1: the header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = (part.strip() for part in fields)
        if not NAME.fullmatch(name) or not where:
            raise DatasheetError(f"{shown(path)}:{number}: no row name or no place in {lines[number - 1]!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}:{number}: {text!r} is not a finite number")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{shown(path)}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.append(Value(name, where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{shown(path)} holds no values")
    return values


def cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0] or parts[-1]:
        return None
    return [part.strip().replace(r"\|", "|") for part in parts[1:-1]]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise DatasheetError(f"{shown(path)}:1: the header is not the specification table's")

    found = []
    for number, line in enumerate(lines[2:], start=3):
        parts = cells(line)
        if parts is None or len(parts) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)}:{number}: not a row of {len(TABLE_HEADER)} cells")
        entry = Line(*parts)
        if not LIMIT.fullmatch(entry.limit):
            raise DatasheetError(f"{shown(path)}:{number}: limit {entry.limit!r} is not understood")
        if not STATUS.fullmatch(entry.status):
            raise DatasheetError(f"{shown(path)}:{number}: status {entry.status!r} is not understood")
        numbers = (entry.worst, entry.least, entry.greatest)
        if entry.status.startswith("not measured"):
            if any(numbers):
                raise DatasheetError(f"{shown(path)}:{number}: a row not measured holds figures")
        else:
            for text in numbers:
                try:
                    float(text)
                except ValueError:
                    raise DatasheetError(f"{shown(path)}:{number}: {text!r} is not a number") from None
        found.append(entry)
    if not found:
        raise DatasheetError(f"{shown(path)} holds no rows")
    return found


def limits(text):
    match = LIMIT.fullmatch(text)
    try:
        low = float(match["low"]) if match["low"] else None
        high = float(match["both"] or match["high"]) if (match["both"] or match["high"]) else None
    except ValueError:
        raise DatasheetError(f"limit {text!r} is not understood") from None
    return low, high


def read_config(path):
    """A signoff configuration with its includes added in, as signoff reads it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    includes = table.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(ROOT / include).items():
            if isinstance(value, list):
                table[key] = value + table.get(key, [])
            elif isinstance(value, dict):
                table[key] = {**value, **table.get(key, {})}
            else:
                table.setdefault(key, value)
    return table


def read_report(folder):
    for path in (folder / "report.json", folder.parent / "report.json"):
        if path.is_file():
            try:
                report = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise DatasheetError(f"{shown(path)}: {error}") from None
            if not isinstance(report, dict) or not {"verdict", "name", "checks"} <= report.keys():
                raise DatasheetError(f"{shown(path)} lacks the verdict, name or checks of a signoff report")
            return path, report
    return None, None


def load_run(folder, config):
    """The run's rows, each checked against table.md, values.csv and the configuration."""
    folder = Path(folder)
    corner_names = {entry["name"] for entry in config.get("corner", [])}
    table = read_table(folder / "table.md")
    values = read_values(folder / "values.csv")
    report_path, report = read_report(folder)
    entries = spec_entries(config)
    names = {entry["name"] for entry in entries.values()}
    for value in values:
        if value.row not in names:
            raise DatasheetError(f"values.csv row {value.row} is no [[spec]] of the configuration")

    lines = {}
    for line in table:
        if line.about not in entries:
            raise DatasheetError(f"table.md row {line.about!r} matches no [[spec]] of the configuration")
        if line.about in lines:
            raise DatasheetError(f"table.md holds row {line.about!r} twice")
        lines[line.about] = line

    # rows added to the configuration after the run
    judged = judged_rows(report)
    rows = []
    for about, entry in entries.items():
        line = lines.get(about)
        if line is None:
            if entry["name"] in judged:
                raise DatasheetError(f"table.md lacks {entry['name']}, which the run's report judges")
            line = unmeasured(entry)
        low, high = limits(line.limit)
        row = Row(entry["name"], line.about, line.unit, entry.get("figure", ""), low, high, line.limit,
                  line.status, bool(entry.get("stretch")), list(entry.get("corners", [])),
                  int(entry.get("samples", 0)), list(entry.get("out_of_reach", [])),
                  [value for value in values if value.row == entry["name"]] if about in lines else [])
        row.layout = bool(row.values) and all(value.corner not in corner_names for value in row.values)
        agree(row, line)
        rows.append(row)
    missing = {value.row for value in values} - {entries[about]["name"] for about in lines}
    if missing:
        raise DatasheetError(f"values.csv holds rows that table.md lacks: {', '.join(sorted(missing))}")

    stamped = report_path or folder / "values.csv"
    written = datetime.datetime.fromtimestamp(stamped.stat().st_mtime, datetime.timezone.utc)
    digest = hashlib.sha256((folder / "values.csv").read_bytes()).hexdigest()[:12]
    run = Run(folder, rows, report, written.strftime("%Y-%m-%d %H:%M UTC"), digest)
    run.changed = changed_inputs(report)
    return run


def spec_entries(config):
    """The configuration's rows by the description that table.md shows."""
    entries = {}
    for entry in config.get("spec", []):
        if not NAME.fullmatch(str(entry.get("name", ""))):
            raise DatasheetError(f"a [[spec]] of the configuration has no name: {entry}")
        about = entry.get("about") or entry["name"]
        if about in entries:
            raise DatasheetError(f"rows {entries[about]['name']} and {entry['name']} share the description {about!r}")
        entries[about] = entry
    return entries


def judged_rows(report):
    """Rows that the run's report judges or, for stretch rows, only records a figure of."""
    report = report or {}
    check = report.get("checks", {}).get("spec") or {}
    recorded = {name.removeprefix("spec.") for name in report.get("figures", {}) if name.startswith("spec.")}
    return {item.get("name") for item in check.get("items", [])} | recorded


def unmeasured(entry):
    """A configured row that the run's table lacks, shown as signoff shows a row with no value."""
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"at least {low:g}, at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "no limit"
    status = "not measured" + (" (stretch)" if entry.get("stretch") else "")
    return Line(entry.get("about") or entry["name"], text, "", entry.get("unit", ""), "", "", "", status)


def agree(row, line):
    """table.md and values.csv are written together, so any difference is damage."""
    if not row.values:
        if not line.status.startswith("not measured"):
            raise DatasheetError(f"table.md gives {row.name} as {line.status}, and values.csv has no value of it")
        return
    units = {value.unit for value in row.values}
    if units != {line.unit}:
        raise DatasheetError(f"{row.name} is in {line.unit} in table.md and in {', '.join(sorted(units))} in values.csv")
    pairs = (("worst", line.worst, row.worst.value), ("least", line.least, row.least),
             ("greatest", line.greatest, row.greatest))
    for word, text, value in pairs:
        if f"{value:.5g}" != text:
            raise DatasheetError(f"table.md and values.csv disagree on the {word} value of {row.name}: {text} against {value:.5g}")
    if row.worst.where != line.where:
        raise DatasheetError(f"table.md puts the worst {row.name} at {line.where}, values.csv at {row.worst.where}")


def changed_inputs(report):
    """Sources that the run read and that differ now. Built files are left out."""
    if not report:
        return []
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# ----------------------------------------------------------------------------
# Design sources
# ----------------------------------------------------------------------------

def read_ports(symbol):
    symbol = Path(symbol)
    if not symbol.is_file():
        raise DatasheetError(f"{shown(symbol)} does not exist")
    ports = re.findall(r"(?m)^B 5 .*\{name=(\S+) dir=(\w+)\}", symbol.read_text())
    if not ports:
        raise DatasheetError(f"{shown(symbol)} has no pins")
    return [(name, {"in": "input", "out": "output"}.get(direction, direction)) for name, direction in ports]


def quantity(text, where):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*", text)
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a number with a unit")
    return float(match[1]), match[2]


def scale(unit):
    """Factor to the base unit, and the base unit."""
    for prefix, factor in PREFIXES.items():
        if prefix and unit.startswith(prefix) and unit[len(prefix):] in BASES:
            return factor, unit[len(prefix):]
    return 1.0, unit


def convert(value, unit, into):
    factor, base = scale(unit)
    target, other = scale(into)
    if base != other:
        raise DatasheetError(f"{unit} cannot be compared with {into}")
    return value * factor / target


def read_predictions(path, config):
    corner_names = [entry["name"] for entry in config.get("corner", [])]
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} does not exist")
    try:
        table = tomllib.loads(path.read_text()).get("predictions")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    if not table:
        raise DatasheetError(f"{shown(path)} has no [predictions]")
    found = []
    for name, text in table.items():
        corner = next((corner for corner in corner_names if name.endswith("_" + corner)), None)
        if corner is None:
            raise DatasheetError(f"{shown(path)}: prediction {name} names no corner of the limits")
        value, unit = quantity(str(text), f"{shown(path)}: {name}")
        found.append((name, name[:-len(corner) - 1], corner, value, unit))
    return found


@dataclass
class Fault:
    name: str
    planted: str
    target: str
    status: str = ""
    text: str = ""
    pending: str = ""

    @property
    def outcome(self):
        if not self.status:
            return "not in this run"
        if self.status == "pass":
            return "caught"
        return "error" if self.status == "error" else "not caught"

    @property
    def evidence(self):
        """The run's words on the fault, less the folder that it points to."""
        text = re.sub(r";? see build/\S+$", "", self.text)
        return " ".join(re.sub(r"_{3,}", " ", text).split())


def read_faults(config, report=None):
    """The configuration's planted faults, with the run's outcome where the report holds one."""
    check = (report or {}).get("checks", {}).get("faults") or {}
    outcomes = {item["name"]: item for item in check.get("items", [])}
    faults = []
    for entry in config.get("fault", []):
        name = entry.get("name") or Path(entry.get("patch", "")).stem
        planted = ""
        if "patch" in entry:
            patch = ROOT / entry["patch"]
            if not patch.is_file():
                raise DatasheetError(f"{entry['patch']} of fault {name} does not exist")
            match = re.match(r"(?is)deliberate test bug:\s*(.+?\.)(\s|$)", patch.read_text().split("\n\n")[0])
            planted = " ".join(match[1].split()) if match else ""
        if "fails" in entry:
            check_name, _, item = entry["fails"].partition(":")
            target = f"row {item}" if check_name == "spec" and item else entry["fails"]
        else:
            target = f"{entry.get('command', '').split()[-1]}, printing '{entry.get('says', '')}'"
        outcome = outcomes.get(name, {})
        if "fails" in entry and outcome and entry["fails"] not in outcome.get("text", ""):
            # the run judged the fault against another item than the
            # configuration names now, so its outcome does not apply
            outcome = {}
        faults.append(Fault(name, planted[:1].upper() + planted[1:], target, outcome.get("status", ""),
                            outcome.get("text", ""), outcome.get("pending", "")))
    return faults


# ----------------------------------------------------------------------------
# Layout checks
# ----------------------------------------------------------------------------

@dataclass
class Layout:
    gds: Path
    groups: int
    widths: dict
    least_width: float
    pitch: float
    widest_step: float
    contact_gap: float
    farthest: float
    tap_spacing: float

    @property
    def ring_width(self):
        return min(self.widths.values())

    @property
    def even(self):
        return len(set(self.widths.values())) == 1


def layout_path(config, block):
    """The GDS as the run's report names it."""
    pattern = config.get("library", {}).get("layout")
    if not pattern:
        raise DatasheetError(f"signoff/{block}.toml names no [library] layout")
    return pattern.format(cell=block)


def check_layout(block, config, report, gds, python):
    """The guard-ring and tap checks, run on the GDS that the signoff run read."""
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{shown(gds)} does not exist")
    name = layout_path(config, block)
    digest = (report or {}).get("inputs", {}).get(name)
    if digest is None:
        raise DatasheetError(f"the run's report holds no digest of {name}, so no GDS can be matched to the run")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != digest:
        raise DatasheetError(f"{shown(gds)} is not the {name} that the signoff run read")

    target = block_file("targets", f"{block}.toml")
    ring, taps = (layout_check(check, python, gds, target) for check in LAYOUT_CHECKS)
    widths = {side: float(value) for side, value in re.findall(r"(\w+) ([\d.]+) um", printed(ring, "guard_ring", "width"))}
    if not widths:
        raise DatasheetError(f"the guard_ring check printed no ring width of {shown(gds)}")
    contacts = measure(ring, "guard_ring", "contacts", r"\d+, pitch ([\d.]+) um, widest step ([\d.]+) um\b.*")
    return Layout(gds, int(measure(ring, "guard_ring", "ring", r"closed around all (\d+) groups\b.*")[0]), widths,
                  float(measure(ring, "guard_ring", "least width", r"([\d.]+) um")[0]),
                  float(contacts[0]), float(contacts[1]),
                  float(measure(ring, "guard_ring", "widest allowed", r"([\d.]+) um")[0]),
                  float(measure(taps, "taps", "worst finger", r".*, ([\d.]+) um from the tap at .*")[0]),
                  float(measure(taps, "taps", "tap spacing", r"([\d.]+) um")[0]))


def layout_check(check, python, gds, target):
    """What one check of checks/ printed, by label. A check that fails or cannot run stops the page."""
    script = ROOT / "checks" / f"{check}.py"
    try:
        done = subprocess.run([python, str(script), str(gds), str(target)], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"{shown(script)} did not start under {python}: {error}") from None
    lines = (done.stdout + done.stderr).splitlines()
    if done.returncode != 0 or not lines or lines[-1].strip() != f"{check}: PASS":
        said = next((line.strip() for line in lines if "FAIL" in line or "ERROR" in line), f"exit {done.returncode}")
        raise DatasheetError(f"the {check} check of {shown(gds)} did not pass: {said}")
    found = {}
    for line in lines:
        match = re.fullmatch(r"  (\S.*?)\s{2,}(\S.*)", line)
        if match:
            found[match[1]] = match[2]
    return found


def printed(found, check, label):
    if label not in found:
        raise DatasheetError(f"the {check} check printed no '{label}' line")
    return found[label]


def measure(found, check, label, pattern):
    text = printed(found, check, label)
    match = re.fullmatch(pattern, text)
    if not match:
        raise DatasheetError(f"the {check} check's '{label}' line is not understood: {text!r}")
    return match.groups()


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plot:
    bench: str
    row: str
    signals: tuple
    rails: tuple
    title: str
    printed: str
    note: str = ""

    @property
    def current(self):
        return self.signals[len(self.rails)]


def plots(block):
    """The page's plots, probed on the block's pulsed rail and on every rail in the power-up."""
    pulsed = rails_of(block)
    rail, node = pulsed.rail, pulsed.node
    supplies = {rail: node} | {port: net for port, net in pulsed.ports.items() if net not in ("vss", node)}
    if len(supplies) > 1:
        drawn = f"The rails and the current drawn from {rail}"
    else:
        drawn = f"{rail} and the current drawn from it"
    return (
        Plot("pulse", f"pulse_peak_{node}", (f"v({node})", "i(Vsense)"), (rail,),
             f"{rail} and the current returned through VSS over the 1 A, 100 ns pulse", f"{node}_peak_v"),
        Plot("powerup", "powerup_clamp_current", (*(f"v({net})" for net in supplies.values()), f"i(V{node})"),
             tuple(supplies), f"{drawn} over the 1 ms power-up", "i_clamp_peak_ua"),
        Plot("esd_ramp", f"ramp_trigger_{node}", (f"v({node})", "i(Vsense)"), (rail,),
             f"{rail} and the current returned through VSS as {rail} ramps 0 to 5 V in 10 ns", "v_trigger_v",
             "The deck reads the trigger where the current through VSS reaches 10 mA, and the row where "
             "the clamp nfets' own current does, so the two figures need not agree."),
    )


@dataclass
class Simulation:
    plot: Plot
    corner: str
    deck: Path
    ran: Path
    netlist: Path
    started: str
    version: str
    figures: dict
    wave: dict


def with_wrdata(text, signals):
    """The deck writing its whole run to wave.txt, and a pulse bench's fine
    run of the first nanoseconds, where it has one, to fine.txt."""
    lines = text.split("\n")
    inside, whole, fine = False, None, None
    for n, line in enumerate(lines):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word == "run" and whole is None:
            whole = n
        elif inside and word.startswith("tran ") and whole is not None and fine is None:
            fine = n
    if whole is None:
        raise DatasheetError("the deck has no 'run' line in a .control block")
    if fine is not None:
        lines[fine + 1:fine + 1] = [f"wrdata fine.txt {' '.join(signals)}"]
    lines[whole + 1:whole + 1] = ["set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {' '.join(signals)}"]
    return "\n".join(lines)


def read_wave(path, signals):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} does not exist")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(names) != len(signals) + 1:
        raise DatasheetError(f"{shown(path)}: the header holds {len(names)} columns, not {len(signals) + 1}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DatasheetError(f"{shown(path)}: a line is not a row of numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) or not numpy.isfinite(table).all():
        raise DatasheetError(f"{shown(path)} holds no usable waveform")
    return {"time": table[:, 0], **{signal: table[:, n + 1] for n, signal in enumerate(signals)}}


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", done.stdout)
    if not match:
        raise DatasheetError("ngspice --version names no version")
    return match[1]


def simulate(plot, corner, block, netlist, folder, version):
    deck = ROOT / "benches" / f"{block}_{plot.bench}.sp"
    if not deck.is_file():
        raise DatasheetError(f"{shown(deck)} does not exist")
    folder = Path(folder) / f"{plot.bench}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    copy = folder / "bench.sp"
    copy.write_text(with_wrdata(deck.read_text(), plot.signals))

    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        figures = sim.run(copy, sim.corner(corner, block_file("signoff", f"{block}.limits.toml")), folder, cell=netlist)
    except sim.SimulationError as error:
        raise DatasheetError(str(error)) from None
    wave = read_wave(folder / "wave.txt", plot.signals)
    if (folder / "fine.txt").exists():
        wave["fine"] = read_wave(folder / "fine.txt", plot.signals)
    return Simulation(plot, corner, deck, folder / "deck.sp", Path(netlist), started.strftime("%Y-%m-%d %H:%M UTC"),
                      version, figures, wave)


def simulate_all(run, block, netlist, folder, workers):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DatasheetError(f"{shown(netlist)} does not exist; run 'signoff extract signoff/{block}.toml'")
    version = ngspice_version()
    with concurrent.futures.ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(simulate, plot, corner, block, netlist, folder, version)
                   for plot, corner in plot_corners(run, block)]
        return [future.result() for future in futures]


def plot_corners(run, block):
    """Each plot runs at the worst corner of its row."""
    return [(plot, run.row(plot.row).worst.corner) for plot in plots(block)]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def draw(simulation, limit, path):
    """One PNG of a run's waveform, its footer naming the run."""
    figure = Figure(figsize=(8, 6))
    DRAWINGS[simulation.plot.bench](figure, simulation.plot, simulation.wave, simulation.figures, limit)
    for axes in figure.axes:
        axes.grid(True, alpha=0.3)
    figure.suptitle(f"{simulation.plot.title}, {simulation.corner}", fontsize=10)
    footer = (f"ngspice {simulation.version}, {simulation.corner}, {shown(simulation.ran)} "
              f"on {shown(simulation.netlist)}, {simulation.started}")
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))
    figure.savefig(path, dpi=110)
    return path


def peak(axes, x, y, unit):
    n = int(numpy.argmax(y))
    axes.plot([x[n]], [y[n]], "o", color="C3", markersize=4)
    axes.annotate(f"{y[n]:.4g} {unit}", (x[n], y[n]), textcoords="offset points", xytext=(6, 4), fontsize=8)


def rail_and_current(axes, time, voltage, rail, limit, current, label):
    axes.plot(time, voltage, color="C0", label=rail)
    if limit is not None:
        axes.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit {limit:g} V")
    axes.set_ylabel(f"{rail} (V)")
    other = axes.twinx()
    other.plot(time, current, color="C1", linewidth=1, label=label)
    other.set_ylim(0, 1.6 * max(float(numpy.max(current)), 1e-12))
    other.set_ylabel("A")
    lines = axes.get_lines() + other.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], loc="lower right", fontsize=8)
    return other


def draw_pulse(figure, plot, wave, figures, limit):
    """The spike comes within the first nanosecond, so the first 5 ns get a
    panel of their own, from the bench's fine run where it has one."""
    start, whole = figure.subplots(2, 1)
    first = wave.get("fine", wave)
    first_ns = first["time"] * 1e9
    early = first_ns <= 5
    rail_and_current(start, first_ns[early], first[plot.signals[0]][early], plot.rails[0], limit,
                     first[plot.current][early], "current through VSS")
    peak(start, first_ns[early], first[plot.signals[0]][early], "V")
    time_ns = wave["time"] * 1e9
    voltage, current = wave[plot.signals[0]], wave[plot.current]
    start.set_xlabel("time (ns), first 5 ns")
    rail_and_current(whole, time_ns, voltage, plot.rails[0], limit, current, "current through VSS")
    whole.set_xlabel("time (ns)")


def draw_powerup(figure, plot, wave, figures, limit):
    rails, current = figure.subplots(2, 1, sharex=True)
    time_ms = wave["time"] * 1e3
    for signal, rail in zip(plot.signals, plot.rails):
        rails.plot(time_ms, wave[signal], label=rail)
    rails.set_ylabel("V")
    rails.legend(loc="upper left", fontsize=8)
    drawn = -wave[plot.current] * 1e6
    current.plot(time_ms, drawn, color="C1", label=f"current drawn from {plot.rails[0]}")
    peak(current, time_ms, drawn, "uA")
    current.set_ylabel("uA")
    current.set_xlabel("time (ms)")
    current.legend(loc="upper left", fontsize=8)


def draw_esd_ramp(figure, plot, wave, figures, limit):
    rail, current = figure.subplots(2, 1, sharex=True)
    time_ns = wave["time"] * 1e9
    rail.plot(time_ns, wave[plot.signals[0]], label=plot.rails[0])
    if limit is not None:
        rail.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit {limit:g} V")
    if "t_trigger_ns" in figures and "v_trigger_v" in figures:
        rail.plot([figures["t_trigger_ns"]], [figures["v_trigger_v"]], "o", color="C2", markersize=4,
                  label=f"trigger, {figures['v_trigger_v']:.4g} V")
    rail.set_ylabel("V")
    rail.legend(loc="lower right", fontsize=8)
    current.plot(time_ns, wave[plot.current], color="C1", label="current through VSS")
    current.axhline(10e-3, color="0.5", linestyle=":", linewidth=1, label="10 mA")
    current.set_ylabel("A")
    current.set_xlabel("time (ns)")
    current.legend(loc="lower right", fontsize=8)


DRAWINGS = {"pulse": draw_pulse, "powerup": draw_powerup, "esd_ramp": draw_esd_ramp}


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value, digits=5):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    return f"{value:.0f}" if "e+" in text else text


def simple_table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[n]) for row in (header, *rows)) for n in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def margin_text(row):
    if not row.values or (row.low is None and row.high is None):
        return "", ""
    value = row.margin(row.worst.value)
    share = f"{100 * value / abs(row.bar):.3g} %" if row.bar else ""
    return number(value, 4), share


def results_table(run):
    body = []
    for row in run.rows:
        if row.samples:
            continue
        amount, share = margin_text(row)
        where = row.worst.where if row.values else ""
        if where.startswith("the bounding box"):
            where = "layout"
        body.append((row.name, row.limit, number(row.least) if row.values else "", number(row.typical),
                     number(row.greatest) if row.values else "", row.unit, where, amount, share, row.status))
    return simple_table(("Row", "Limit", "Min", "Typ", "Max", "Unit", "Worst at", "Margin", "Share", "Status"), body)


def conditions_table(run):
    body = []
    for row in run.rows:
        where = ", ".join(row.corners) if row.corners else "every corner"
        if row.samples:
            where = f"{where}, {row.samples} samples"
        if row.figure.endswith("area_um2"):
            where = "layout"
        body.append((row.name, row.about, where))
    return simple_table(("Row", "Condition", "Corners"), body)


def mismatch_rows(run):
    found = []
    for row in run.rows:
        if not row.samples:
            continue
        numbers = numpy.array([value.value for value in row.values])
        if numbers.size == 0:
            raise DatasheetError(f"mismatch row {row.name} has no samples in the run")
        amount, share = margin_text(row)
        sigma = float(numbers.std(ddof=1)) if numbers.size > 1 and numpy.ptp(numbers) > 0 else 0.0
        found.append((row, len(numbers), float(numbers.mean()), sigma, amount, share))
    return found


def every_corner_table(run, config, name, stand_in=None):
    """One row's value at every corner of the table, with its margin, and the
    stand-in row's value at the corners where it runs. A corner without a
    value says so."""
    row = run.row(name)
    other = run.row(stand_in) if stand_in else None
    body = []
    for entry in config.get("corner", []):
        corner = entry["name"]
        value = row.at(corner)
        line = [corner, number(value, 4) if value is not None else "not measured",
                number(row.margin(value), 4) if value is not None else ""]
        if other is not None:
            line.append(number(other.at(corner), 4) if other.at(corner) is not None else "")
        body.append(line)
    header = ["Corner", f"{name} ({row.unit})", f"Margin ({row.unit})"]
    if other is not None:
        header.append(f"{stand_in} ({other.unit})")
    return simple_table(header, body)


def mismatch_table(run):
    body = [(row.name, count, ", ".join(row.corners) or "every corner", number(row.least), number(mean),
             number(sigma, 3), number(row.greatest), row.unit, row.limit, amount, row.status)
            for row, count, mean, sigma, amount, share in mismatch_rows(run)]
    return simple_table(("Row", "Samples", "Corner", "Min", "Mean", "Sigma", "Max", "Unit", "Limit", "Margin", "Status"), body)


def predictions_table(predictions, run, simulations, figures):
    body = []
    for name, kind, corner, value, unit in predictions:
        measured, source = measurement(figures.get(kind), corner, unit, run, simulations)
        ratio = number(measured / value, 3) if measured is not None and value else ""
        body.append((name, f"{number(value, 4)} {unit}", f"{number(measured, 4)} {unit}" if measured is not None else "",
                     ratio, source))
    return simple_table(("Prediction", "Predicted", "Measured", "Ratio", "Measured by"), body)


def measurement(figure, corner, unit, run, simulations):
    if figure is None:
        return None, "no bench measures it"
    for row in run.rows:
        if row.figure == figure and row.at(corner) is not None:
            return convert(row.at(corner), row.unit, unit), f"row {row.name} at {corner}"
    bench, _, name = figure.partition(".")
    for n, simulation in enumerate(simulations, start=1):
        if simulation.plot.bench == bench and simulation.corner == corner and name in simulation.figures:
            printed = FIGURE_UNITS.get(name.rsplit("_", 1)[-1], "")
            return convert(simulation.figures[name], printed, unit), f"{name} of the run of figure {n}"
    return None, f"not measured at {corner}"


def faults_table(faults):
    return simple_table(("Fault", "Must be caught by", "Result"),
                        [(fault.name, fault.target, fault.outcome) for fault in faults])


def corners_table(config, rails):
    others = [(port, net) for port, net in rails.ports.items() if net not in ("vdd", "vss")]
    body = []
    for entry in config.get("corner", []):
        passives = f"{entry.get('res', 'typ')}, {entry.get('cap', 'typ')}"
        levels = [f"{level(entry, port, net):g}" for port, net in [("VDD", "vdd"), *others]]
        body.append((entry["name"], entry["process"], passives, f"{entry['temp']:g}", *levels))
    header = ("Corner", "Process", "R, C", "Temperature (C)", "VDD (V)", *(f"{port} (V)" for port, _ in others))
    return simple_table(header, body)


def ports_table(ports, config, described, rails):
    typical = next((entry for entry in config.get("corner", []) if entry["name"] == TYPICAL), None)
    if typical is None:
        raise DatasheetError(f"the limits have no corner {TYPICAL}")
    body = []
    for name, direction in ports:
        if name not in rails.ports or name not in described:
            raise DatasheetError(f"port {name} has no nominal level or no description")
        body.append((name, direction, f"{level(typical, name, rails.ports[name]):g} V", described[name]))
    return simple_table(("Port", "Direction", "Nominal", "Description"), body)


def level(corner, port, net):
    """A rail at a corner. Ground is 0 V, and rails other than VDD are corner parameters."""
    if net == "vss":
        return 0.0
    value = corner.get("vdd") if net == "vdd" else corner.get("params", {}).get(net)
    if not isinstance(value, (int, float)):
        raise DatasheetError(f"corner {corner.get('name')} gives {port} no level")
    return value


def figure_block(simulation, link, index, run):
    row = run.row(simulation.plot.row)
    own = simulation.figures.get(simulation.plot.printed)
    caption = (f"Figure {index}. {simulation.plot.title} at {simulation.corner}, the worst corner of "
               f"{row.name} in the signoff run. ngspice {simulation.version} ran {shown(simulation.ran)}, made "
               f"from {shown(simulation.deck)}, on {shown(simulation.netlist)} at {simulation.started}")
    if own is None:
        caption += f". The run printed no {simulation.plot.printed}."
    else:
        caption += (f", and printed {simulation.plot.printed} = {number(own)} {row.unit}, against "
                    f"{number(row.worst.value)} {row.unit} in the signoff run.")
    if simulation.plot.note:
        caption += " " + simulation.plot.note
    return "\n".join([f".. figure:: {link}", "   :width: 100%", ""] + ["   " + line for line in wrap(caption, 80)])


def spread(row, around):
    """Largest distance of the row's values from a reference, as a share of it."""
    return max(abs(value.value - around) for value in row.values) / abs(around)


def wrap(text, width):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


def environment():
    made = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    made.filters["number"] = number
    made.filters["wrap"] = lambda text, width=80: "\n".join(wrap(text, width)) + "\n"
    return made


def template_of(block, made):
    try:
        return made.get_template(f"{block}.rst.j2")
    except jinja2.TemplateNotFound:
        raise DatasheetError(f"templates/doc/{block}.rst.j2 does not exist") from None


def quotes_layout(block):
    """Whether the block's page quotes the layout checks, which then run before the simulations."""
    made = environment()
    source = made.loader.get_source(made, template_of(block, made).name)[0]
    return "layout" in jinja2.meta.find_undeclared_variables(made.parse(source))


def render_page(block, run, config, simulations, links, command, layout=None):
    made = environment()
    template = template_of(block, made)

    rails = rails_of(block)
    rows = {row.name: row for row in run.rows}
    report = run.report or {}
    faults = read_faults(config, run.report)
    context = {
        "command": command,
        "run": run,
        "run_folder": shown(run.folder),
        "verdict": report.get("verdict"),
        "version": report.get("version"),
        "rows": rows,
        "corner_count": len(config.get("corner", [])),
        "missed": [row for row in run.rows if row.status.startswith("missed")],
        "unmeasured": [row for row in run.rows if row.status.startswith("not measured")],
        "mismatch": mismatch_rows(run),
        "faults": faults,
        "netlists": sorted({value.netlist for row in run.rows for value in row.values}),
        "parasitics": config.get("library", {}).get("parasitics", ""),
        "spread": spread,
        "figures": [figure_block(simulation, link, n, run)
                    for n, (simulation, link) in enumerate(zip(simulations, links), start=1)],
        "tables": {
            "ports": lambda described: ports_table(read_ports(ROOT / "cells" / f"{block}.sym"), config, described, rails),
            "corners": corners_table(config, rails),
            "conditions": conditions_table(run),
            "results": results_table(run),
            "mismatch": mismatch_table(run),
            "hold": every_corner_table(run, config, "clamp_hold", "clamp_hold_rtemp"),
            "predictions": predictions_table(read_predictions(ROOT / "targets" / f"{block}.sizes.toml", config),
                                             run, simulations, measured_by(block)),
            "faults": faults_table(faults),
        },
    }
    if layout is not None:
        context["layout"] = layout
    try:
        return template.render(context)
    except jinja2.UndefinedError as error:
        raise DatasheetError(f"templates/doc/{block}.rst.j2: {error}") from None


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def publish(files):
    """Moves staged files into place, all or none of them."""
    staged = []
    try:
        for target, source in files:
            target.parent.mkdir(parents=True, exist_ok=True)
            temporary = target.with_name(f".{target.name}.new")
            shutil.copyfile(source, temporary)
            staged.append((temporary, target))
    except OSError:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, target in staged:
        os.replace(temporary, target)
    return [target for _, target in staged]


def build(block, run_folder, out, figures, netlist, work, workers, command, gds=None, check_python=sys.executable):
    rails_of(block)
    config = read_config(ROOT / "signoff" / f"{block}.toml")
    run = load_run(run_folder, config)
    read_faults(config, run.report)
    read_predictions(ROOT / "targets" / f"{block}.sizes.toml", config)
    read_ports(ROOT / "cells" / f"{block}.sym")
    layout = None
    if quotes_layout(block):
        layout = check_layout(block, config, run.report, gds or ROOT / layout_path(config, block), check_python)

    simulations = simulate_all(run, block, netlist, work, workers)

    out, figures = Path(out), Path(figures)
    with tempfile.TemporaryDirectory(prefix="datasheet-") as staging:
        staging = Path(staging)
        files, links = [], []
        for simulation in simulations:
            name = f"{block}_{simulation.plot.bench}.png"
            row = run.row(simulation.plot.row)
            draw(simulation, row.high if row.high is not None else row.low, staging / name)
            files.append((figures / name, staging / name))
            links.append(os.path.relpath(figures / name, out.parent))
        page = staging / out.name
        page.write_text(render_page(block, run, config, simulations, links, command, layout))
        return run, publish(files + [(out, page)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail.datasheet")
    parser.add_argument("--run", required=True, help="folder with the signoff run's table.md and values.csv")
    parser.add_argument("--out", required=True, help="page to write")
    parser.add_argument("--block", default="rail_clamp_2x")
    parser.add_argument("--figures", help="folder for the PNG plots (default: figures/ beside the page)")
    parser.add_argument("--netlist", help="extracted netlist (default: build/extracted/BLOCK.spice)")
    parser.add_argument("--work", help="folder for the ngspice runs (default: build/datasheet/BLOCK)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--gds", help="GDS for the layout checks (default: the one the signoff run read)")
    parser.add_argument("--check-python", default=sys.executable, help="Python that imports klayout.db")
    arguments = parser.parse_args(argv)

    figures = arguments.figures or str(Path(arguments.out).parent / "figures")
    netlist = arguments.netlist or f"build/extracted/{arguments.block}.spice"
    work = arguments.work or f"build/datasheet/{arguments.block}"
    command = "python3 -m hutch_rail.datasheet " + shlex.join(argv if argv is not None else sys.argv[1:])
    try:
        run, written = build(arguments.block, arguments.run, arguments.out, figures, netlist, work,
                             arguments.workers, command, arguments.gds, arguments.check_python)
    except DatasheetError as error:
        print(f"hutch_rail.datasheet: {error}; no page or figure written", file=sys.stderr)
        return 1
    for name in run.changed:
        print(f"hutch_rail.datasheet: {name} has changed since the signoff run", file=sys.stderr)
    for path in written:
        print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
