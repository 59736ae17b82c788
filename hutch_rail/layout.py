# ----------------------------------------------------------------------------
# layout.py : Magic Tcl that draws a block's layout
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import target as targets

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
PAD_GAP       = 110     # gate edge to poly pad
PAD_BAR       = (160, 390)   # metal1 gate bar, from the diffusion edge
BAR_REACH     = 200     # gate verticals beyond the outer bars
VERTICAL_GAP  = 140     # tap column to gate vertical, less the strip inset
ROW_GAP       = 1100    # diffusion edge to the next row's diffusion
BAND_GAP      = 300     # source band to drain band

WELL_DIFF     = 340     # n-well to n-diffusion
WELL_ENCLOSE  = 180     # n-well around p-diffusion or n-tap
DNWELL_RING_IN  = 1030  # n-well ring inside the deep n-well edge
DNWELL_RING_OUT = 400   # n-well ring outside the deep n-well edge
DNWELL_NWELL  = 4500    # deep n-well to an unrelated n-well

# Metal stacks: contact tile inset inside the metal that holds it
INSET = {"mcon": 60, "via1": 30, "via2": 45, "via3": 30}
SMALLEST = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}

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

    def extent(self):
        boxes = [b for layer, found in self.shapes.items() for b in found]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def tcl(self, cell, gds):
        lines = [
            "drc off",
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


# ----------------------------------------------------------------------------
# Metal stacks
# ----------------------------------------------------------------------------

def stack(canvas, x0, y0, x1, y1, low, high):
    """Metal on every layer from low to high over the box, with a contact array between each pair."""
    layers = METALS[METALS.index(low): METALS.index(high) + 1]
    for layer in layers:
        canvas.box(layer, x0, y0, x1, y1)
    for lower, upper in zip(layers, layers[1:]):
        cut = CUTS[lower, upper]
        inset = INSET[cut]
        if min(x1 - x0, y1 - y0) - 2 * inset < SMALLEST[cut]:
            raise ValueError(f"{cut} does not fit in {x1 - x0} x {y1 - y0}")
        canvas.box(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def contact_pad(canvas, cx, cy, low, high, size=380):
    half = size // 2
    stack(canvas, cx - half, cy - half, cx + half, cy + half, low, high)


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# A row is a line of finger groups of one device, with a tap column before,
# between and after the groups. Strips with even index are sources and
# strips with odd index are drains. Every tap is tied to the source, which
# is the bulk of every device of this block.

@dataclass
class Row:
    x0: int
    x1: int
    y0: int
    y1: int
    sources: list
    drains: list
    taps: list
    bars: list
    source_band: tuple = None
    drain_band: tuple = None


def kinds(kind):
    if kind == "n":
        return {"diff": "ndiff", "fet": "nfet", "contact": "ndc", "tap": "psd", "tap_contact": "psc"}
    return {"diff": "pdiff", "fet": "pfet", "contact": "pdc", "tap": "nsd", "tap_contact": "nsc"}


def pitch(length):
    return length + CONTACT + 2 * CONTACT_GATE


def group_width(length, fingers):
    return 2 * DIFF_CONTACT + CONTACT + fingers * pitch(length)


def row_width(length, groups):
    return TAP_WIDTH + sum(2 * DIFF_TAP + group_width(length, n) + TAP_WIDTH for n in groups)


def pad_sides(length, fingers_seen, side):
    if side != "auto":
        return side
    return "alternate" if length < 260 else "both"


def tap_column(canvas, layers, x, y0, height):
    canvas.box(layers["tap"], x, y0, x + TAP_WIDTH, y0 + height)
    inner = (x + 120, y0 + DIFF_CONTACT, x + TAP_WIDTH - 120, y0 + height - DIFF_CONTACT)
    canvas.box(layers["tap_contact"], *inner)
    canvas.box("li", inner[0], inner[1] - 80, inner[2], inner[3] + 80)
    canvas.box("mcon", *inner)
    middle = x + TAP_WIDTH // 2
    return (middle - STRIP // 2, y0, middle + STRIP // 2, y0 + height)


def fet_row(canvas, kind, x0, y0, width, length, groups, pads="auto", bands=True, verticals=True):
    """Draws one row with its diffusion bottom at y0 and its first tap at x0."""
    layers = kinds(kind)
    step = pitch(length)
    pads = pad_sides(length, 0, pads)
    row = Row(x0, x0 + row_width(length, groups), y0, y0 + width, [], [], [], [])
    top_pads, bottom_pads = [], []

    x = x0
    row.taps.append(tap_column(canvas, layers, x, y0, width))
    x += TAP_WIDTH + DIFF_TAP
    for count in groups:
        right = x + group_width(length, count)
        canvas.box(layers["diff"], x, y0, right, y0 + width)
        for k in range(count + 1):
            left = x + DIFF_CONTACT + k * step
            canvas.box(layers["contact"], left, y0 + DIFF_CONTACT, left + CONTACT, y0 + width - DIFF_CONTACT)
            canvas.box("li", left, y0 + DIFF_CONTACT - 80, left + CONTACT, y0 + width - DIFF_CONTACT + 80)
            canvas.box("mcon", left, y0 + DIFF_CONTACT, left + CONTACT, y0 + width - DIFF_CONTACT)
            middle = left + CONTACT // 2
            strip = (middle - STRIP // 2, y0, middle + STRIP // 2, y0 + width)
            canvas.box("m1", *strip)
            (row.sources if k % 2 == 0 else row.drains).append(strip)
        for j in range(count):
            gate = x + DIFF_CONTACT + CONTACT + CONTACT_GATE + j * step
            canvas.box(layers["fet"], gate, y0, gate + length, y0 + width)
            centre = gate + length // 2
            up = pads == "both" or pads == "top" or (pads == "alternate" and j % 2 == 1)
            down = pads == "both" or pads == "bottom" or (pads == "alternate" and j % 2 == 0)
            half = max(PAD, length) // 2
            if up:
                canvas.box("poly", gate, y0 + width, gate + length, y0 + width + PAD_GAP)
                canvas.box("poly", centre - half, y0 + width + PAD_GAP, centre + half, y0 + width + PAD_GAP + PAD)
                top_pads.append(centre)
            else:
                canvas.box("poly", gate, y0 + width, gate + length, y0 + width + 130)
            if down:
                canvas.box("poly", gate, y0 - PAD_GAP, gate + length, y0)
                canvas.box("poly", centre - half, y0 - PAD_GAP - PAD, centre + half, y0 - PAD_GAP)
                bottom_pads.append(centre)
            else:
                canvas.box("poly", gate, y0 - 130, gate + length, y0)
        x = right + DIFF_TAP
        row.taps.append(tap_column(canvas, layers, x, y0, width))
        x += TAP_WIDTH + DIFF_TAP

    # gate bars
    low, high = PAD_BAR
    reach = (row.x0 - 400, row.x1 + 400) if verticals else None
    for centres, sign in ((top_pads, 1), (bottom_pads, -1)):
        if not centres:
            continue
        edge = y0 + width if sign > 0 else y0
        contact = sorted((edge + sign * (PAD_GAP + 80), edge + sign * (PAD_GAP + 80 + CONTACT)))
        bar = sorted((edge + sign * low, edge + sign * high))
        for centre in centres:
            canvas.box("pc", centre - 85, contact[0], centre + 85, contact[1])
            canvas.box("mcon", centre - 85, contact[0], centre + 85, contact[1])
        canvas.box("li", min(centres) - 165, contact[0], max(centres) + 165, contact[1])
        left, right = reach if reach else (min(centres) - 145, max(centres) + 145)
        canvas.box("m1", left, bar[0], right, bar[1])
        row.bars.append((left, bar[0], right, bar[1]))

    # source and drain bands
    for tap in row.taps:
        canvas.box("m1", *tap)
    if bands:
        middle = y0 + snap(width / 2)
        row.source_band = (y0, middle - BAND_GAP // 2)
        row.drain_band = (middle + BAND_GAP // 2, y0 + width)
        for strips, band in ((row.sources + row.taps, row.source_band), (row.drains, row.drain_band)):
            canvas.box("m2", row.x0, band[0], row.x1, band[1])
            for strip in strips:
                canvas.box("via1", strip[0], band[0] + 60, strip[2], band[1] - 60)
    return row


def fet_array(canvas, kind, x0, y0, width, length, fingers, per_group, per_row):
    """Rows of finger groups stacked upwards from y0, with gate verticals at both ends."""
    counts = split(fingers, per_group)
    rows = []
    y = y0
    for start in range(0, len(counts), per_row):
        rows.append(fet_row(canvas, kind, x0, y, width, length, counts[start:start + per_row]))
        y += width + ROW_GAP
    right = max(row.x1 for row in rows)
    bottom = rows[0].y0 - PAD_BAR[1] - BAR_REACH
    top = rows[-1].y1 + PAD_BAR[1] + BAR_REACH
    verticals = [(x0 - 400, bottom, x0 - 140, top), (right + 140, bottom, right + 400, top)]
    for vertical in verticals:
        canvas.box("m1", *vertical)
    return rows, verticals


def split(total, size):
    """Groups of at most size fingers, as even as the count allows."""
    count = -(-total // size)
    base, extra = divmod(total, count)
    return [base + (1 if n < extra else 0) for n in range(count)]


# ----------------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------------

def tap_ring(canvas, kind, x0, y0, x1, y1, metal=400):
    """A tap ring whose centre line is the given outline, with metal1 over it."""
    tap, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    half = TAP_WIDTH // 2
    canvas.ring(tap, x0 - half, y0 - half, x1 + half, y1 + half, TAP_WIDTH)
    canvas.ring(contact, x0 - 85, y0 - 85, x1 + 85, y1 + 85, CONTACT, corners=False)
    canvas.ring("li", x0 - 85, y0 - 85, x1 + 85, y1 + 85, CONTACT)
    canvas.ring("mcon", x0 - 85, y0 - 85, x1 + 85, y1 + 85, CONTACT, corners=False)
    canvas.ring("m1", x0 - metal // 2, y0 - metal // 2, x1 + metal // 2, y1 + metal // 2, metal)


def isolation(canvas, islands):
    """One deep n-well around side-by-side p-well islands, with an n-well ring and walls."""
    x0 = min(i[0] for i in islands) - DNWELL_RING_IN
    y0 = min(i[1] for i in islands) - DNWELL_RING_IN
    x1 = max(i[2] for i in islands) + DNWELL_RING_IN
    y1 = max(i[3] for i in islands) + DNWELL_RING_IN
    canvas.box("dnwell", x0, y0, x1, y1)
    outer = (x0 - DNWELL_RING_OUT, y0 - DNWELL_RING_OUT, x1 + DNWELL_RING_OUT, y1 + DNWELL_RING_OUT)
    canvas.ring("nwell", *outer, DNWELL_RING_IN + DNWELL_RING_OUT)
    ordered = sorted(islands)
    for left, right in zip(ordered, ordered[1:]):
        canvas.box("nwell", left[2], y0, right[0], y1)
    middle = (DNWELL_RING_IN - DNWELL_RING_OUT) // 2
    centre = (x0 + middle, y0 + middle, x1 - middle, y1 - middle)
    tap_ring(canvas, "n", *centre)
    return (x0, y0, x1, y1), centre


# ----------------------------------------------------------------------------
# Clamp
# ----------------------------------------------------------------------------
# MT above MB, both as rows of finger groups at the same x. Metal3 straps
# run down over both arrays: the A straps carry VDD_H over MT and VSS over
# MB, and the B straps carry mid from MT's sources to MB's drains. A metal4
# plate over each array joins its A straps and carries the port label.

STRAP         = 2600
STRAP_GAP     = 440
PER_GROUP     = 10
GROUPS_PER_ROW = 10
ISLAND_MARGIN = 300


def array_box(rows, verticals):
    return (verticals[0][0], verticals[0][1], verticals[1][2], verticals[1][3])


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def rows_height(width, count):
    return count * width + (count - 1) * ROW_GAP


def via2_bands(canvas, rows, band, straps):
    for row in rows:
        low, high = getattr(row, band)
        for x0, x1 in straps:
            canvas.box("via2", x0 + 25, low + 100, x1 - 25, high - 100)


def clamp(canvas, fets, x, y):
    """Draws MB with its first tap at (x, y), MT above it, and MR beside MT."""
    mt, mb, mr = fets["MT"], fets["MB"], fets["MR"]

    # lower clamp
    mb_rows, mb_verticals = fet_array(canvas, "n", x, y, mb["w"], mb["l"], mb["fingers"], PER_GROUP, GROUPS_PER_ROW)
    mb_box = array_box(mb_rows, mb_verticals)

    # upper clamp, in an island whose ring clears MB
    lift = ISLAND_MARGIN + DNWELL_RING_IN + DNWELL_RING_OUT + 1500 + PAD_BAR[1] + BAR_REACH
    mt_y = mb_box[3] + lift + PAD_BAR[1] + BAR_REACH
    mt_rows, mt_verticals = fet_array(canvas, "n", x, mt_y, mt["w"], mt["l"], mt["fingers"], PER_GROUP, GROUPS_PER_ROW)
    mt_box = array_box(mt_rows, mt_verticals)
    mt_island = grown(mt_box, ISLAND_MARGIN)

    # release device, in its own island left of MT
    gap_centre = mt_rows[0].y1 + ROW_GAP // 2
    mr_y = snap(gap_centre - 0.75 * mr["w"])
    mr_width = row_width(mr["l"], split(mr["fingers"], PER_GROUP)) + 800
    wall = DNWELL_RING_IN + DNWELL_RING_OUT
    mr_x = mt_island[0] - wall - ISLAND_MARGIN - mr_width + 400
    mr_rows, mr_verticals = fet_array(canvas, "n", mr_x, mr_y, mr["w"], mr["l"], mr["fingers"], PER_GROUP, GROUPS_PER_ROW)
    mr_box = array_box(mr_rows, mr_verticals)
    mr_island = (mr_box[0] - ISLAND_MARGIN, mt_island[1], mt_island[0] - wall, mt_island[3])
    if mr_box[1] - ISLAND_MARGIN < mt_island[1] or mr_box[3] + ISLAND_MARGIN > mt_island[3]:
        raise ValueError("MR does not fit beside MT")
    deep, ring = isolation(canvas, [mr_island, mt_island])

    # straps over both arrays
    left, right = mt_rows[0].x0, max(r.x1 for r in mt_rows + mb_rows)
    count = max(2, (right - left + STRAP_GAP) // (STRAP + STRAP_GAP))
    count += count % 2
    step = (right - left + STRAP_GAP) / count
    straps = [(snap(left + n * step), snap(left + n * step + step - STRAP_GAP)) for n in range(count)]
    a_straps, b_straps = straps[0::2], straps[1::2]
    top_a = (ring[1] - 200, ring[3] + 200)
    bottom_a = (mb_rows[0].y0, ring[1] - 200 - 400)
    for x0, x1 in a_straps:
        canvas.box("m3", x0, top_a[0], x1, top_a[1])
        canvas.box("m3", x0, bottom_a[0], x1, bottom_a[1])
        for edge in (ring[1], ring[3]):
            stack(canvas, x0, edge - 200, x1, edge + 200, "m1", "m3")
    for x0, x1 in b_straps:
        canvas.box("m3", x0, mb_rows[0].y0, x1, mt_rows[-1].y1)
    via2_bands(canvas, mt_rows, "drain_band", a_straps)
    via2_bands(canvas, mt_rows, "source_band", b_straps)
    via2_bands(canvas, mb_rows, "drain_band", b_straps)
    via2_bands(canvas, mb_rows, "source_band", a_straps)

    # metal4 plates
    upper = (left, top_a[0], right, top_a[1])
    lower = (left, bottom_a[0], right, bottom_a[1])
    for plate in (upper, lower):
        canvas.box("m4", *plate)
        for x0, x1 in a_straps:
            canvas.box("via3", x0 + 30, plate[1] + 30, x1 - 30, plate[3] - 30)

    return {
        "mt": mt_rows, "mb": mb_rows, "mr": mr_rows,
        "mt_verticals": mt_verticals, "mb_verticals": mb_verticals, "mr_verticals": mr_verticals,
        "deep": deep, "ring": ring, "upper": upper, "lower": lower,
        "box": (deep[0] - DNWELL_RING_OUT, mb_box[1], deep[2] + DNWELL_RING_OUT, deep[3] + DNWELL_RING_OUT),
    }


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def sizes(target):
    fets = {name: {key: (nm(value) if key != "fingers" else value) for key, value in size.items()}
            for name, size in target.fets.items()}
    return fets


def draw(target):
    canvas = Canvas()
    fets = sizes(target)
    core = clamp(canvas, fets, 0, 0)
    canvas.port("VDD_H", "m4", *core["upper"], "power")
    canvas.port("VSS", "m4", *core["lower"], "ground")
    return canvas


def write(target_path, tcl_path, gds_path):
    target = targets.load(target_path)
    tcl_path, gds_path = Path(tcl_path).resolve(), Path(gds_path).resolve()
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    canvas = draw(target)
    tcl_path.write_text(canvas.tcl(target.name, gds_path))
    return tcl_path
