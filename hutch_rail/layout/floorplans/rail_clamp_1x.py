# ----------------------------------------------------------------------------
# rail_clamp_1x.py : floorplan of the 1.8 V RC rail clamp
# ----------------------------------------------------------------------------

from ..buses import PAD_HIGH, channel, m2_pad, plate, stack, straps, tie, via2_bands
from ..canvas import ROW_GAP, Canvas, sizes, snap
from ..capacitors import MIM_METAL3, mim
from ..fets import fet_array
from ..resistors import bank_drops, bank_pitch, snake
from ..rings import guard_ring, well

PER_GROUP      = 10
GROUPS_PER_ROW = 10

# ----------------------------------------------------------------------------
# Clamp
# ----------------------------------------------------------------------------
# MN as rows of finger groups, with metal3 straps down over every row. The
# even straps take the sources and the odd straps the drains. A metal4
# plate over the lower rows joins the source straps to VSS, and one over
# the upper rows joins the drain straps to VDD.

STRAP     = 2600
STRAP_GAP = 440
PLATE_GAP = 400


def clamp(canvas, mn, x, y):
    rows, verticals = fet_array(canvas, "n", x, y, mn["w"], mn["l"], mn["fingers"], PER_GROUP, GROUPS_PER_ROW)
    left, right = rows[0].x0, max(row.x1 for row in rows)

    # straps
    spans = straps(left, right, STRAP, STRAP_GAP)
    sources, drains = spans[0::2], spans[1::2]
    for x0, x1 in spans:
        canvas.box("m3", x0, rows[0].y0, x1, rows[-1].y1)
    via2_bands(canvas, rows, "source_band", sources)
    via2_bands(canvas, rows, "drain_band", drains)

    # plates, split in the row gap nearest the middle
    if len(rows) > 1:
        split = rows[len(rows) // 2 - 1].y1 + ROW_GAP // 2
    else:
        split = snap((rows[0].y0 + rows[0].y1) / 2)
    lower = (left, rows[0].y0, right, split - PLATE_GAP // 2)
    upper = (left, split + PLATE_GAP // 2, right, rows[-1].y1)
    plate(canvas, lower, sources)
    plate(canvas, upper, drains)
    return {"rows": rows, "verticals": verticals, "lower": lower, "upper": upper}


# ----------------------------------------------------------------------------
# Inverter chain
# ----------------------------------------------------------------------------
# The six devices stand in one column above MN, from the bottom up, each
# at the clamp's left edge. Their bands and gate pads run left in metal2
# to the metal3 channel lines, so no wire crosses another device. The
# pfets share one n-well at VDD.

# device, kind, source line, drain line and gate line
CHAIN = [
    ("MG",  "n", "vss", "gate", "rc"),
    ("MN3", "n", "vss", "gate", "n2"),
    ("MN2", "n", "vss", "n2",   "n1"),
    ("MN1", "n", "vss", "n1",   "rc"),
    ("MC",  "p", "vdd", "vdd",  "gate"),
    ("MP3", "p", "vdd", "gate", "n2"),
    ("MP2", "p", "vdd", "n2",   "n1"),
    ("MP1", "p", "vdd", "n1",   "rc"),
]

CHANNEL = ["vss", "vdd", "rc", "n1", "n2", "gate"]

ARRAY_GAP = 2000    # diffusion of one device to the next
WELL_GAP  = 2600    # nfet diffusion to pfet diffusion, across the n-well edge


def chain(canvas, fets, x, y, lines, reach):
    """Stacks the inverters above a diffusion edge at y. Returns the top of the n-well."""
    well_rows = []
    kind_below = "n"
    for name, kind, source, drain, gate in CHAIN:
        size = fets[name]
        y += WELL_GAP if kind != kind_below else ARRAY_GAP
        rows, verticals = fet_array(canvas, kind, x, y, size["w"], size["l"], size["fingers"], PER_GROUP, GROUPS_PER_ROW)
        if kind == "p":
            well_rows += rows

        # bands
        for row in rows:
            for line, band in ((source, row.source_band), (drain, row.drain_band)):
                tie(canvas, lines[line], row.x0, *band)
                reach[line].append(band)

        # gate
        low = verticals[0][1]
        pad = m2_pad(canvas, verticals[0], low)
        tie(canvas, lines[gate], pad[0], low, low + PAD_HIGH)
        reach[gate].append((low, low + PAD_HIGH))

        y = rows[-1].y1
        kind_below = kind

    well(canvas, well_rows)
    return well_rows[-1].y1 + 300


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
# R1 lies over the substrate above the n-well, so its body is VSS. C1
# stands left of the channel, its metal3 plate joined to the VSS line and
# its top plate to the rc line by a metal4 strip.

# resistor ends (0 first, 1 last) and their channel lines
DROPS = [
    ("R1", 0, "vdd"),
    ("R1", 1, "rc"),
]

CHANNEL_GAP = 1000     # channel to the column's gate verticals
MIM_GAP     = 1500     # C1's plate to the VSS line, over the 1.34 um of capm.11
R1_GAP      = 2000     # n-well to the lowest resistor gap
STRIP       = 1000     # rc strip from C1's top plate
GUARD_CLEAR = 1500


def draw(target):
    canvas = Canvas()
    fets, resistors, capacitors = sizes(target)
    core = clamp(canvas, fets["MN"], 0, 0)
    rows, verticals, lower, upper = core["rows"], core["verticals"], core["lower"], core["upper"]
    lines = channel(CHANNEL, verticals[0][0] - CHANNEL_GAP)
    reach = {name: [] for name in lines}

    # gate: the clamp's left vertical, at its top
    low = verticals[0][3] - PAD_HIGH
    pad = m2_pad(canvas, verticals[0], low)
    tie(canvas, lines["gate"], pad[0], low, low + PAD_HIGH)
    reach["gate"].append((low, low + PAD_HIGH))

    # inverters above the clamp
    well_top = chain(canvas, fets, rows[0].x0, rows[-1].y1, lines, reach)

    # R1 above the n-well
    r1 = resistors["R1"]
    pitch_y = bank_pitch({"R1": r1})
    centre = well_top + R1_GAP + pitch_y // 2 + (r1["segments"] - 1) * pitch_y
    ends, _ = snake(canvas, r1, "right", rows[0].x0, centre, pitch_y)
    for line, bottom in bank_drops(canvas, {"R1": r1}, {"R1": ends}, DROPS, lines, rows[0].x0):
        reach[line].append((bottom, bottom + 400))
    r1_middle = centre - (r1["segments"] - 1) * pitch_y // 2

    # C1 left of the channel, level with the clamp's foot
    c1 = capacitors["C1"]
    c1_x = lines["vss"][0] - MIM_GAP - MIM_METAL3 - c1["w"]
    c1_y = verticals[0][1] + MIM_METAL3
    c1_top, c1_plate = mim(canvas, c1_x, c1_y, c1["w"], c1["l"])

    # VSS: C1's plate, the line and the lower plate
    vss = lines["vss"]
    canvas.box("m3", c1_plate[2] - 10, lower[1], vss[1], lower[3])
    canvas.box("m4", vss[0] - 200, lower[1], lower[0], lower[3])
    canvas.box("via3", vss[0] + 30, lower[1] + 100, vss[1] - 30, lower[3] - 100)
    reach["vss"].append((lower[1], lower[3]))

    # VDD: the line and the upper plate
    vdd = lines["vdd"]
    canvas.box("m4", vdd[0] - 200, upper[1], upper[0], upper[3])
    canvas.box("via3", vdd[0] + 30, upper[1] + 100, vdd[1] - 30, upper[3] - 100)
    reach["vdd"].append((upper[1], upper[3]))

    # rc: C1's top plate to the line, level with R1 where the plate reaches
    middle = min(max(r1_middle, c1_top[1] + STRIP), c1_top[3] - STRIP)
    strip = (middle - STRIP // 2, middle + STRIP // 2)
    rc = lines["rc"]
    canvas.box("m4", c1_top[2] - 10, strip[0], rc[1], strip[1])
    canvas.box("via3", rc[0] + 30, strip[0] + 30, rc[1] - 30, strip[1] - 30)
    reach["rc"].append(strip)

    # channel lines over every drop
    for name, (x0, x1) in lines.items():
        bottom = min(low for low, _ in reach[name])
        top = max(high for _, high in reach[name])
        canvas.box("m3", x0, bottom - 200, x1, top + 200)

    # guard ring round the whole block, tied to the lower plate
    guard = guard_ring(canvas, GUARD_CLEAR)
    canvas.box("m4", lower[2], lower[1], guard[2] + 200, lower[3])
    stack(canvas, guard[2] - 200, lower[1] + 200, guard[2] + 200, lower[3] - 200, "m1", "m4")

    canvas.port("VDD", "m4", *upper, "power")
    canvas.port("VSS", "m4", *lower, "ground")
    return canvas
