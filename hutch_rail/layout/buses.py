# ----------------------------------------------------------------------------
# buses.py : metal stacks, straps, pads and channel lines
# ----------------------------------------------------------------------------

from .canvas import SMALLEST, snap

# Metal stacks: contact tile inset inside the metal that holds it
INSET  = {"mcon": 60, "via1": 30, "via2": 45, "via3": 30}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS   = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}

LINE      = 600     # channel line width
LINE_GAP  = 400
PAD_HIGH  = 330     # via1 pad on a gate vertical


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
# Straps
# ----------------------------------------------------------------------------
# Metal3 straps run across the rows of an array. An even count lets the
# odd and even straps carry two nets in turn.

def straps(left, right, width, gap):
    """An even number of straps, at least two, spread from left to right; returns their x spans."""
    count = max(2, (right - left + gap) // (width + gap))
    count += count % 2
    step = (right - left + gap) / count
    return [(snap(left + n * step), snap(left + n * step + step - gap)) for n in range(count)]


def via2_bands(canvas, rows, band, spans):
    """Via2 from each row's band (source_band or drain_band) onto every strap that reaches the row."""
    for row in rows:
        low, high = getattr(row, band)
        for x0, x1 in spans:
            if x1 <= row.x1:
                canvas.box("via2", x0 + 25, low + 100, x1 - 25, high - 100)


def plate(canvas, box, spans):
    """A metal4 plate over an array, with via3 onto every strap of spans."""
    canvas.box("m4", *box)
    for x0, x1 in spans:
        canvas.box("via3", x0 + 30, box[1] + 30, x1 - 30, box[3] - 30)


# ----------------------------------------------------------------------------
# Channel lines
# ----------------------------------------------------------------------------

def channel(names, right, width=LINE, gap=LINE_GAP):
    """Metal3 line spans for names from left to right, the last ending at right."""
    lines = {}
    for n, name in enumerate(reversed(names)):
        x1 = right - n * (width + gap)
        lines[name] = (x1 - width, x1)
    return lines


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


def tie(canvas, line, x, low, high):
    """Metal2 from x across to a channel line, dropped onto it."""
    canvas.box("m2", min(line[0], x), low, max(line[1], x), high)
    drop(canvas, line, low, high)
