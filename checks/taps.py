#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# taps.py : clamp finger to tap distance and finger width
# ----------------------------------------------------------------------------

import sys

import numpy

from clamp_layout import GRID_UM, clamp_fingers, clamp_summary, left_out, line, open_block, run, well_taps

SHOWN = 5


# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------
# A finger's distance is that of its farthest point from the nearest tap of
# its own well, taken on the drawing grid over the whole gate. A tap beside
# only one end of a long finger therefore does not count for the far end.

def grid_points(box, step):
    xs = numpy.unique(numpy.append(numpy.arange(box.left, box.right, step), box.right))
    ys = numpy.unique(numpy.append(numpy.arange(box.bottom, box.top, step), box.top))
    return numpy.stack(numpy.meshgrid(xs, ys), axis=-1).reshape(-1, 2).astype(float)


def box_distance(points, boxes):
    dx = numpy.maximum(numpy.maximum(boxes[None, :, 0] - points[:, None, 0], 0), points[:, None, 0] - boxes[None, :, 2])
    dy = numpy.maximum(numpy.maximum(boxes[None, :, 1] - points[:, None, 1], 0), points[:, None, 1] - boxes[None, :, 3])
    return numpy.hypot(dx, dy)


def farthest(box, taps, step):
    """The farthest point's distance to the nearest tap, and that tap's index."""
    dx = numpy.maximum(numpy.maximum(taps[:, 0] - box.right, box.left - taps[:, 2]), 0)
    dy = numpy.maximum(numpy.maximum(taps[:, 1] - box.top, box.bottom - taps[:, 3]), 0)
    near = numpy.hypot(dx, dy)
    reach = near.min() + numpy.hypot(box.width(), box.height())
    candidates = numpy.nonzero(near <= reach)[0]
    distances = box_distance(grid_points(box, step), taps[candidates])
    nearest = distances.min(axis=1)
    worst = int(nearest.argmax())
    return float(nearest[worst]), int(candidates[distances[worst].argmin()])


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(gds, target_path):
    block = open_block(gds, target_path)
    limits = block.limits
    step = max(1, round(GRID_UM / block.layout.dbu))
    fingers, groups, others, wells, failures = clamp_fingers(block)
    taps = well_taps(block, wells)

    print(f"taps: {block.target.name} in {gds}")
    line("clamp fingers", f"{len(fingers)} in {len(groups)} groups, {clamp_summary(block, fingers)}")
    left_out(block, others)
    line("contacted p+ taps", ", ".join(f"{count} in {'the substrate' if well == 0 else f'p-well {well}'}"
                                        for well, (count, _) in taps.items()))
    if not fingers:
        return failures + ["no clamp fingers found (nfet gates in groups of two or more)"]

    # distances
    measured = []
    for finger in fingers:
        boxes = taps[finger.well][1]
        if len(boxes) == 0:
            measured.append((float("inf"), finger, None))
            continue
        distance, nearest = farthest(finger.box, boxes, step)
        measured.append((distance, finger, boxes[nearest]))
    measured.sort(key=lambda item: -item[0])

    spacing = limits["tap_spacing"]
    for well in ("substrate", "p-well"):
        mine = [item for item in measured if item[1].device == block.target.clamp.get(well)]
        if mine:
            distance, finger, tap = mine[0]
            line(f"worst of {finger.device}", describe(block, distance, finger, tap))
    distance, finger, tap = measured[0]
    line("worst finger", f"{finger.device}, {describe(block, distance, finger, tap)}")
    line("tap spacing", f"{block.um(spacing):.3f} um")

    far = [item for item in measured if item[0] > spacing]
    for distance, finger, tap in far[:SHOWN]:
        failures.append(f"{finger.device} finger at {block.at(finger.box)} lies "
                        f"{'with no tap in its well' if tap is None else f'{block.um(distance):.3f} um from a tap'}, "
                        f"past the {block.um(spacing):.3f} um tap spacing")
    if len(far) > SHOWN:
        failures.append(f"{len(far) - SHOWN} more fingers lie past the tap spacing")

    # widths
    widest = max(fingers, key=lambda f: f.width)
    line("widest finger", f"{widest.device} at {block.at(widest.box)}, W {block.um(widest.width):.3f} um "
                          f"(L {block.um(widest.length):.3f} um)")
    line("finger width", f"{block.um(limits['finger_width']):.3f} um at most")
    wide = [f for f in fingers if f.width > limits["finger_width"]]
    for finger in wide[:SHOWN]:
        failures.append(f"{finger.device} finger at {block.at(finger.box)} is {block.um(finger.width):.3f} um wide, "
                        f"past the {block.um(limits['finger_width']):.3f} um finger width")
    if len(wide) > SHOWN:
        failures.append(f"{len(wide) - SHOWN} more fingers are wider than the limit")
    return failures


def describe(block, distance, finger, tap):
    if tap is None:
        return f"finger at {block.at(finger.box)} has no tap in its well"
    centre = ((tap[0] + tap[2]) / 2, (tap[1] + tap[3]) / 2)
    return (f"finger at {block.at(finger.box)}, {block.um(distance):.3f} um from the tap at "
            f"({block.um(centre[0]):.3f}, {block.um(centre[1]):.3f}) um")


if __name__ == "__main__":
    sys.exit(run("taps", check, sys.argv[1:]))
