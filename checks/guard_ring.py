#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# guard_ring.py : p+ guard ring around the clamp, tied to VSS
# ----------------------------------------------------------------------------

import statistics
import sys

from clamp_layout import LAYERS, clamp_fingers, db, left_out, line, open_block, p_taps, run, texts

GROUND = "VSS"
SHOWN = 5

# conductors from the tap up to metal4, each pair joined by its cut
STACK = [("tap", "licon", "li1"), ("li1", "mcon", "met1"), ("met1", "via", "met2"),
         ("met2", "via2", "met3"), ("met3", "via3", "met4")]


# ----------------------------------------------------------------------------
# Finding the ring
# ----------------------------------------------------------------------------
# The ring is p+ tap in the substrate. A closed ring is a polygon with a
# hole that holds every clamp finger group. Failing that, the polygon whose
# outline spans every group is taken as a ring that was left open.

def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def find_ring(candidates, groups):
    span = db.Box()
    boxes = db.Region()
    boxes.merged_semantics = False
    for group in groups:
        span += group
        boxes.insert(group)
    closed, partial, open_ring = None, None, None
    for polygon in candidates.each():
        for hole in holes(polygon):
            held = boxes.inside(db.Region(hole)).count()
            if held == len(groups):
                closed = closed or polygon
            elif held:
                partial = partial or (polygon, held)
        if polygon.bbox().contains(span.p1) and polygon.bbox().contains(span.p2) and not polygon.holes():
            if open_ring is None or polygon.bbox().area() < open_ring.bbox().area():
                open_ring = polygon
    return closed, partial, open_ring


def side_widths(polygon):
    """The ring's width on each side, probed at a quarter, half and three
    quarters along. The widest probe stands for the side, so that a gap at
    one probe does not hide the drawn width."""
    outline = polygon.bbox()
    region = db.Region(polygon)
    middle = outline.center()
    on_edge = {
        "bottom": lambda b: b.bottom == outline.bottom,
        "top":    lambda b: b.top == outline.top,
        "left":   lambda b: b.left == outline.left,
        "right":  lambda b: b.right == outline.right,
    }
    widths = {}
    for side, touches in on_edge.items():
        found = []
        for fraction in (0.25, 0.5, 0.75):
            x = round(outline.left + fraction * outline.width())
            y = round(outline.bottom + fraction * outline.height())
            probe = {
                "bottom": db.Box(x, outline.bottom, x + 1, middle.y),
                "top":    db.Box(x, middle.y, x + 1, outline.top),
                "left":   db.Box(outline.left, y, middle.x, y + 1),
                "right":  db.Box(middle.x, y, outline.right, y + 1),
            }[side]
            cut = [p.bbox() for p in (region & db.Region(probe)).each()]
            across = [b.height() if side in ("bottom", "top") else b.width() for b in cut if touches(b)]
            found.append(max(across, default=0))
        widths[side] = max(found)
    return widths


def gaps(polygon, widths):
    """The pieces missing from the band that the side widths describe."""
    outline = polygon.bbox()
    band = db.Region()
    band.insert(db.Box(outline.left, outline.bottom, outline.right, outline.bottom + widths["bottom"]))
    band.insert(db.Box(outline.left, outline.top - widths["top"], outline.right, outline.top))
    band.insert(db.Box(outline.left, outline.bottom, outline.left + widths["left"], outline.top))
    band.insert(db.Box(outline.right - widths["right"], outline.bottom, outline.right, outline.top))
    return [p.bbox() for p in (band - db.Region(polygon)).merged().each()]


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def along(outline, widths, point):
    """A point's distance along the ring's centre line, anticlockwise from
    the lower left corner."""
    left = outline.left + widths["left"] / 2
    right = outline.right - widths["right"] / 2
    bottom = outline.bottom + widths["bottom"] / 2
    top = outline.top - widths["top"] / 2
    across, high = right - left, top - bottom
    sides = [
        (abs(point.y - bottom), point.x - left),
        (abs(point.x - right), across + point.y - bottom),
        (abs(point.y - top), across + high + right - point.x),
        (abs(point.x - left), 2 * across + high + top - point.y),
    ]
    return min(sides)[1], 2 * (across + high)


