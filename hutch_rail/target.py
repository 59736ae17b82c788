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
AREA = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]*)m2\s*")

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

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Each block names its operating keys, its devices and the topology that
# the sizing tool sizes it as. FETS, RESISTORS and CAPACITORS above stay the
# 2xVDD clamp's.

@dataclass(frozen=True)
class Devices:
    operating: tuple
    fets: dict
    resistors: tuple
    capacitors: tuple
    topology: str

    def names(self):
        return (*self.fets, *self.resistors, *self.capacitors)


BLOCKS = {
    "rail_clamp_2x": Devices(tuple(OPERATING), FETS, RESISTORS, CAPACITORS, "stacked"),
    "rail_clamp_1x": Devices(
        ("vdd", "pulse_current", "pulse_width", "pulse_edge", "powerup_time"),
        {"MN": "nfet", "MP1": "pfet", "MN1": "nfet", "MP2": "pfet", "MN2": "nfet", "MP3": "pfet", "MN3": "nfet",
         "MG": "nfet", "MC": "pfet"},
        ("R1",),
        ("C1",),
        "chain",
    ),
}

# ----------------------------------------------------------------------------
# Sizing sections
# ----------------------------------------------------------------------------
# Optional for the reader, required by the sizing tool. Each entry is (unit,
# least, greatest): a unit in its base form, None for a plain number, int
# for a whole number. A topology takes the shared keys and its own.

REQUIREMENTS = {
    "standby_limit":     ("A",   1e-12, 1e-3),
    "standby_hot_limit": ("A",   1e-12, 1e-3),
    "pulse_limit":       ("V",   1.0,   20.0),
    "powerup_limit":     ("A",   1e-9,  1e-2),
    "turn_on_limit":     ("s",   1e-10, 1e-6),
    "area_limit":        ("m2",  1e-10, 1e-6),
    "standby_budget":    ("A",   1e-12, 1e-3),
    "area_budget":       ("m2",  1e-10, 1e-6),
    "rc_area_share":     (None,  0.01,  1.0),
    "bus_resistance":    ("Ohm", 0.0,   10.0),
    "hold_factor":       (None,  1.0,   100.0),
}

MARGINS = {
    "hold":        (None, 1.0,  10.0),
    "powerup":     (None, 1.0,  100.0),
    "standby_hot": (None, 1.0,  100.0),
    "plateau":     ("V",  0.0,  2.0),
    "rc_load":     (None, 1.0,  100.0),
    "keeper":      (None, 1.0,  1e6),
}

ASSUMPTIONS = {
    "pullup_share":       (None,  1e-3,  1.0),
    "contact_resistance": ("Ohm", 1.0,   1e4),
    "cuts_per_strip":     (int,   1,     100),
    "keeper_drop":        ("V",   0.01,  1.0),
    "segment_length":     ("m",   RES_L[0] * 1e-6, 100e-6),
}

# stacked: two clamp nfets on VDD_H, with VDD as a bias
STACKED = {
    "requirements": {
        "bias_budget": ("A", 1e-12, 1e-3),
    },
    "margins": {
        "cmid_band": ("V",  0.01, 1.0),
        "release":   (None, 1.0,  1e3),
        "bias":      (None, 1.0,  1e6),
    },
    "assumptions": {
        "release_current": ("A",   1e-9,  1e-3),
        "trigger_voltage": ("V",   0.5,   10.0),
        "cmid_leakage":    ("A",   0.0,   1e-6),
        "top_rise":        ("V",   1e-3,  1.0),
        "rt_share":        (None,  1e-6,  0.5),
        "rail_gap":        ("V",   0.1,   3.96),
        "r2_time":         ("s",   1e-12, 1e-6),
        "rm_resistance":   ("Ohm", 1e3,   1e7),
    },
}

# chain: one clamp nfet on VDD, its gate driven from rc by three inverters
CHAIN = {
    "requirements": {
        "powered_limit": ("V", 1.0, 20.0),
    },
    "margins": {
        "trip":    (None, 1.0, 100.0),
        "n1_hold": (None, 1.0, 1e6),
        "powered": ("V",  0.0, 2.0),
    },
    "assumptions": {
        "trip_voltage":  ("V", 0.1,  3.0),
        "spike_current": ("A", 1e-3, 1.0),
    },
}

SHARED = {"requirements": REQUIREMENTS, "margins": MARGINS, "assumptions": ASSUMPTIONS}
SIZING = {
    topology: {section: {**SHARED[section], **own[section]} for section in SHARED}
    for topology, own in (("stacked", STACKED), ("chain", CHAIN))
}

# ----------------------------------------------------------------------------
# Layout checks
# ----------------------------------------------------------------------------
# Optional for the reader, required by the KLayout checks in checks/.
# tap_spacing and guard_contact_gap are greatest distances, finger_width is
# the widest clamp finger and guard_width the narrowest guard ring. clamp
# names the clamp nfet of each kind of well, because two clamp devices of
# one length are told apart only by the well that they stand in.

