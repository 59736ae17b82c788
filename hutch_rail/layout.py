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
PAD_GAP       = 160     # gate edge to poly pad, for 0.235 um from contact to p-diffusion
PAD_BAR       = (PAD_GAP + 50, PAD_GAP + 280)   # metal1 gate bar, from the diffusion edge
BAR_REACH     = 200     # gate verticals beyond the outer bars
ROW_GAP       = 1200    # diffusion edge to the next row's diffusion
BAND_GAP      = 300     # source band to drain band

WELL_ENCLOSE  = 180     # n-well around p-diffusion or n-tap
DNWELL_RING_IN  = 1030  # n-well ring inside the deep n-well edge
DNWELL_RING_OUT = 400   # n-well ring outside the deep n-well edge
DNWELL_NWELL  = 4500    # deep n-well to an unrelated n-well

# Metal stacks: contact tile inset inside the metal that holds it
INSET = {"mcon": 60, "via1": 30, "via2": 45, "via3": 30}
SMALLEST = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320, "ndc": 170, "pdc": 170, "psc": 170,
            "nsc": 170, "pc": 170, "mimcc": 320}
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


def pad_sides(length, side):
    """Short gates take contacts on alternate ends, as their pads would clash."""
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


def fet_row(canvas, kind, x0, y0, width, length, groups, pads="auto", bands=True, verticals=True, flip=False):
    """Draws one row with its diffusion bottom at y0 and its first tap at x0.

    flip puts the source at odd strips and the only tap after the last group,
    for a single-finger device whose source lies on the right.
    """
    layers = kinds(kind)
    step = pitch(length)
    pads = pad_sides(length, pads)
    row = Row(x0, x0 + row_width(length, groups), y0, y0 + width, [], [], [], [])
    top_pads, bottom_pads = [], []

    x = x0
    if flip:
        x += TAP_WIDTH + DIFF_TAP
    else:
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
            (row.sources if (k % 2 == 0) != flip else row.drains).append(strip)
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
SUBSTRATE_GAP = 1500    # MB's gate verticals to MT's n-well ring


def array_box(rows, verticals):
    return (verticals[0][0], verticals[0][1], verticals[1][2], verticals[1][3])


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def via2_bands(canvas, rows, band, straps):
    for row in rows:
        low, high = getattr(row, band)
        for x0, x1 in straps:
            if x1 <= row.x1:
                canvas.box("via2", x0 + 25, low + 100, x1 - 25, high - 100)


def clamp(canvas, fets, x, y):
    """Draws MB with its first tap at (x, y), MT above it, and MR beside MT."""
    mt, mb, mr = fets["MT"], fets["MB"], fets["MR"]

    # lower clamp
    mb_rows, mb_verticals = fet_array(canvas, "n", x, y, mb["w"], mb["l"], mb["fingers"], PER_GROUP, GROUPS_PER_ROW)
    mb_box = array_box(mb_rows, mb_verticals)

    # upper clamp, in an island whose ring clears MB
    lift = SUBSTRATE_GAP + DNWELL_RING_OUT + DNWELL_RING_IN + ISLAND_MARGIN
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
    }


# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
# MP1 sits level with MR, so that the top net runs as one metal2 line
# through both drain bands to MT's gate. MP2's drain band meets the gate
# line to MB, and MK stands on that line beside MB. Metal3 lines in the
# channel left of the deep n-well carry the nets down to the resistors.

CHANNEL   = ["vddh", "top", "bias", "rc", "vdd"]
LINE      = 600
LINE_GAP  = 400
PAD_HIGH  = 330


def m2_pad(canvas, vertical, low):
    """A via1 pad on a gate vertical, from low upwards."""
    x0, _, x1, _ = vertical
    canvas.box("m1", x0, low, x1, low + PAD_HIGH)
    canvas.box("via1", x0, low + 30, x1, low + PAD_HIGH - 30)
    canvas.box("m2", x0 - 30, low, x1 + 30, low + PAD_HIGH)
    return (x0 - 30, low, x1 + 30, low + PAD_HIGH)


def drop(canvas, line, low, high):
    """A via2 from a metal2 wire onto a channel line."""
    x0, x1 = line
    canvas.box("m2", x0 - 50, low, x1 + 50, high)
    canvas.box("via2", x0 + 25, low, x1 - 25, high)


