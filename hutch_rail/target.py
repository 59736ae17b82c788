# ----------------------------------------------------------------------------
# target.py : reads and checks a block's target file
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A",)

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}

QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*")

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
# Each entry is (unit, least, greatest) in the base unit. Sizes are kept in
# um, because the kit's subcircuits take w and l in um.

OPERATING = {
    "vddh":          ("V", 1.2, 3.96),
    "vdd":           ("V", 1.0, 1.98),
    "pulse_current": ("A", 0.01, 10.0),
    "pulse_width":   ("s", 1e-9, 1e-6),
    "pulse_edge":    ("s", 0.1e-9, 20e-9),
    "powerup_time":  ("s", 1e-6, 0.1),
}

FETS = {
    "MT":  "nfet", "MB": "nfet", "MP1": "pfet", "MP2": "pfet",
    "MK":  "nfet", "MR": "nfet", "MS":  "pfet",
}
RESISTORS = ("R1", "RT", "R2", "RM")
CAPACITORS = ("C1", "C2")

FET_W = (0.42, 100.0)
FET_L = (0.15, 20.0)
FINGERS = (1, 2000)
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_L = (0.51, 1000.0)
SEGMENTS = (1, 100)
MIM_SIDE = (2.0, 100.0)


class TargetError(ValueError):
    pass


@dataclass
class Target:
    path: Path
    name: str
    kit: str
    operating: dict
    fets: dict
    resistors: dict
    capacitors: dict
    first_cut: bool
    raw: dict = field(repr=False, default_factory=dict)


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def quantity(text, unit, where):
    """A string such as '100 ns' in the base unit, here 's'."""
    if not isinstance(text, str):
        raise TargetError(f"{where}: expected a value in {unit} written as a string such as '1.8 {unit}', got {text!r}")
    match = QUANTITY.fullmatch(text)
    if not match:
        raise TargetError(f"{where}: can't read {text!r} as a number with a unit ({unit})")
    number, written = match.groups()
    prefix = written[: -len(unit)] if written.endswith(unit) else None
    if prefix is None or prefix not in PREFIXES:
        raise TargetError(f"{where}: {text!r} is not in {unit}")
    return float(number) * PREFIXES[prefix]


def bounded(value, least, greatest, where, shown):
    if not least <= value <= greatest:
        raise TargetError(f"{where}: {shown} lies outside {least:g} to {greatest:g}")
    return value


def table(data, key, where):
    if key not in data:
        raise TargetError(f"{where}: missing key '{key}'")
    value = data[key]
    if not isinstance(value, dict):
        raise TargetError(f"{where}: '{key}' must be a table")
    return value


def entry(data, key, where):
    if key not in data:
        raise TargetError(f"{where}: missing key '{key}'")
    return data[key]


def unknown(data, known, where):
    extra = sorted(set(data) - set(known))
    if extra:
        raise TargetError(f"{where}: unknown key '{extra[0]}'")


def integer(data, key, bounds, where):
    value = entry(data, key, where)
    if not isinstance(value, int) or isinstance(value, bool):
        raise TargetError(f"{where}.{key}: expected a whole number, got {value!r}")
    return bounded(value, *bounds, f"{where}.{key}", str(value))


def length_um(data, key, bounds, where):
    text = entry(data, key, where)
    value = quantity(text, "m", f"{where}.{key}") * 1e6
    return bounded(round(value, 6), *bounds, f"{where}.{key}", text)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TargetError(f"{path}: no such target file") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path}: not a valid TOML file ({error})") from None
    except UnicodeDecodeError:
        raise TargetError(f"{path}: not a text file") from None
    try:
        return parse(raw, path)
    except TargetError as error:
        raise TargetError(f"{path}: {error}") from None


def parse(raw, path=Path("target")):
    unknown(raw, ("block", "operating", "sizes"), "top level")

    block = table(raw, "block", "top level")
    unknown(block, ("name", "kit"), "block")
    name = entry(block, "name", "block")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise TargetError(f"block.name: {name!r} is not a cell name")
    kit = entry(block, "kit", "block")
    if kit not in KITS:
        raise TargetError(f"block.kit: {kit!r} is not a kit on this machine (known: {', '.join(KITS)})")

    # operating point
    section = table(raw, "operating", "top level")
    unknown(section, OPERATING, "operating")
    operating = {}
    for key, (unit, least, greatest) in OPERATING.items():
        text = entry(section, key, "operating")
        value = quantity(text, unit, f"operating.{key}")
        operating[key] = bounded(value, least * (1 - 1e-12), greatest * (1 + 1e-12), f"operating.{key}", text)
    if operating["vdd"] >= operating["vddh"]:
        raise TargetError("operating.vdd: must lie below operating.vddh")
    if operating["pulse_edge"] * 2 >= operating["pulse_width"]:
        raise TargetError("operating.pulse_edge: two edges must fit inside operating.pulse_width")

    # sizes
    sizes = table(raw, "sizes", "top level")
    unknown(sizes, ("first_cut", *FETS, *RESISTORS, *CAPACITORS), "sizes")
    first_cut = sizes.get("first_cut", False)
    if not isinstance(first_cut, bool):
        raise TargetError(f"sizes.first_cut: expected true or false, got {first_cut!r}")

    fets = {}
    for device in FETS:
        where = f"sizes.{device}"
        data = table(sizes, device, "sizes")
        unknown(data, ("w", "l", "fingers"), where)
        fets[device] = {
            "w": length_um(data, "w", FET_W, where),
            "l": length_um(data, "l", FET_L, where),
            "fingers": integer(data, "fingers", FINGERS, where),
        }

    resistors = {}
    for device in RESISTORS:
        where = f"sizes.{device}"
        data = table(sizes, device, "sizes")
        unknown(data, ("w", "l", "segments"), where)
        width = length_um(data, "w", (RES_WIDTHS[0], RES_WIDTHS[-1]), where)
        if width not in RES_WIDTHS:
            raise TargetError(f"{where}.w: res_xhigh_po comes in widths {', '.join(map(str, RES_WIDTHS))} um, not {width:g}")
        resistors[device] = {
            "w": width,
            "l": length_um(data, "l", RES_L, where),
            "segments": integer(data, "segments", SEGMENTS, where),
        }

    capacitors = {}
    for device in CAPACITORS:
        where = f"sizes.{device}"
        data = table(sizes, device, "sizes")
        unknown(data, ("w", "l"), where)
        capacitors[device] = {key: length_um(data, key, MIM_SIDE, where) for key in ("w", "l")}

    return Target(path, name, kit, operating, fets, resistors, capacitors, first_cut, raw)
