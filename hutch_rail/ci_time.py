# ----------------------------------------------------------------------------
# ci_time.py : cost of a CI run's ngspice runs, and figure changes
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ANALYSIS = re.compile(r"(?m)^Doing analysis at TEMP")
SECONDS  = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)[ \t]*$")
ACCEPTED = re.compile(r"(?m)^Accepted timepoints = (\S+)[ \t]*$")

# a figure moved by more than this needs a reason
RELATIVE = 0.01
VOLTS    = 0.005


class CiTimeError(RuntimeError):
    pass


@dataclass
class Run:
    block: str
    part: str
    bench: str
    point: str
    name: str
    seconds: float
    points: int


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def read_log(path):
    """(analysis seconds, accepted points) of one ngspice log, or None for a
    log that ran no analysis. ngspice's account after each analysis counts
    from the start of the run, so the last one holds the whole run's cost,
    and every analysis must have one."""
    text = Path(path).read_text(errors="replace")
    analyses = len(ANALYSIS.findall(text))
    if not analyses:
        return None
    seconds, points = SECONDS.findall(text), ACCEPTED.findall(text)
    if len(seconds) != analyses or len(points) != analyses:
        raise CiTimeError(f"{path}: {analyses} analyses, but {len(seconds)} analysis times and "
                          f"{len(points)} point counts")
    try:
        seconds, points = [float(value) for value in seconds], [int(value) for value in points]
    except ValueError:
        raise CiTimeError(f"{path}: an analysis time or point count is not a number") from None
    if any(not math.isfinite(value) or value < 0 for value in seconds) or any(value < 0 for value in points):
        raise CiTimeError(f"{path}: a negative or infinite analysis time or point count")
    if seconds != sorted(seconds) or points != sorted(points):
        raise CiTimeError(f"{path}: the analysis times or point counts fall from one analysis to the next")
    return seconds[-1], points[-1]


def block_runs(folder, block):
    """Every ngspice run of one block's signoff folder, its spec benches and
    the spec benches of its planted faults."""
    folder = Path(folder)
    parts = [("spec", folder / "spec")]
    parts += [(fault.name, fault / "run" / "spec") for fault in sorted((folder / "faults").glob("*"))
              if (fault / "run" / "spec").is_dir()]
    if not (folder / "spec").is_dir():
        raise CiTimeError(f"{folder} holds no spec folder")
    runs = []
    for part, spec in parts:
        for path in sorted(spec.rglob("*")):
            if path.suffix not in (".log", ".out") or not path.is_file():
                continue
            found = read_log(path)
            if found is None:
                continue
            relative = path.relative_to(spec).parts
            bench, point = relative[0], "/".join(relative[1:-1])
            runs.append(Run(block, part, bench, point, path.stem, *found))
    if not any(run.part == "spec" for run in runs):
        raise CiTimeError(f"{folder / 'spec'} holds no ngspice log with an analysis")
    return runs


def bench_walls(folder, block):
    """{(block, part, bench): [wall seconds of each corner or sample]}, from
    the times of each run folder's command file and its newest log. The wall
    time holds what the analysis time leaves out, loading the netlist above
    all."""
    folder = Path(folder)
    parts = [("spec", folder / "spec")]
    parts += [(fault.name, fault / "run" / "spec") for fault in sorted((folder / "faults").glob("*"))
              if (fault / "run" / "spec").is_dir()]
    walls = {}
    for part, spec in parts:
        for command in sorted(spec.rglob("*.cmd")):
            point = command.parent
            logs = [path for path in point.iterdir() if path.suffix in (".log", ".out") and path.is_file()]
            if not logs:
                raise CiTimeError(f"{point} has a command but no log")
            start = min(path.stat().st_mtime for path in point.glob("*.cmd"))
            end = max(path.stat().st_mtime for path in logs)
            if command != min(point.glob("*.cmd")):
                continue
            bench = point.relative_to(spec).parts[0]
            walls.setdefault((block, part, bench), []).append(max(0.0, end - start))
    return walls


def wall_rows(walls):
    total = sum(sum(values) for values in walls.values())
    if total <= 0:
        raise CiTimeError("the runs took no wall time")
    rows = [{"block": block, "part": part, "bench": bench, "runs": len(values),
             "seconds": statistics.median(values), "total": sum(values), "share": sum(values) / total}
            for (block, part, bench), values in walls.items()]
    return sorted(rows, key=lambda row: (row["block"], row["part"] != "spec", row["part"], -row["total"]))


def check_seconds(folder):
    """{check: wall seconds} from the report of one block's run."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise CiTimeError(f"{path} does not exist")
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise CiTimeError(f"{path}: no seconds for every check ({error})") from None


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def cost_rows(runs):
    """One row for each block, part, bench and run name."""
    total = sum(run.seconds for run in runs)
    if total <= 0:
        raise CiTimeError("the runs took no analysis time")
    groups = {}
    for run in runs:
        groups.setdefault((run.block, run.part, run.bench, run.name), []).append(run)
    rows = []
    for (block, part, bench, name), members in groups.items():
        seconds = [run.seconds for run in members]
        rows.append({
            "block": block, "part": part, "bench": bench, "run": name, "runs": len(members),
            "seconds": statistics.median(seconds), "most": max(seconds),
            "points": round(statistics.median(run.points for run in members)),
            "total": sum(seconds), "share": sum(seconds) / total,
        })
    return sorted(rows, key=lambda row: (row["block"], row["part"] != "spec", row["part"], -row["total"]))


def read_values(path):
    """{(row, where): (value, unit)} from a signoff run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CiTimeError(f"{path} does not exist")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise CiTimeError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CiTimeError(f"{path}: {line['row']} at {line['where']} has no number") from None
            key = (line["row"], line["where"])
            if key in values:
                raise CiTimeError(f"{path}: {line['row']} at {line['where']} appears twice")
            values[key] = (value, line["unit"])
    if not values:
        raise CiTimeError(f"{path} holds no figure")
    return values


