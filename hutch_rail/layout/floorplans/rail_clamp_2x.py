# ----------------------------------------------------------------------------
# rail_clamp_2x.py : floorplan of the 2xVDD rail clamp
# ----------------------------------------------------------------------------

from ..buses import PAD_HIGH, channel, drop, m2_pad, plate, stack, straps, via2_bands
from ..canvas import (BAR_REACH, DNWELL_NWELL, DNWELL_RING_IN, DNWELL_RING_OUT, PAD_BAR, ROW_GAP, WELL_ENCLOSE,
                      Canvas, grown, sizes, snap)
from ..capacitors import MIM_METAL3, mim
from ..fets import array_box, fet_array, row_width, split
from ..ladders import LADDER_WELL, diode_ladder
from ..resistors import bank_drops, bank_length, head_pad, resistor_bank
from ..rings import guard_ring, isolation, well

PER_GROUP      = 10
GROUPS_PER_ROW = 10

# ----------------------------------------------------------------------------
# Clamp
# ----------------------------------------------------------------------------
# MT above MB, both as rows of finger groups at the same x. Metal3 straps
# run down over both arrays: the A straps carry VDD_H over MT and VSS over
# MB, and the B straps carry mid from MT's sources to MB's drains. A metal4
# plate over each array joins its A straps and carries the port label.

STRAP         = 2600
STRAP_GAP     = 440
ISLAND_MARGIN = 300
SUBSTRATE_GAP = 1500    # MB's gate verticals to MT's n-well ring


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
    spans = straps(left, right, STRAP, STRAP_GAP)
    a_straps, b_straps = spans[0::2], spans[1::2]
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
    for box in (upper, lower):
        plate(canvas, box, a_straps)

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

CHANNEL = ["vddh", "top", "bias", "rc", "vdd"]


def drivers(canvas, fets, core):
    mp1, mp2, mk = fets["MP1"], fets["MP2"], fets["MK"]
    deep, ring = core["deep"], core["ring"]
    mr_row, mr_left = core["mr"][0], core["mr_verticals"][0]
    mt_left, mb_left = core["mt_verticals"][0], core["mb_verticals"][0]
    lines = channel(CHANNEL, deep[0] - DNWELL_RING_OUT - 600)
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


# ----------------------------------------------------------------------------
# Resistors and bias ladder
# ----------------------------------------------------------------------------
# The resistor bank sits below MP2 over one n-well at VDD. The bias ladder
# below it holds MS1 to MS4 from right to left, from VDD_H down to VSS.

# bank order from the top, with the side that each resistor starts on
BANK = [
    ("RT", "right"),
    ("R2", "left"),
    ("R1", "right"),
    ("RM", "right"),
]

# resistor ends (0 first, 1 last) that drop onto a channel line
DROPS = [
    ("RT", 0, "top"),
    ("RT", 1, "vdd"),
    ("R2", 0, "vdd"),
    ("R2", 1, "bias"),
    ("R1", 0, "vddh"),
    ("R1", 1, "rc"),
    ("RM", 1, "vdd"),
]

STACK_DEVICES = 4


def ladder(canvas, ms, right, y0):
    """MS1 to MS4 leftwards from right. Returns the metal1 line ends of VDD_H,
    cmid and VSS, and the ladder's left edge."""
    rungs = diode_ladder(canvas, ms, right, y0, STACK_DEVICES)
    vss = rungs.rows[-1].drains[0]
    return {"vddh": (rungs.joins[0][1], rungs.low, rungs.high), "cmid": (rungs.joins[2], rungs.low, rungs.high),
            "vss": vss, "left": vss[0] - 1000}


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

GUARD_CLEAR = 1500


def draw(target):
    canvas = Canvas()
    fets, resistors, capacitors = sizes(target)
    core = clamp(canvas, fets, 0, 0)
    left = drivers(canvas, fets, core)
    lines = left["lines"]
    reach = {name: [] for name in lines}

    # resistors below MP2
    bank_top = left["mp2"].y0 - 300 - 1270
    bank_x = min(x0 for x0, _ in lines.values()) - 1500 - bank_length(resistors) - 1000
    ends, tap, bank_well = resistor_bank(canvas, resistors, BANK, bank_x, bank_top)
    for line, low in bank_drops(canvas, resistors, ends, DROPS, lines, bank_x):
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
    # The stack devices' fingers are drawn as one finger of their whole
    # width, which the netlist's parallel fingers match.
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
    guard = guard_ring(canvas, GUARD_CLEAR)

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
