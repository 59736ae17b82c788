# ----------------------------------------------------------------------------
# rings.py : tap rings, deep n-well islands, wells and guard rings
# ----------------------------------------------------------------------------

from .canvas import CONTACT, DNWELL_RING_IN, DNWELL_RING_OUT, TAP_WIDTH, grown

# Layers that a guard ring keeps its clearance from
GUARDED = ("nwell", "dnwell", "ndiff", "pdiff", "psd", "nsd", "poly", "xpc", "m1", "m2", "mimcap")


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


def well(canvas, rows):
    """One n-well over stacked p rows, 0.3 um beyond them on every side."""
    x0 = min(r.x0 for r in rows) - 300
    x1 = max(r.x1 for r in rows) + 300
    canvas.box("nwell", x0, rows[0].y0 - 300, x1, rows[-1].y1 + 300)


def guard_ring(canvas, clearance, layers=GUARDED):
    """A p+ tap ring whose inner edge stands clearance off the guarded layers. Returns its centre line."""
    guard = grown(canvas.extent(layers), clearance + TAP_WIDTH // 2)
    tap_ring(canvas, "p", *guard)
    return guard