def changes(before, after):
    """Rows of every figure in either run, with the move and whether it needs a reason."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise CiTimeError("figures in only one run: " + ", ".join(f"{row} at {where}" for row, where in missing))
    rows = []
    for key in sorted(before):
        (old, unit), (new, _) = before[key], after[key]
        moved = new - old
        relative = abs(moved) / abs(old) if old else (0.0 if moved == 0 else math.inf)
        flagged = relative > RELATIVE or (unit == "V" and abs(moved) > VOLTS)
        rows.append({"row": key[0], "where": key[1], "unit": unit, "before": old, "after": new,
                     "moved": moved, "relative": relative, "flagged": flagged})
    return rows


def largest(rows):
    """The row with the largest relative move."""
    if not rows:
        raise CiTimeError("no figure to compare")
    return max(rows, key=lambda row: row["relative"])


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def table(head, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(head, widths)).rstrip(), rule]
    text += ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def cost_text(rows, walls, checks, label):
    lines = [[row["block"], row["part"], row["bench"], row["run"], str(row["runs"]), f"{row['seconds']:.1f}",
              f"{row['most']:.1f}", str(row["points"]), f"{row['total']:.0f}", f"{100 * row['share']:.1f}"]
             for row in rows]
    head = ["Block", "Part", "Bench", "Run", "Runs", "s a run", "Most s", "Points", "Total s", "Share %"]
    checked = [[block, name, f"{seconds:.0f}"] for block, found in checks.items() for name, seconds in found.items()]
    walled = [[row["block"], row["part"], row["bench"], str(row["runs"]), f"{row['seconds']:.0f}", f"{row['total']:.0f}",
               f"{100 * row['share']:.1f}"] for row in walls]
    return "\n".join([
        f".. Generated by hutch_rail.ci_time from the signoff logs of {label}; rerun it, do not edit.",
        "",
        "The ngspice runs of every bench and planted fault are listed in the following table, with the",
        "analysis time and accepted time points of one run (the median over its corners and samples).",
        "",
        table(head, lines),
        "",
        "The wall time of each bench at one corner or sample, from its command to its last log, which",
        "includes loading the netlist, is listed in the following table with its sum over the corners.",
        "",
        table(["Block", "Part", "Bench", "Runs", "Wall s a run", "Total s", "Share %"], walled),
        "",
        "The wall time of every signoff check is listed in the following table.",
        "",
        table(["Block", "Check", "Seconds"], checked),
        "",
    ])


def changes_text(rows, label):
    lines = [[row["row"], row["where"], f"{row['before']:.6g}", f"{row['after']:.6g}", row["unit"],
              f"{row['moved']:+.4g}", f"{100 * row['relative']:.3f}", "yes" if row["flagged"] else ""]
             for row in rows]
    worst = largest(rows)
    return "\n".join([
        f".. Generated by hutch_rail.ci_time from the values of {label}; rerun it, do not edit.",
        "",
        "Every figure of every row at every corner is listed in the following table, before and after.",
        f"A move of more than {100 * RELATIVE:g} % (or {1000 * VOLTS:g} mV for a voltage) is marked.",
        f"The largest relative move is {100 * worst['relative']:.3f} %, of {worst['row']} at {worst['where']}.",
        "",
        table(["Row", "Where", "Before", "After", "Unit", "Moved", "Moved %", "Marked"], lines),
        "",
    ])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def blocks_of(signoff):
    blocks = sorted(path.name for path in Path(signoff).glob("*") if path.is_dir())
    if not blocks:
        raise CiTimeError(f"{signoff} holds no block")
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail.ci_time")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("cost", help="cost of every ngspice run of a CI run")
    command.add_argument("root", help="the clean clone that ran CI, holding build/signoff")
    command.add_argument("--label", required=True, help="the run, as the table's note names it")
    command.add_argument("--out", required=True)
    command = commands.add_parser("figures", help="every figure of two CI runs, before and after")
    command.add_argument("before")
    command.add_argument("after")
    command.add_argument("--label", required=True)
    command.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cost":
            signoff = Path(arguments.root) / "build" / "signoff"
            blocks = blocks_of(signoff)
            runs = [run for block in blocks for run in block_runs(signoff / block, block)]
            checks = {block: check_seconds(signoff / block) for block in blocks}
            walls = {}
            for block in blocks:
                walls.update(bench_walls(signoff / block, block))
            text = cost_text(cost_rows(runs), wall_rows(walls), checks, arguments.label)
        else:
            rows = []
            for block in blocks_of(Path(arguments.before) / "build" / "signoff"):
                found = [read_values(Path(root) / "build" / "signoff" / block / "spec" / "values.csv")
                         for root in (arguments.before, arguments.after)]
                rows += [{**row, "row": f"{block} {row['row']}"} for row in changes(*found)]
            text = changes_text(rows, arguments.label)
    except (CiTimeError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
