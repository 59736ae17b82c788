# ----------------------------------------------------------------------------
# lef.py : LEF abstract of a block from its layout
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass, field
from pathlib import Path

from . import layout
from . import target as targets

ROOT = Path(__file__).resolve().parent.parent

# Magic layer and its LEF name, from the bottom up
ROUTING = {
    "li": "li1",
    "m1": "met1",
    "m2": "met2",
    "m3": "met3",
    "m4": "met4",
}

# These are obstructed over the whole outline unless a pin lies on them.
# Top-level wiring has no business over the clamp's gates and trigger
# nodes, and one rectangle a layer keeps the abstract small.
COVERED = ("li", "m1", "m2")

# Magic adds implants and the resistor marker around these layers when it
# writes GDS, so the outline is grown by as much to hold them.
GROWTH = {
    "ndiff": 125,
    "pdiff": 125,
    "psd":   125,
    "nsd":   125,
    "xpc":   200,
}

USES = {"power": "POWER", "ground": "GROUND", "signal": "SIGNAL"}


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    use: str
    shapes: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def touching(a, b):
    """Magic joins paint that overlaps or shares an edge, but not a corner alone."""
    width = min(a[2], b[2]) - max(a[0], b[0])
    height = min(a[3], b[3]) - max(a[1], b[1])
    return width >= 0 and height >= 0 and (width > 0 or height > 0)


def holds(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def piece(boxes, seed):
    """The boxes joined to seed, directly or through one another."""
    left = sorted(set(boxes))
    found = [box for box in left if touching(box, seed)]
    left = [box for box in left if box not in found]
    edge = list(found)
    while edge and left:
        joined = [box for box in left if any(touching(box, other) for other in edge)]
        left = [box for box in left if box not in joined]
        found += joined
        edge = joined
    return found


def distinct(boxes):
    """Boxes that no other box holds."""
    unique = sorted(set(boxes))
    return [box for box in unique if not any(other != box and holds(other, box) for other in unique)]


def outline(canvas):
    x0, y0, x1, y1 = canvas.extent()
    for layer, growth in GROWTH.items():
        if canvas.shapes.get(layer):
            grown = layout.grown(canvas.extent((layer,)), growth)
            x0, y0 = min(x0, grown[0]), min(y0, grown[1])
            x1, y1 = max(x1, grown[2]), max(y1, grown[3])
    return x0, y0, x1, y1


# ----------------------------------------------------------------------------
# Pins and obstructions
# ----------------------------------------------------------------------------

def pins(canvas):
    """Each port with the whole metal piece under its label, on the label's layer."""
    if not canvas.labels:
        raise LefError("the layout has no port label, so its abstract would have no pin")
    found = {}
    owner = {}
    for name, layer, x0, y0, x1, y1, use in canvas.labels:
        where = f"port {name} at {x0 / 1000:g} {y0 / 1000:g} um"
        if layer not in ROUTING:
            raise LefError(f"{where} is labelled on {layer}, which is no routing layer ({', '.join(ROUTING)})")
        if use not in USES:
            raise LefError(f"{where} has use {use!r}, not one of {', '.join(USES)}")
        boxes = piece(canvas.shapes.get(layer, []), (x0, y0, x1, y1))
        if not boxes:
            raise LefError(f"{where} is labelled where there is no {layer}")

        pin = found.setdefault(name, Pin(name, USES[use]))
        if pin.use != USES[use]:
            raise LefError(f"port {name} is labelled both {pin.use.lower()} and {use}")
        for box in boxes:
            other = owner.setdefault((layer, box), name)
            if other != name:
                raise LefError(f"ports {other} and {name} share the {layer} at {box}, which is a short")
        pin.shapes[layer] = sorted(set(pin.shapes.get(layer, []) + boxes))
    return list(found.values())


def obstructions(canvas, found, box):
    claimed = {(layer, shape) for pin in found for layer, shapes in pin.shapes.items() for shape in shapes}
    pinned = {layer for pin in found for layer in pin.shapes}
    result = {}
    for layer in ROUTING:
        shapes = canvas.shapes.get(layer)
        if not shapes:
            continue
        if layer in COVERED and layer not in pinned:
            result[layer] = [box]
        elif rest := [shape for shape in shapes if (layer, shape) not in claimed]:
            result[layer] = rest
    return result


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def um(value):
    return f"{value / 1000:.3f}"


def rectangles(shapes, indent):
    lines = []
    for layer in (layer for layer in ROUTING if layer in shapes):
        lines.append(f"{indent}LAYER {ROUTING[layer]} ;")
        for box in distinct(shapes[layer]):
            lines.append(f"{indent}  RECT " + " ".join(f"{um(value):>9}" for value in box) + " ;")
    return lines


def abstract(canvas, cell, source):
    """The LEF text. Shapes keep the drawn coordinates, which are the GDS's,
    and ORIGIN moves the outline's lower left corner to the placement point."""
    box = outline(canvas)
    found = pins(canvas)
    lines = [
        f"# Generated by hutch_rail.lef from the layout of {source}. Edit that and run make, not this file.",
        "# ----------------------------------------------------------------------------",
        f"# {cell}.lef : abstract of the block for placement and routing",
        "# ----------------------------------------------------------------------------",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} ;",
        f"  ORIGIN {um(-box[0])} {um(-box[1])} ;",
        f"  SIZE {um(box[2] - box[0])} BY {um(box[3] - box[1])} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in found:
        lines += [
            f"  PIN {pin.name}",
            "    DIRECTION INOUT ;",
            f"    USE {pin.use} ;",
            "    PORT",
            *rectangles(pin.shapes, "      "),
            "    END",
            f"  END {pin.name}",
        ]
    lines += ["  OBS", *rectangles(obstructions(canvas, found, box), "    "), "  END"]
    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write(target_path, out):
    """Builds the whole text before the file is opened, so that a failure writes nothing."""
    target = targets.load(target_path)
    text = abstract(layout.draw(target), target.name, shown(target_path))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    return out