LAYOUT = {
    "tap_spacing":       ("m", 0.1e-6,          100e-6),
    "finger_width":      ("m", FET_W[0] * 1e-6, FET_W[1] * 1e-6),
    "guard_width":       ("m", 0.15e-6,         10e-6),
    "guard_contact_gap": ("m", 0.34e-6,         100e-6),
}

CLAMP_WELLS = ("p-well", "substrate")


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
    requirements: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    assumptions: dict = field(default_factory=dict)
    overrides: dict = field(default_factory=dict)
    layout: dict = field(default_factory=dict)
    clamp: dict = field(default_factory=dict)
    sizes_from: Path = None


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


def area(text, where):
    """A string such as '12000 um2' in m2."""
    if not isinstance(text, str):
        raise TargetError(f"{where}: expected an area written as a string such as '100 um2', got {text!r}")
    match = AREA.fullmatch(text)
    if not match or match[2] not in PREFIXES:
        raise TargetError(f"{where}: {text!r} is not an area in m2")
    return float(match[1]) * PREFIXES[match[2]] ** 2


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

def sizes_path(path):
    """The sizing tool's generated sizes file beside a target file."""
    path = Path(path)
    return path.with_name(path.name.removesuffix(".toml") + ".sizes.toml")


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TargetError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path}: not a valid TOML file ({error})") from None
    except UnicodeDecodeError:
        raise TargetError(f"{path}: not a text file") from None


def load(path, sizes=True):
    """A target file. Its device sizes come from the sizes file that the
    sizing tool writes beside it, unless the target writes its own [sizes]
    (the test cases do). With sizes=False no sizes are read, as the sizing
    tool needs."""
    path = Path(path)
    raw = read_toml(path, "target file")
    source = path
    if sizes and isinstance(raw, dict) and "sizes" not in raw:
        source = sizes_path(path)
        if not source.exists():
            raise TargetError(f"{path}: no [sizes] table and no sizes file {source}; "
                              f"run 'python3 -m hutch_rail size {path}'")
        generated = read_toml(source, "sizes file")
        try:
            unknown(generated, ("predictions", "sizes"), "sizes file")
            raw = {**raw, "sizes": table(generated, "sizes", "sizes file")}
        except TargetError as error:
            raise TargetError(f"{source}: {error}") from None
    try:
        loaded = parse(raw, path, sizes=sizes)
    except TargetError as error:
        shown = source if str(error).startswith("sizes") else path
        raise TargetError(f"{shown}: {error}") from None
    loaded.sizes_from = source if sizes else None
    return loaded


def parse(raw, path=Path("target"), sizes=True):
    unknown(raw, ("block", "operating", "sizes", *SHARED, "overrides", "layout"), "top level")

    block = table(raw, "block", "top level")
    unknown(block, ("name", "kit"), "block")
    name = entry(block, "name", "block")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise TargetError(f"block.name: {name!r} is not a cell name")
    if name not in BLOCKS:
        raise TargetError(f"block.name: {name!r} is not a block of the project (known: {', '.join(BLOCKS)})")
    devices = BLOCKS[name]
    kit = entry(block, "kit", "block")
    if kit not in KITS:
        raise TargetError(f"block.kit: {kit!r} is not a kit on this machine (known: {', '.join(KITS)})")

    # operating point
    section = table(raw, "operating", "top level")
    unknown(section, devices.operating, "operating")
    operating = {}
    for key in devices.operating:
        unit, least, greatest = OPERATING[key]
        text = entry(section, key, "operating")
        value = quantity(text, unit, f"operating.{key}")
        operating[key] = bounded(value, least * (1 - 1e-12), greatest * (1 + 1e-12), f"operating.{key}", text)
    if "vddh" in operating and operating["vdd"] >= operating["vddh"]:
        raise TargetError("operating.vdd: must lie below operating.vddh")
    if operating["pulse_edge"] * 2 >= operating["pulse_width"]:
        raise TargetError("operating.pulse_edge: two edges must fit inside operating.pulse_width")

    fets, resistors, capacitors, first_cut = ({}, {}, {}, False) if not sizes else read_sizes(raw, devices)

    schemas = SIZING[devices.topology]
    sections = {key: sizing_section(raw[key], key, schema) for key, schema in schemas.items() if key in raw}
    if "layout" in raw:
        sections["layout"], sections["clamp"] = layout_section(raw["layout"], devices)
    overrides = {}
    if "overrides" in raw:
        for label, data in table(raw, "overrides", "top level").items():
            overrides[label] = override(data, f"overrides.{label}", devices)
    return Target(path, name, kit, operating, fets, resistors, capacitors, first_cut, raw,
                  overrides=overrides, **sections)