def contact_spacing(contacts, outline, widths):
    """Centre-to-centre steps along the ring, each with the point halfway."""
    placed = []
    for contact in contacts.each():
        centre = contact.bbox().center()
        position, perimeter = along(outline, widths, centre)
        placed.append((position, centre))
    placed.sort(key=lambda item: item[0])
    steps = []
    for (here, first), (there, second) in zip(placed, placed[1:] + placed[:1]):
        step = (there - here) % perimeter if len(placed) > 1 else perimeter
        steps.append((step, db.Point((first.x + second.x) // 2, (first.y + second.y) // 2)))
    return steps


# ----------------------------------------------------------------------------
# Tie to VSS
# ----------------------------------------------------------------------------
# Connectivity through tap, li1 and metal1 to metal4. A via3 over capm
# lands on a MiM top plate, not on metal3, so it is left out.

def ground_tie(block, point):
    """Whether the ring's net at point carries a VSS label, and the label's place."""
    labels = texts(block, GROUND)
    if not labels:
        return None, None
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(block.layout, block.cell, []))
    layers = {}
    for name in ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"):
        index = block.layout.find_layer(*LAYERS[name])
        layers[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
    capm = block.layout.find_layer(*LAYERS["capm"])
    if capm is not None:
        layers["via3"] = layers["via3"] - extractor.make_layer(capm, "capm")
        extractor.register(layers["via3"], "via3_metal3")
    for lower, cut, upper in STACK:
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers["met4"])
    extractor.extract_netlist()

    ring = extractor.probe_net(layers["tap"], point)
    for conductor, position in labels:
        label = extractor.probe_net(layers[conductor], position)
        if ring is not None and label is not None and ring.cluster_id == label.cluster_id:
            return True, (conductor, position)
    return False, labels[0]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(gds, target_path):
    block = open_block(gds, target_path)
    limits = block.limits
    regions = block.regions
    fingers, groups, others, _, failures = clamp_fingers(block)

    print(f"guard_ring: {block.target.name} in {gds}")
    line("clamp fingers", f"{len(fingers)} in {len(groups)} groups")
    left_out(block, others)
    if not groups:
        return failures + ["no clamp finger groups to enclose (nfet gates in groups of two or more)"]

    candidates = p_taps(block) - regions["dnwell"]
    closed, partial, open_ring = find_ring(candidates, groups)
    ring = closed or open_ring
    if ring is None:
        if partial:
            polygon, held = partial
            line("ring", f"closed around {held} of {len(groups)} finger groups, outline {um_box(block, polygon.bbox())}")
            return failures + [f"guard ring leaves {len(groups) - held} of {len(groups)} finger groups outside"]
        line("ring", "none")
        return failures + ["no guard ring: no p+ tap in the substrate surrounds the clamp fingers"]

    outline = ring.bbox()
    ring_region = db.Region(ring)
    widths = side_widths(ring)
    narrowest = min(widths.values())
    if closed:
        line("ring", f"closed around all {len(groups)} groups, outline {um_box(block, outline)}")
    else:
        missing = gaps(ring, widths)
        line("ring", f"open, outline {um_box(block, outline)}")
        for gap in missing[:SHOWN]:
            line("gap", f"{block.um(min(gap.width(), gap.height())):.3f} um across, at {block.at(gap)}, "
                        f"{um_box(block, gap)}")
            failures.append(f"guard ring open: gap of {block.um(min(gap.width(), gap.height())):.3f} um at {block.at(gap)}")
        if not missing:
            failures.append("guard ring open: no hole holds the finger groups, and no gap lies in its band")

    # width
    line("width", ", ".join(f"{side} {block.um(value):.3f} um" for side, value in widths.items()))
    line("least width", f"{block.um(limits['guard_width']):.3f} um")
    if narrowest < limits["guard_width"]:
        failures.append(f"guard ring is {block.um(narrowest):.3f} um wide, under {block.um(limits['guard_width']):.3f} um")
    for pair in ring_region.width_check(limits["guard_width"]).each():
        failures.append(f"guard ring narrows to {block.um(pair.distance()):.3f} um at {block.at(pair.bbox())}")

    # contacts
    contacts = regions["licon"].inside(ring_region)
    if contacts.is_empty():
        line("contacts", "none")
        return failures + ["guard ring carries no contacts"]
    steps = contact_spacing(contacts, outline, widths)
    pitch = statistics.median(step for step, _ in steps)
    widest, middle = max(steps, key=lambda item: item[0])
    line("contacts", f"{contacts.count()}, pitch {block.um(pitch):.3f} um, widest step {block.um(widest):.3f} um "
                     f"at ({block.um(middle.x):.3f}, {block.um(middle.y):.3f}) um")
    line("widest allowed", f"{block.um(limits['guard_contact_gap']):.3f} um")
    if widest > limits["guard_contact_gap"]:
        failures.append(f"guard ring contacts {block.um(widest):.3f} um apart at "
                        f"({block.um(middle.x):.3f}, {block.um(middle.y):.3f}) um, past "
                        f"{block.um(limits['guard_contact_gap']):.3f} um")

    # metal
    bare = contacts.not_inside(regions["li1"])
    ring_li1 = regions["li1"].interacting(contacts)
    mcon = regions["mcon"].inside(ring_li1)
    met1 = regions["met1"].interacting(mcon)
    line("metal", f"li1 over {contacts.count() - bare.count()} contacts, {mcon.count()} mcon to "
                  f"{met1.count()} met1 shapes")
    if not bare.is_empty():
        failures.append(f"{bare.count()} guard ring contacts have no li1 over them")
    if mcon.is_empty() or met1.is_empty():
        failures.append("guard ring li1 has no mcon to met1")

    # tie to VSS
    tied, label = ground_tie(block, next(iter(contacts.each())).bbox().center())
    if tied is None:
        line(GROUND, "no label in the cell")
        failures.append(f"no {GROUND} label, so the ring's tie to {GROUND} is unproven")
    else:
        conductor, position = label
        place = f"{GROUND} label on {conductor} at ({block.um(position.x):.3f}, {block.um(position.y):.3f}) um"
        line(GROUND, f"ring net reaches the {place}" if tied else f"ring net does not reach the {place}")
        if not tied:
            failures.append(f"guard ring is not tied to {GROUND}")
    return failures


def um_box(block, box):
    return (f"({block.um(box.left):.3f}, {block.um(box.bottom):.3f}) to "
            f"({block.um(box.right):.3f}, {block.um(box.top):.3f}) um")


if __name__ == "__main__":
    sys.exit(run("guard_ring", check, sys.argv[1:]))