def drivers(canvas, fets, core):
    mp1, mp2, mk = fets["MP1"], fets["MP2"], fets["MK"]
    deep, ring = core["deep"], core["ring"]
    mr_row, mr_left = core["mr"][0], core["mr_verticals"][0]
    mt_left, mb_left = core["mt_verticals"][0], core["mb_verticals"][0]
    lines_right = deep[0] - DNWELL_RING_OUT - 600
    lines = {}
    for n, name in enumerate(reversed(CHANNEL)):
        x1 = lines_right - n * (LINE + LINE_GAP)
        lines[name] = (x1 - LINE, x1)
    channel_left = min(x0 for x0, _ in lines.values())

    # MP1, level with MR
    right = min(channel_left - 800, deep[0] - DNWELL_NWELL - WELL_ENCLOSE - 400) - 400
    mp1_width = row_width(mp1["l"], split(mp1["fingers"], PER_GROUP))
    mp1_rows, mp1_verticals = fet_array(canvas, "p", right - mp1_width, mr_row.y0, mp1["w"], mp1["l"],
                                        mp1["fingers"], PER_GROUP, GROUPS_PER_ROW)
    mp1_row = mp1_rows[0]
    well(canvas, mp1_rows)

    # MP2, below MP1
    mp2_width = row_width(mp2["l"], split(mp2["fingers"], PER_GROUP))
    gate_pad = (mb_left[3] - PAD_HIGH, mb_left[3])
    mp2_y = gate_pad[0] - snap(0.6 * mp2["w"])
    mp2_rows, mp2_verticals = fet_array(canvas, "p", right - mp2_width, mp2_y, mp2["w"], mp2["l"],
                                        mp2["fingers"], PER_GROUP, GROUPS_PER_ROW)
    mp2_row = mp2_rows[0]
    if mp2_row.y1 + 2 * WELL_ENCLOSE + 1270 + 2 * 300 > mp1_row.y0:
        raise ValueError("MP2 runs into MP1")
    well(canvas, mp2_rows)

    # MK, beside MB on the gate line
    mk_width = row_width(mk["l"], split(mk["fingers"], PER_GROUP))
    mk_y = gate_pad[1] - mk["w"] + 100
    mk_x = mb_left[0] - 1200 - mk_width
    mk_rows, mk_verticals = fet_array(canvas, "n", mk_x, mk_y, mk["w"], mk["l"], mk["fingers"], PER_GROUP, GROUPS_PER_ROW)
    mk_row = mk_rows[0]

    # top: MP1 and MR drains, MT gate, MP2 source
    low, high = mp1_row.drain_band
    canvas.box("m2", mp1_row.x1, low, mr_row.x0, high)
    mr_low, mr_high = mr_row.drain_band
    canvas.box("m2", mr_row.x0 - 400, min(low, mr_low), mr_row.x0, max(high, mr_high))
    gap = (core["mt"][0].y1, core["mt"][0].y1 + ROW_GAP)
    pad = m2_pad(canvas, mt_left, snap((gap[0] + gap[1] - PAD_HIGH) / 2))
    canvas.box("m2", mr_row.x1, pad[1], pad[2], pad[3])
    drop(canvas, lines["top"], low, high)
    low, high = mp2_row.source_band
    canvas.box("m2", mp2_row.x1, low, lines["top"][1], high)
    drop(canvas, lines["top"], low, high)

    # vddh: MP1 source
    low, high = mp1_row.source_band
    canvas.box("m2", mp1_row.x1, low, lines["vddh"][1], high)
    drop(canvas, lines["vddh"], low, high)

    # vdd: MR source
    low, high = mr_row.source_band
    canvas.box("m2", lines["vdd"][0], low, mr_row.x0, high)
    drop(canvas, lines["vdd"], low, high)

    # rc: MP1 and MR gates
    low = mr_left[1]
    right_pad = m2_pad(canvas, mp1_verticals[1], low)
    left_pad = m2_pad(canvas, mr_left, low)
    canvas.box("m2", right_pad[0], low, left_pad[2], low + PAD_HIGH)
    drop(canvas, lines["rc"], low, low + PAD_HIGH)

    # gate: MP2 and MK drains, MB gate
    pad = m2_pad(canvas, mb_left, gate_pad[0])
    canvas.box("m2", mp2_row.x1, pad[1], pad[2], pad[3])

    # bias: MP2 and MK gates
    low = mp2_verticals[1][1]
    pad = m2_pad(canvas, mp2_verticals[1], low)
    canvas.box("m2", pad[0], low, lines["bias"][1], low + PAD_HIGH)
    drop(canvas, lines["bias"], low, low + PAD_HIGH)
    low = mk_verticals[0][1]
    pad = m2_pad(canvas, mk_verticals[0], low)
    canvas.box("m2", lines["bias"][0], low, pad[2], low + PAD_HIGH)
    drop(canvas, lines["bias"], low, low + PAD_HIGH)

    return {"lines": lines, "mp1": mp1_row, "mp2": mp2_row, "mk": mk_row,
            "left": min(mp1_row.x0, mp2_row.x0) - 400}


