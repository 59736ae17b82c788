# ----------------------------------------------------------------------------
# ladders.py : stacks of diode-connected pfets in their own wells
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .canvas import CONTACT, DIFF_CONTACT, DIFF_TAP, TAP_WIDTH
from .fets import fet_row, pitch

# ----------------------------------------------------------------------------
# Diode ladder
# ----------------------------------------------------------------------------
# Single-finger pfets stand in a line from right to left, each in its own
# n-well with its tap on the source side. Metal1 under each device joins
# its source and tap to the drain of the device on its right.

LADDER_WELL = 300


@dataclass
class Ladder:
    rows: list
    joins: list     # x span of the metal1 join under each device
    low: int
    high: int


def diode_ladder(canvas, size, right, y0, count):
    """Draws count diodes leftwards from x = right, where the first tap ends, with diffusion bottoms at y0."""
    span = 2 * DIFF_CONTACT + CONTACT + pitch(size["l"]) + DIFF_TAP + TAP_WIDTH
    step = span + 2 * LADDER_WELL + 1270
    rows = []
    for n in range(count):
        x0 = right - span - n * step - (TAP_WIDTH + DIFF_TAP)
        row = fet_row(canvas, "p", x0, y0, size["w"], size["l"], [1], pads="top", bands=False, verticals=False, flip=True)
        rows.append(row)
        diff_left = x0 + TAP_WIDTH + DIFF_TAP
        canvas.box("nwell", diff_left - LADDER_WELL, y0 - LADDER_WELL, row.taps[0][2] + 45 + LADDER_WELL,
                   y0 + size["w"] + LADDER_WELL)

        # diode connection
        drain, bar = row.drains[0], row.bars[0]
        canvas.box("m1", drain[0], drain[1], drain[2], bar[3])
        canvas.box("m1", drain[0], bar[1], bar[2], bar[3])

    # joins below the devices
    low, high = y0 - 400, y0 - 140
    joins = []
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
        joins.append((source[0], end))
    return Ladder(rows, joins, low, high)
