# ----------------------------------------------------------------------------
# clamp_layout.py : GDS reader and clamp fingers for the checks
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hutch_rail import target as targets

try:
    import klayout.db as db
except ImportError:
    db = None

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
# sky130 GDS numbers, as in the kit's KLayout layer properties.

LAYERS = {
    "dnwell": (64, 18),
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "psdm":   (94, 20),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
}

REQUIRED = ("nwell", "diff", "tap", "psdm", "poly", "licon", "li1", "mcon", "met1")

# label and pin purposes of each conductor that can carry a port name
TEXTS = {
    "li1":  ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

GRID_UM = 0.005

# where a clamp device may stand, as the target's [layout] clamp names it
WELLS = {"p-well": "isolated p-wells", "substrate": "the substrate"}


class CheckError(Exception):
    """The check cannot run on what it was given."""


@dataclass
class Finger:
    box: object
    device: str
    well: int
    width: int
    length: int


@dataclass
class Block:
    gds: Path
    target: object
    layout: object
    cell: object
    limits: dict
    regions: dict = field(default_factory=dict)

    def um(self, value):
        return value * self.layout.dbu

    def at(self, box):
        centre = box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f}) um"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def open_block(gds, target_path):
    """The target's cell from the GDS, flattened, with its layers merged."""
    if db is None:
        raise CheckError(f"klayout.db does not import in {sys.executable}")
    try:
        target = targets.load(target_path)
    except targets.TargetError as error:
        raise CheckError(str(error)) from None
    if not target.layout:
        raise CheckError(f"{target_path}: no [layout] section with the check limits")

    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such GDS file")
    if gds.stat().st_size == 0:
        raise CheckError(f"{gds}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    cell = layout.cell(target.name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise CheckError(f"{gds}: no cell {target.name} (cells: {names})")
    cell.flatten(True)

    limits = {key: round(value * 1e6 / layout.dbu) for key, value in target.layout.items()}
    block = Block(gds, target, layout, cell, limits)
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        if region.is_empty() and name in REQUIRED:
            raise CheckError(f"{gds}: cell {target.name} has no {name} ({number}/{datatype})")
        block.regions[name] = region.merged()
    return block


def texts(block, name):
    """Where each label of the given name stands, as (conductor, point)."""
    found = []
    for conductor, purposes in TEXTS.items():
        for number, datatype in purposes:
            index = block.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in block.cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == name:
                    found.append((conductor, shape.text_pos))
    return found


# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------
# Well 0 is the substrate, every other well an isolated p-well inside a
# deep n-well. Taps are p+ tap outside any n-well that carry a contact.

def pwells(block):
    return list((block.regions["dnwell"] - block.regions["nwell"]).merged().each())


def well_of(block, wells, region):
    if region.outside(block.regions["dnwell"]).count():
        return 0
    for index, well in enumerate(wells, 1):
        if region.inside(db.Region(well)).count():
            return index
    return None


def p_taps(block):
    return ((block.regions["tap"] & block.regions["psdm"]) - block.regions["nwell"]).merged()


def well_taps(block, wells):
    """The contacted p+ taps of every well: their count, and their rectangles as an array."""
    taps = p_taps(block).interacting(block.regions["licon"])
    groups = {0: taps.outside(block.regions["dnwell"])}
    for index, well in enumerate(wells, 1):
        groups[index] = taps.inside(db.Region(well))
    found = {}
    for index, region in groups.items():
        boxes = [p.bbox() for p in region.decompose_trapezoids_to_region().each()]
        rectangles = numpy.array([(b.left, b.bottom, b.right, b.top) for b in boxes], dtype=float).reshape(-1, 4)
        found[index] = (region.count(), rectangles)
    return found


# ----------------------------------------------------------------------------
# Clamp fingers
# ----------------------------------------------------------------------------
# A clamp finger is an nfet gate (poly over diff outside every n-well) in a
# diffusion island with two or more gates, in a well that the target gives
# a clamp device, and drawn at that device's gate length. Single-finger
# devices fall out, and so do islands of another length, such as the 1x
# clamp's inverter nfets. The count of each clamp device must match the
# target's sizes.

def finger_width(island, box):
    """The gate's extent across the island, the drawn channel width."""
    centre = box.center()
    above = island.inside(db.Point(centre.x, box.top + 1))
    below = island.inside(db.Point(centre.x, box.bottom - 1))
    left = island.inside(db.Point(box.left - 1, centre.y))
    right = island.inside(db.Point(box.right + 1, centre.y))
    if not (above or below) and (left or right):
        return box.height(), box.width()
    if not (left or right) and (above or below):
        return box.width(), box.height()
    return max(box.width(), box.height()), min(box.width(), box.height())


def clamp_fingers(block):
    """The clamp fingers, their groups, the p-wells, the nfet islands left
    out for their gate length, and a note for each count that disagrees
    with the target."""
    regions = block.regions
    clamp = block.target.clamp
    lengths = {device: round(block.target.fets[device]["l"] / block.layout.dbu) for device in clamp.values()}
    gates = ((regions["poly"] & regions["diff"]) - regions["nwell"]).merged()
    wells = pwells(block)
    fingers, groups, others = [], [], []
    for island in regions["diff"].each():
        shape = db.Region(island)
        inside = gates.inside(shape)
        if inside.count() < 2:
            continue
        well = well_of(block, wells, shape)
        device = clamp.get("substrate" if well == 0 else "p-well") if well is not None else None
        if device is None:
            continue
        found = []
        for gate in inside.each():
            box = gate.bbox()
            width, length = finger_width(island, box)
            found.append(Finger(box, device, well, width, length))
        if any(finger.length != lengths[device] for finger in found):
            others.append(island.bbox())
            continue
        groups.append(island.bbox())
        fingers += found

    mismatches = []
    for well in ("substrate", "p-well"):
        if well not in clamp:
            continue
        device = clamp[well]
        drawn = sum(1 for f in fingers if f.device == device)
        wanted = block.target.fets[device]["fingers"]
        if drawn != wanted:
            mismatches.append(f"{drawn} clamp fingers in {WELLS[well]}, but the target gives {device} {wanted}")
    return fingers, groups, others, wells, mismatches


def clamp_summary(block, fingers):
    """Each clamp device's finger count and well, in the order of WELLS."""
    clamp = block.target.clamp
    return ", ".join(f"{clamp[well]} {sum(1 for f in fingers if f.device == clamp[well])} in {where}"
                     for well, where in WELLS.items() if well in clamp)


# ----------------------------------------------------------------------------
# Reporting
# ----------------------------------------------------------------------------

def line(label, text):
    print(f"  {label:<18} {text}")


def left_out(block, others):
    """Reports the multi-finger nfet islands that were not taken for clamp fingers."""
    if others:
        lengths = " or ".join(sorted({f"{block.target.fets[device]['l']:g} um" for device in block.target.clamp.values()}))
        line("other nfet groups", f"{len(others)}, not drawn at the clamp's {lengths}, left out")


def run(name, check, arguments):
    """Runs a check and exits 0 on a pass, 1 on a violation, 2 when it cannot run."""
    if len(arguments) != 2:
        print(f"usage: {name}.py BLOCK.gds TARGET.toml")
        return 2
    try:
        failures = check(*arguments)
    except CheckError as error:
        print(f"{name}: ERROR {error}")
        return 2
    for failure in failures:
        print(f"  FAIL {failure}")
    print(f"{name}: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0