def well(canvas, rows):
    x0 = min(r.x0 for r in rows) - 300
    x1 = max(r.x1 for r in rows) + 300
    canvas.box("nwell", x0, rows[0].y0 - 300, x1, rows[-1].y1 + 300)


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Every segment lies along x, with a 2.16 um contact head at each end, as
# the kit's generator draws res_xhigh_po. The bank is a column of segments
# over one n-well at VDD. Each resistor snakes through its own segments,
# joined by metal1 at alternate ends.

HEAD      = 2160
RES_GAP   = 1000
RES_TAP   = 600

# bank order from the top, with the side that each resistor starts on
BANK = [
    ("RT", "right"),
    ("R2", "left"),
    ("R1", "right"),
    ("RM", "right"),
]

# resistor ends (0 first, 1 last) that drop onto a channel line; an end on
# the left of the bank reaches its line through the gap below its row, so
# any segment count lands
DROPS = [
    ("RT", 0, "top"),
    ("RT", 1, "vdd"),
    ("R2", 0, "vdd"),
    ("R2", 1, "bias"),
    ("R1", 0, "vddh"),
    ("R1", 1, "rc"),
    ("RM", 1, "vdd"),
]


def resistor_segment(canvas, x, centre, width, length):
    """A segment with its left end at x; returns the metal1 centres of its two heads."""
    half = width // 2
    body = length - 160
    right = x + HEAD + body
    canvas.box("xpc", x, centre - half, x + HEAD, centre + half)
    canvas.box("xres", x + HEAD, centre - half, right, centre + half)
    canvas.box("xpc", right, centre - half, right + HEAD, centre + half)
    canvas.box("mcon", x + 90, centre - half + 80, x + HEAD - 85, centre + half - 80)
    canvas.box("mcon", right + 85, centre - half + 80, right + HEAD - 90, centre + half - 80)
    canvas.box("m1", x + 30, centre - half + 50, x + HEAD - 25, centre + half - 50)
    canvas.box("m1", right + 25, centre - half + 50, right + HEAD - 30, centre + half - 50)
    return (x + HEAD // 2, centre), (right + HEAD // 2, centre)


def head_pad(canvas, head, reach):
    """A via1 pad on a head, with a metal2 stub out to x = reach."""
    x, y = head
    canvas.box("m1", x - 300, y - 200, x + 300, y + 200)
    canvas.box("via1", x - 270, y - 170, x + 270, y + 170)
    canvas.box("m2", min(x - 300, reach), y - 200, max(x + 300, reach), y + 200)
    return (y - 200, y + 200)


def gap_pad(canvas, head, reach, gap):
    """A via1 pad on a left head, with metal2 down into the gap below its
    row at y = gap and out along the gap to x = reach, clear of the row's
    right head."""
    x, y = head
    canvas.box("m1", x - 300, y - 200, x + 300, y + 200)
    canvas.box("via1", x - 270, y - 170, x + 270, y + 170)
    canvas.box("m2", x - 300, gap - 200, x + 300, y + 200)
    canvas.box("m2", x - 300, gap - 200, max(x + 300, reach), gap + 200)
    return (gap - 200, gap + 200)


def jumper(canvas, upper, lower):
    x = upper[0]
    canvas.box("m1", x - 200, lower[1], x + 200, upper[1])


def resistor_bank(canvas, resistors, x, top):
    """The resistors of BANK downwards from top; returns the first and last head of each."""
    pitch_y = max(r["w"] for r in resistors.values()) + RES_GAP
    longest = max(2 * HEAD + r["l"] - 160 for r in resistors.values())
    well_box = [x - 1000, None, x + longest + 1000, top]

    # n-tap strip along the top
    tap_low = top - 300 - TAP_WIDTH
    tap_x = (x - 600, x + longest + 600)
    canvas.box("nsd", tap_x[0], tap_low, tap_x[1], tap_low + TAP_WIDTH)
    canvas.box("nsc", tap_x[0] + 120, tap_low + 120, tap_x[1] - 120, tap_low + 290)
    canvas.box("li", tap_x[0] + 40, tap_low + 120, tap_x[1] - 40, tap_low + 290)
    canvas.box("mcon", tap_x[0] + 120, tap_low + 120, tap_x[1] - 120, tap_low + 290)
    canvas.box("m1", tap_x[0] + 60, tap_low + 60, tap_x[1] - 60, tap_low + TAP_WIDTH - 60)

    centre = tap_low - RES_TAP - pitch_y // 2
    ends = {}
    for name, start in BANK:
        size = resistors[name]
        heads = []
        for n in range(size["segments"]):
            left, right = resistor_segment(canvas, x, centre, size["w"], size["l"])
            heads.append((right, left) if (n % 2 == 0) == (start == "right") else (left, right))
            centre -= pitch_y
        for (_, out), (into, _) in zip(heads, heads[1:]):
            jumper(canvas, out, into)
        ends[name] = (heads[0][0], heads[-1][1])
    well_box[1] = centre + pitch_y // 2 - 1000
    canvas.box("nwell", *well_box)
    return ends, (tap_x[0] + 60, tap_low + 60, tap_x[1] - 60, tap_low + TAP_WIDTH - 60), well_box


# ----------------------------------------------------------------------------
# Bias ladder
# ----------------------------------------------------------------------------
# MS1 to MS4 stand in a line from right to left, each in its own n-well
# with its tap on the source side. Metal1 under each device joins its
# source and tap to the drain of the device on its right.

LADDER_WELL = 300


def ladder(canvas, ms, right, y0):
    """Returns the metal1 line ends: VDD_H on the right, cmid and VSS, and the left edge."""
    span = 2 * DIFF_CONTACT + CONTACT + pitch(ms["l"]) + DIFF_TAP + TAP_WIDTH
    step = span + 2 * LADDER_WELL + 1270
    rows = []
    for n in range(4):
        x0 = right - span - n * step - (TAP_WIDTH + DIFF_TAP)
        row = fet_row(canvas, "p", x0, y0, ms["w"], ms["l"], [1], pads="top", bands=False, verticals=False, flip=True)
        rows.append(row)
        diff_left = x0 + TAP_WIDTH + DIFF_TAP
        canvas.box("nwell", diff_left - LADDER_WELL, y0 - LADDER_WELL, row.taps[0][2] + 45 + LADDER_WELL,
                   y0 + ms["w"] + LADDER_WELL)

        # diode connection
        drain, bar = row.drains[0], row.bars[0]
        canvas.box("m1", drain[0], drain[1], drain[2], bar[3])
        canvas.box("m1", drain[0], bar[1], bar[2], bar[3])

    low, high = y0 - 400, y0 - 140
    joins = {}
    for n, row in enumerate(rows):
        source, tap = row.sources[0], row.taps[0]
        canvas.box("m1", source[0], low, source[2], source[1])
        canvas.box("m1", tap[0], low, tap[2], tap[1])
        if n == 0:
            end = tap[2] + 1500
        else:
            drain = rows[n - 1].drains[0]
            canvas.box("m1", drain[0], low, drain[2], drain[1])
            end = drain[2]
        canvas.box("m1", source[0], low, end, high)
        joins[n] = (source[0], end)
    vss = rows[3].drains[0]
    return {"vddh": (joins[0][1], low, high), "cmid": (joins[2], low, high), "vss": vss,
            "left": rows[3].drains[0][0] - 1000}


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

MIM_METAL3 = 200
MIM_CONTACT = 200


def mim(canvas, x, y, width, length, margins=(0, 0, 0, 0)):
    """A MiM capacitor with its plate's lower left corner at (x, y); margins widen the metal3 plate."""
    canvas.box("mimcap", x, y, x + width, y + length)
    canvas.box("mimcc", x + MIM_CONTACT, y + MIM_CONTACT, x + width - MIM_CONTACT, y + length - MIM_CONTACT)
    top = (x + MIM_CONTACT - 5, y + MIM_CONTACT - 5, x + width - MIM_CONTACT + 5, y + length - MIM_CONTACT + 5)
    canvas.box("m4", *top)
    left, bottom, right, upper = margins
    plate = (x - MIM_METAL3 - left, y - MIM_METAL3 - bottom, x + width + MIM_METAL3 + right, y + length + MIM_METAL3 + upper)
    canvas.box("m3", *plate)
    return top, plate


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

GUARD_CLEAR = 1500


def sizes(target):
    fets = {name: {key: (nm(value) if key != "fingers" else value) for key, value in size.items()}
            for name, size in target.fets.items()}
    resistors = {name: {key: (nm(value) if key != "segments" else value) for key, value in size.items()}
                 for name, size in target.resistors.items()}
    capacitors = {name: {key: nm(value) for key, value in size.items()} for name, size in target.capacitors.items()}
    return fets, resistors, capacitors


def draw(target):
    canvas = Canvas()
    fets, resistors, capacitors = sizes(target)
    core = clamp(canvas, fets, 0, 0)
    left = drivers(canvas, fets, core)
    lines = left["lines"]
    reach = {name: [] for name in lines}

    # resistors below MP2
    bank_top = left["mp2"].y0 - 300 - 1270
    longest = max(2 * HEAD + r["l"] - 160 for r in resistors.values())
    bank_x = min(x0 for x0, _ in lines.values()) - 1500 - longest - 1000
    ends, tap, bank_well = resistor_bank(canvas, resistors, bank_x, bank_top)
    pitch_y = max(r["w"] for r in resistors.values()) + RES_GAP
    for name, end, line in DROPS:
        head = ends[name][end]
        if head[0] <= bank_x + HEAD:
            # a left head: its row's right head may carry a pad of its own
            low, high = gap_pad(canvas, head, lines[line][1], head[1] - pitch_y // 2)
        else:
            low, high = head_pad(canvas, head, lines[line][1])
        drop(canvas, lines[line], low, high)
        reach[line].append(low)

    # VDD: the well tap
    low = tap[1]
    canvas.box("via1", tap[2] - 600, low + 15, tap[2] - 30, tap[3] - 15)
    canvas.box("m2", tap[2] - 600, low, lines["vdd"][1], tap[3])
    drop(canvas, lines["vdd"], low, tap[3])
    reach["vdd"].append(low)

    # mid: RM's first head to the drain band of MB's lowest row, which the B straps feed
    row = core["mb"][0]
    low, high = row.drain_band
    x, y = ends["RM"][0]
    jog = row.x0 - 1000
    head_pad(canvas, (x, y), jog + 400)
    canvas.box("m2", jog, y - 200, jog + 400, high)
    canvas.box("m2", jog, low, row.x0, high)

    # rc: the line reaches down to C1's strip
    rc_strip = (bank_well[1] + 1000, bank_well[1] + 2000)
    reach["rc"].append(rc_strip[0])

    # bias ladder below the resistors
    # the stack devices' fingers are drawn as one finger of their whole width,
    # which the netlist's parallel fingers match
    ms = {**fets["MS"], "w": fets["MS"]["w"] * fets["MS"]["fingers"], "fingers": 1}
    ladder_y = bank_well[1] - 1270 - LADDER_WELL - ms["w"]
    rungs = ladder(canvas, ms, lines["vddh"][0] - 2000, ladder_y)
    x_end, low, high = rungs["vddh"]
    line = lines["vddh"]
    canvas.box("m1", x_end - 400, low, line[1], high + 140)
    stack(canvas, line[0], low, line[1], high + 140, "m1", "m3")
    reach["vddh"].append(low)

    lines_top = max(core["mr"][0].y1, left["mp1"].y1)
    for name, (x0, x1) in lines.items():
        bottom = min(reach[name]) - 200 if reach[name] else left["mk"].y0
        canvas.box("m3", x0, bottom, x1, lines_top)

    # MiMs left of the drivers, C1 beside them
    c1, c2 = capacitors["C1"], capacitors["C2"]
    driver_left = min(bank_well[0], rungs["left"], left["left"])
    c1_x = driver_left - 1500 - MIM_METAL3 - c1["w"]
    c1_y = rungs["cmid"][1] - 1000
    landing = 2000
    c1_top, c1_plate = mim(canvas, c1_x, c1_y, c1["w"], c1["l"], (landing, 0, 0, 0))
    c2_x = c1_plate[0] - 1400 - MIM_METAL3 - c2["w"]
    c2_top, c2_plate = mim(canvas, c2_x, c1_y, c2["w"], c2["l"])

    # rc: C1's top plate to the rc line
    strip = (c1_top[2] - 10, rc_strip[0], lines["rc"][1], rc_strip[1])
    canvas.box("m4", *strip)
    canvas.box("via3", lines["rc"][0] + 30, strip[1] + 30, lines["rc"][1] - 30, strip[3] - 30)

    # cmid: ladder, C1's plate and C2's top plate
    (x0, x1), low, high = rungs["cmid"]
    middle = snap((x0 + x1) / 2)
    stack(canvas, middle - 200, low - 70, middle + 200, high + 70, "m1", "m3")
    canvas.box("m3", c1_plate[2] - 10, low - 70, middle + 200, high + 70)
    canvas.box("m4", c2_top[2] - 10, c2_top[1], c1_plate[0] + landing - 200, c2_top[3])
    canvas.box("via3", c1_plate[0] + 300, c2_top[1] + 30, c1_plate[0] + landing - 500, c2_top[3] - 30)

    # VDD_H: the upper plate reaches the vddh line
    upper = core["upper"]
    canvas.box("m4", lines["vddh"][0] - 200, upper[1], upper[0], upper[3])
    canvas.box("via3", lines["vddh"][0] + 30, upper[1] + 100, lines["vddh"][1] - 30, core["mr"][0].y1 - 100)

    # VSS: MK's source through the lower plate
    lower = core["lower"]
    mk = left["mk"]
    canvas.box("m4", mk.x0 - 400, lower[1], lower[0], lower[3])
    band = mk.source_band
    stack(canvas, mk.x0 + 400, band[0], mk.x1 - 400, band[1], "m2", "m4")

    # guard ring round the whole block
    inner = canvas.extent(("nwell", "dnwell", "ndiff", "pdiff", "psd", "nsd", "poly", "xpc", "m1", "m2", "mimcap"))
    guard = grown(inner, GUARD_CLEAR + TAP_WIDTH // 2)
    tap_ring(canvas, "p", *guard)

    # VSS: guard ring to C2's plate, MS4 and the lower plate
    canvas.box("m3", c2_plate[0], guard[1] - 200, c2_plate[2], c2_plate[1] + 10)
    stack(canvas, c2_plate[0] + 1000, guard[1] - 200, c2_plate[2] - 1000, guard[1] + 200, "m1", "m3")
    vss = rungs["vss"]
    canvas.box("m1", vss[0], guard[1], vss[2], vss[3])
    canvas.box("m4", lower[2], lower[1], guard[2] + 200, lower[3])
    stack(canvas, guard[2] - 200, lower[1] + 1000, guard[2] + 200, lower[3] - 1000, "m1", "m4")

    canvas.port("VDD_H", "m4", *upper, "power")
    canvas.port("VSS", "m4", *lower, "ground")
    vdd = lines["vdd"]
    canvas.port("VDD", "m3", vdd[0], lines_top - 2000, vdd[1], lines_top, "power")
    return canvas


def write(target_path, tcl_path, gds_path):
    target = targets.load(target_path)
    tcl_path, gds_path = Path(tcl_path).resolve(), Path(gds_path).resolve()
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    canvas = draw(target)
    tcl_path.write_text(canvas.tcl(target.name, gds_path))
    return tcl_path
