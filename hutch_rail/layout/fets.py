# ----------------------------------------------------------------------------
# fets.py : transistor rows, tap columns and finger arrays
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .canvas import (BAND_GAP, BAR_REACH, CONTACT, CONTACT_GATE, DIFF_CONTACT, DIFF_TAP, PAD, PAD_BAR,
                     PAD_GAP, ROW_GAP, STRIP, TAP_WIDTH, snap)

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# A row is a line of finger groups of one device, with a tap column before,
# between and after the groups. Strips with even index are sources and
# strips with odd index are drains. Every tap is tied to the source, so a
# device drawn here has its bulk on its source.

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


def split(total, size):
    """Groups of at most size fingers, as even as the count allows."""
    count = -(-total // size)
    base, extra = divmod(total, count)
    return [base + (1 if n < extra else 0) for n in range(count)]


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


# ----------------------------------------------------------------------------
# Finger arrays
# ----------------------------------------------------------------------------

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


def array_box(rows, verticals):
    return (verticals[0][0], verticals[0][1], verticals[1][2], verticals[1][3])
