# ----------------------------------------------------------------------------
# canvas.py : drawing rules, grid and the Canvas of boxes
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field

GRID = 5

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# All lengths are in nm. Most values follow the kit's Magic device
# generator, so that its drawn devices and these agree.

CONTACT       = 170     # licon and mcon
CONTACT_GATE  = 80      # diffusion contact to gate
DIFF_CONTACT  = 60      # diffusion around its contact
DIFF_TAP      = 270     # diffusion to tap
TAP_WIDTH     = 410     # tap column, contact plus 0.12 um each side
STRIP         = 260     # metal1 over a diffusion contact column
PAD           = 330     # poly pad around a gate contact
PAD_GAP       = 160     # gate edge to poly pad, for 0.235 um from contact to p-diffusion
PAD_BAR       = (PAD_GAP + 50, PAD_GAP + 280)   # metal1 gate bar, from the diffusion edge
BAR_REACH     = 200     # gate verticals beyond the outer bars
ROW_GAP       = 1200    # diffusion edge to the next row's diffusion
BAND_GAP      = 300     # source band to drain band

WELL_ENCLOSE  = 180     # n-well around p-diffusion or n-tap
DNWELL_RING_IN  = 1030  # n-well ring inside the deep n-well edge
DNWELL_RING_OUT = 400   # n-well ring outside the deep n-well edge
DNWELL_NWELL  = 4500    # deep n-well to an unrelated n-well

SMALLEST = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320, "ndc": 170, "pdc": 170, "psc": 170,
            "nsc": 170, "pc": 170, "mimcc": 320}

# Magic paints in this order, so that contacts land on their residues
ORDER = [
    "dnwell", "nwell",
    "ndiff", "pdiff", "psd", "nsd", "poly", "nfet", "pfet", "xres", "xpc",
    "ndc", "pdc", "psc", "nsc", "pc",
    "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3",
    "mimcap", "mimcc", "m4",
]


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(um):
    return snap(um * 1000)


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def sizes(target):
    """The target's fet, resistor and capacitor sizes in nm, counts left as they are."""
    fets = {name: {key: (nm(value) if key != "fingers" else value) for key, value in size.items()}
            for name, size in target.fets.items()}
    resistors = {name: {key: (nm(value) if key != "segments" else value) for key, value in size.items()}
                 for name, size in target.resistors.items()}
    capacitors = {name: {key: nm(value) for key, value in size.items()} for name, size in target.capacitors.items()}
    return fets, resistors, capacitors


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

@dataclass
class Canvas:
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    labels: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if layer not in ORDER:
            raise ValueError(f"unknown layer {layer}")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box at {x0} {y0} {x1} {y1}")
        # Magic writes no cut into a contact tile below its least size, and says nothing.
        if min(x1 - x0, y1 - y0) < SMALLEST.get(layer, 0):
            raise ValueError(f"{layer} box at {x0} {y0} {x1} {y1} is too small for a cut")
        self.shapes[layer].append((x0, y0, x1, y1))

    def ring(self, layer, x0, y0, x1, y1, width, corners=True):
        """Four sides of width inside the outline; corners=False leaves them open."""
        trim = 0 if corners else width + 300
        self.box(layer, x0 + trim, y0, x1 - trim, y0 + width)
        self.box(layer, x0 + trim, y1 - width, x1 - trim, y1)
        self.box(layer, x0, y0 + width + (trim and 300), x0 + width, y1 - width - (trim and 300))
        self.box(layer, x1 - width, y0 + width + (trim and 300), x1, y1 - width - (trim and 300))

    def port(self, name, layer, x0, y0, x1, y1, use):
        self.labels.append((name, layer, snap(x0), snap(y0), snap(x1), snap(y1), use))

    def extent(self, layers=None):
        boxes = [b for layer, found in self.shapes.items() if layers is None or layer in layers for b in found]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def tcl(self, cell, gds):
        lines = [
            "drc off",
            "units internal",
            "snap internal",
            f"cellname rename (UNNAMED) {cell}",
            f"load {cell}",
            "tech unlock *",
        ]
        for layer in ORDER:
            for x0, y0, x1, y1 in self.shapes.get(layer, []):
                lines.append(f"box values {x0 // GRID} {y0 // GRID} {x1 // GRID} {y1 // GRID}; paint {layer}")
        for index, (name, layer, x0, y0, x1, y1, use) in enumerate(self.labels, 1):
            lines += [
                f"box values {x0 // GRID} {y0 // GRID} {x1 // GRID} {y1 // GRID}",
                f"label {name} c {layer}",
                f"port make {index}",
                f"port use {use}",
                "port class inout",
            ]
        lines += [
            "select top cell",
            f"gds write {gds}",
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"
