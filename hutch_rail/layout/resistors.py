# ----------------------------------------------------------------------------
# resistors.py : res_xhigh_po segments, heads and resistor banks
# ----------------------------------------------------------------------------

from .buses import drop
from .canvas import TAP_WIDTH

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
# Every segment lies along x, with a 2.16 um contact head at each end, as
# the kit's generator draws res_xhigh_po.

HEAD      = 2160
RES_GAP   = 1000    # between the widest segments of a bank
RES_TAP   = 600     # n-tap strip to the first row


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
    """A via1 pad on a head, with metal2 down into the gap below its row at
    y = gap and out along the gap to x = reach, clear of the row's other
    head."""
    x, y = head
    canvas.box("m1", x - 300, y - 200, x + 300, y + 200)
    canvas.box("via1", x - 270, y - 170, x + 270, y + 170)
    canvas.box("m2", x - 300, gap - 200, x + 300, y + 200)
    canvas.box("m2", min(x - 300, reach), gap - 200, max(x + 300, reach), gap + 200)
    return (gap - 200, gap + 200)


def jumper(canvas, upper, lower):
    x = upper[0]
    canvas.box("m1", x - 200, lower[1], x + 200, upper[1])


# ----------------------------------------------------------------------------
# Banks
# ----------------------------------------------------------------------------
# A bank is a column of segments over one n-well, with an n-tap strip along
# its top. Each resistor snakes through its own segments, joined by metal1
# at alternate ends. The order lists the resistors from the top, each with
# the side that it starts on.

def bank_pitch(resistors):
    return max(r["w"] for r in resistors.values()) + RES_GAP


def bank_length(resistors):
    return max(2 * HEAD + r["l"] - 160 for r in resistors.values())


def snake(canvas, size, start, x, centre, pitch_y):
    """One resistor through its segments downwards from centre, starting on
    the side start. Returns its first and last head and the next centre."""
    heads = []
    for n in range(size["segments"]):
        left, right = resistor_segment(canvas, x, centre, size["w"], size["l"])
        heads.append((right, left) if (n % 2 == 0) == (start == "right") else (left, right))
        centre -= pitch_y
    for (_, out), (into, _) in zip(heads, heads[1:]):
        jumper(canvas, out, into)
    return (heads[0][0], heads[-1][1]), centre


def resistor_bank(canvas, resistors, order, x, top):
    """The resistors of order downwards from top.

    Returns the first and last head of each resistor, the metal1 over the
    tap strip and the n-well box.
    """
    pitch_y = bank_pitch(resistors)
    longest = bank_length(resistors)
    well_box = [x - 1000, None, x + longest + 1000, top]

    # n-tap strip along the top
    tap_low = top - 300 - TAP_WIDTH
    tap_x = (x - 600, x + longest + 600)
    canvas.box("nsd", tap_x[0], tap_low, tap_x[1], tap_low + TAP_WIDTH)
    canvas.box("nsc", tap_x[0] + 120, tap_low + 120, tap_x[1] - 120, tap_low + 290)
    canvas.box("li", tap_x[0] + 40, tap_low + 120, tap_x[1] - 40, tap_low + 290)
    canvas.box("mcon", tap_x[0] + 120, tap_low + 120, tap_x[1] - 120, tap_low + 290)
    canvas.box("m1", tap_x[0] + 60, tap_low + 60, tap_x[1] - 60, tap_low + TAP_WIDTH - 60)

    # segments
    centre = tap_low - RES_TAP - pitch_y // 2
    ends = {}
    for name, start in order:
        ends[name], centre = snake(canvas, resistors[name], start, x, centre, pitch_y)
    well_box[1] = centre + pitch_y // 2 - 1000
    canvas.box("nwell", *well_box)
    return ends, (tap_x[0] + 60, tap_low + 60, tap_x[1] - 60, tap_low + TAP_WIDTH - 60), well_box


def bank_drops(canvas, resistors, ends, drops, lines, x):
    """Drops resistor ends onto metal3 channel lines beside a bank at x.

    drops lists (resistor, end, line), with end 0 for the first head and 1
    for the last. Returns (line, lowest y) for each drop.
    """
    pitch_y = bank_pitch(resistors)
    reached = []
    for name, end, line in drops:
        head = ends[name][end]
        if (head[0] <= x + HEAD) == (lines[line][0] > x):
            # The head nearer the line may carry a pad of its own, so the far
            # head reaches its line through the gap below its row.
            low, high = gap_pad(canvas, head, lines[line][1], head[1] - pitch_y // 2)
        else:
            low, high = head_pad(canvas, head, lines[line][1])
        drop(canvas, lines[line], low, high)
        reached.append((line, low))
    return reached