def read_sizes(raw, devices):
    """The fets, resistors and MiMs of a [sizes] table, and its first_cut flag."""
    sizes = table(raw, "sizes", "top level")
    unknown(sizes, ("first_cut", *devices.names()), "sizes")
    first_cut = sizes.get("first_cut", False)
    if not isinstance(first_cut, bool):
        raise TargetError(f"sizes.first_cut: expected true or false, got {first_cut!r}")

    fets = {}
    for device in devices.fets:
        where = f"sizes.{device}"
        data = table(sizes, device, "sizes")
        unknown(data, ("w", "l", "fingers"), where)
        fets[device] = {
            "w": length_um(data, "w", FET_W, where),
            "l": length_um(data, "l", FET_L, where),
            "fingers": integer(data, "fingers", FINGERS, where),
        }

    resistors = {}
    for device in devices.resistors:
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
    for device in devices.capacitors:
        where = f"sizes.{device}"
        data = table(sizes, device, "sizes")
        unknown(data, ("w", "l"), where)
        capacitors[device] = {key: length_um(data, key, MIM_SIDE, where) for key in ("w", "l")}

    return fets, resistors, capacitors, first_cut


# ----------------------------------------------------------------------------
# Requirements, margins, assumptions and overrides
# ----------------------------------------------------------------------------

def sizing_section(data, name, schema):
    if not isinstance(data, dict):
        raise TargetError(f"top level: '{name}' must be a table")
    unknown(data, schema, name)
    values = {}
    for key, (unit, least, greatest) in schema.items():
        where = f"{name}.{key}"
        value = entry(data, key, name)
        if unit is int:
            values[key] = integer(data, key, (least, greatest), name)
            continue
        if unit is None:
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise TargetError(f"{where}: expected a plain number, got {value!r}")
            shown = str(value)
            value = float(value)
        else:
            shown = value
            value = area(value, where) if unit == "m2" else quantity(value, unit, where)
        values[key] = bounded(value, least * (1 - 1e-12), greatest * (1 + 1e-12), where, shown)
    return values


def layout_section(data, devices):
    """The limits of the layout checks, and the clamp device of each kind of well."""
    if not isinstance(data, dict):
        raise TargetError("top level: 'layout' must be a table")
    limits = sizing_section({key: value for key, value in data.items() if key != "clamp"}, "layout", LAYOUT)
    clamp = table(data, "clamp", "layout")
    unknown(clamp, CLAMP_WELLS, "layout.clamp")
    if not clamp:
        raise TargetError(f"layout.clamp: names no clamp device (wells: {', '.join(CLAMP_WELLS)})")
    nfets = [name for name, kind in devices.fets.items() if kind == "nfet"]
    for well, device in clamp.items():
        if device not in nfets:
            raise TargetError(f"layout.clamp.{well}: {device!r} is not an nfet of the block (nfets: {', '.join(nfets)})")
    return limits, dict(clamp)


def override(data, where, devices):
    """An override: the device, the size fields it replaces and why."""
    if not isinstance(data, dict):
        raise TargetError(f"{where}: must be a table")
    device = entry(data, "device", where)
    reason = entry(data, "reason", where)
    if not isinstance(reason, str) or not reason.strip():
        raise TargetError(f"{where}.reason: must say why, as a string")
    if device in devices.fets:
        fields = {"w": FET_W, "l": FET_L, "fingers": FINGERS}
    elif device in devices.resistors:
        fields = {"w": (RES_WIDTHS[0], RES_WIDTHS[-1]), "l": RES_L, "segments": SEGMENTS}
    elif device in devices.capacitors:
        fields = {"w": MIM_SIDE, "l": MIM_SIDE}
    else:
        known = ", ".join(devices.names())
        raise TargetError(f"{where}.device: {device!r} is not a device of the block (known: {known})")
    unknown(data, ("device", "reason", "covers", *fields), where)
    covers = data.get("covers", [])
    if not isinstance(covers, list) or not all(isinstance(name, str) for name in covers):
        raise TargetError(f"{where}.covers: expected a list of condition names")
    sizes = {}
    for key, bounds in fields.items():
        if key in data:
            if key in ("fingers", "segments"):
                sizes[key] = integer(data, key, bounds, where)
            else:
                sizes[key] = length_um(data, key, bounds, where)
    if not sizes:
        raise TargetError(f"{where}: names no size of {device} ({', '.join(fields)})")
    if device in devices.resistors and "w" in sizes and sizes["w"] not in RES_WIDTHS:
        raise TargetError(f"{where}.w: res_xhigh_po comes in widths {', '.join(map(str, RES_WIDTHS))} um")
    return {"device": device, "sizes": sizes, "reason": reason.strip(), "covers": covers}
