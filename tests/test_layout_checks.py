# ----------------------------------------------------------------------------
# test_layout_checks.py : KLayout guard-ring and tap checks
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from hutch_rail import target

CHECKS       = ROOT / "checks"
CHECK_PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
BASE         = CASES / "targets" / "base.toml"
PATCHES      = CASES / "patches"
FAULTS       = ROOT / "tests" / "faults"
CELL         = "rail_clamp_2x"

LAYERS = {
    "dnwell": (64, 18),
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "psdm":   (94, 20),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
}

LIMITS = """
[layout]
tap_spacing       = "2 um"
finger_width      = "4 um"
guard_width       = "0.41 um"
guard_contact_gap = "1.5 um"
clamp             = { p-well = "MT", substrate = "MB" }
"""

# ----------------------------------------------------------------------------
# Small blocks
# ----------------------------------------------------------------------------
# All lengths in nm. MB's group of two fingers sits at the origin with one
# tap column on its left, MT's group sits in an isolated p-well above it,
# and the guard ring surrounds both, well clear of either group.

RING = (-8000, -4000, 8000, 21000)
RING_WIDTH = 410
SPACING = 2000


class Drawing:
    def __init__(self, cell=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(68, 5)).insert(db.Text(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def tap_column(drawing, x, y, height):
    drawing.box("tap", x, y, x + 410, y + height)
    drawing.box("psdm", x - 125, y - 125, x + 535, y + height + 125)
    for bottom in range(y + 120, y + height - 290, 340):
        drawing.box("licon", x + 120, bottom, x + 290, bottom + 170)
    drawing.box("li1", x + 80, y + 40, x + 330, y + height - 40)
    drawing.box("mcon", x + 120, y + 120, x + 290, y + height - 120)
    drawing.box("met1", x + 75, y, x + 335, y + height)


def finger_group(drawing, x, y, tap_right, width=4000, length=150):
    drawing.box("diff", x, y, x + 1400, y + width)
    for gate in (400, 850):
        drawing.box("poly", x + gate, y - 130, x + gate + length, y + width + 130)
    tap_column(drawing, tap_right - 410, y, width)


def sides(outline, width):
    x0, y0, x1, y1 = outline
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


def guard_ring(drawing, outline=RING, gap=0, contacts=True, label="VSS"):
    x0, y0, x1, y1 = outline
    w = RING_WIDTH
    for index, side in enumerate(sides(outline, w)):
        if index == 0 and gap:
            drawing.box("tap", x0, y0, 0, y0 + w)
            drawing.box("tap", gap, y0, x1, y0 + w)
        else:
            drawing.box("tap", *side)
    for side in sides((x0 - 125, y0 - 125, x1 + 125, y1 + 125), w + 250):
        drawing.box("psdm", *side)

    # contacts along the centre line, clear of the gap
    if contacts:
        for x in range(x0 + 120, x1 - 290, 340):
            if not gap or x + 170 < -120 or x > gap + 120:
                drawing.box("licon", x, y0 + 120, x + 170, y0 + 290)
            drawing.box("licon", x, y1 - 290, x + 170, y1 - 120)
        for y in range(y0 + w + 100, y1 - w - 270, 340):
            drawing.box("licon", x0 + 120, y, x0 + 290, y + 170)
            drawing.box("licon", x1 - 290, y, x1 - 120, y + 170)
    for side in sides((x0 + 40, y0 + 40, x1 - 40, y1 - 40), 330):
        drawing.box("li1", *side)
    for x in range(x0 + 600, x1 - 600, 1000):
        drawing.box("mcon", x, y0 + 120, x + 170, y0 + 290)
    for side in sides(outline, w):
        drawing.box("met1", *side)
    if label:
        drawing.label(label, 2000, y0 + w // 2)


def drawn_block(tap_offset=0, width=4000, ring=True, **ring_options):
    """MB's farthest finger point lies tap_offset past the 2 um spacing."""
    drawing = Drawing()
    finger_group(drawing, 0, 0, 1000 - SPACING - tap_offset, width)
    drawing.box("dnwell", -4000, 7000, 4000, 17000)
    for side in sides((-4400, 6600, 4400, 17400), 1400):
        drawing.box("nwell", *side)
    finger_group(drawing, 0, 10000, -500)
    if ring:
        guard_ring(drawing, **ring_options)
    return drawing


def block(path, **options):
    return drawn_block(**options).write(path)


def limits_target(folder, fingers=2, limits=LIMITS):
    text = BASE.read_text()
    text = text.replace("fingers = 300", "fingers = 2", 1)
    text = text.replace("fingers = 300", f"fingers = {fingers}", 1)
    path = folder / "small.toml"
    path.write_text(text + limits)
    return path


def run_check(name, gds, target_path):
    done = subprocess.run([CHECK_PYTHON, str(CHECKS / f"{name}.py"), str(gds), str(target_path)],
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture
def small(tmp_path):
    return limits_target(tmp_path)


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path, small):
    code, text = run_check("guard_ring", block(tmp_path / "closed.gds"), small)
    assert code == 0, text
    assert "closed around all 2 groups" in text
    assert "bottom 0.410 um" in text and "pitch 0.340 um" in text
    assert "ring net reaches the VSS label on met1" in text
    assert text.rstrip().endswith("guard_ring: PASS")


def test_one_grid_step_gap_found(tmp_path, small):
    code, text = run_check("guard_ring", block(tmp_path / "gap.gds", gap=5), small)
    assert code == 1, text
    assert re.search(r"guard ring open: gap of 0\.005 um at \(0\.00\d, -3\.795\) um", text)
    assert text.rstrip().endswith("guard_ring: FAIL")


def test_ring_without_contacts_fails(tmp_path, small):
    code, text = run_check("guard_ring", block(tmp_path / "bare.gds", contacts=False), small)
    assert code == 1, text
    assert "guard ring carries no contacts" in text


def test_ring_off_ground_fails(tmp_path, small):
    code, text = run_check("guard_ring", block(tmp_path / "floating.gds", label="VDD_H"), small)
    assert code == 1 and "no VSS label" in text, text

    drawing = drawn_block(label=None)
    drawing.box("met1", 20000, 0, 21000, 1000)
    drawing.label("VSS", 20500, 500)
    code, text = run_check("guard_ring", drawing.write(tmp_path / "apart.gds"), small)
    assert code == 1 and "guard ring is not tied to VSS" in text, text


def test_ring_around_one_device_fails(tmp_path, small):
    gds = block(tmp_path / "partial.gds", outline=(-8000, -4000, 8000, 6000))
    code, text = run_check("guard_ring", gds, small)
    assert code == 1 and "guard ring leaves 1 of 2 finger groups outside" in text, text


def test_no_ring_fails(tmp_path, small):
    code, text = run_check("guard_ring", block(tmp_path / "none.gds", ring=False), small)
    assert code == 1 and "no guard ring" in text, text


# ----------------------------------------------------------------------------
# Taps and finger width
# ----------------------------------------------------------------------------

def test_finger_at_the_spacing_passes(tmp_path, small):
    code, text = run_check("taps", block(tmp_path / "at.gds"), small)
    assert code == 0, text
    assert re.search(r"worst finger +MB, finger at \(0\.925, 2\.000\) um, 2\.000 um from the tap", text)
    assert text.rstrip().endswith("taps: PASS")


def test_finger_one_step_past_the_spacing_fails(tmp_path, small):
    code, text = run_check("taps", block(tmp_path / "past.gds", tap_offset=5), small)
    assert code == 1, text
    assert "MB finger at (0.925, 2.000) um lies 2.005 um from a tap, past the 2.000 um tap spacing" in text


def test_wide_finger_fails(tmp_path, small):
    code, text = run_check("taps", block(tmp_path / "wide.gds", width=4005), small)
    assert code == 1, text
    assert "is 4.005 um wide, past the 4.000 um finger width" in text


def test_other_gate_length_left_out(tmp_path, small):
    drawing = drawn_block()
    finger_group(drawing, 3000, 0, 5000, length=300)
    gds = drawing.write(tmp_path / "inverter.gds")
    for check in ("guard_ring", "taps"):
        code, text = run_check(check, gds, small)
        assert code == 0, text
        assert re.search(r"other nfet groups +1, not drawn at the clamp's 0\.15 um, left out", text)
    assert "4 in 2 groups, MT 2 in isolated p-wells, MB 2 in the substrate" in text


def test_finger_count_against_target(tmp_path):
    target_path = limits_target(tmp_path, fingers=3)
    for check in ("taps", "guard_ring"):
        code, text = run_check(check, block(tmp_path / "count.gds"), target_path)
        assert code == 1 and "2 clamp fingers in the substrate, but the target gives MB 3" in text, text


# ----------------------------------------------------------------------------
# Input that cannot be checked
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("check", ["guard_ring", "taps"])
def test_empty_file(tmp_path, small, check):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    code, text = run_check(check, empty, small)
    assert code == 2 and "empty file" in text and f"{check}: ERROR" in text, text


@pytest.mark.parametrize("check", ["guard_ring", "taps"])
def test_no_tap_layer(tmp_path, small, check):
    drawing = Drawing()
    for name in LAYERS:
        if name != "tap":
            drawing.box(name, 0, 0, 1000, 1000)
    code, text = run_check(check, drawing.write(tmp_path / "no_tap.gds"), small)
    assert code == 2 and "has no tap (65/44)" in text, text


@pytest.mark.parametrize("check", ["guard_ring", "taps"])
def test_missing_gds(tmp_path, small, check):
    code, text = run_check(check, tmp_path / "absent.gds", small)
    assert code == 2 and "no such GDS file" in text, text


@pytest.mark.parametrize("check", ["guard_ring", "taps"])
def test_unreadable_gds(tmp_path, small, check):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file\n" * 20)
    code, text = run_check(check, garbled, small)
    assert code == 2 and "not a readable GDS file" in text, text


def test_missing_cell(tmp_path, small):
    drawing = Drawing(cell="other")
    drawing.box("tap", 0, 0, 1000, 1000)
    code, text = run_check("taps", drawing.write(tmp_path / "other.gds"), small)
    assert code == 2 and "no cell rail_clamp_2x (cells: other)" in text, text


def test_target_without_limits(tmp_path):
    code, text = run_check("guard_ring", block(tmp_path / "closed.gds"), limits_target(tmp_path, limits=""))
    assert code == 2 and "no [layout] section" in text, text


def test_wrong_arguments():
    done = subprocess.run([CHECK_PYTHON, str(CHECKS / "taps.py")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "usage" in done.stdout


# ----------------------------------------------------------------------------
# The block
# ----------------------------------------------------------------------------
# Each build draws a copy of the block with Magic, so a missing tool fails
# here rather than skipping.

def built_block(folder, patches=(), cell=CELL):
    for part in ("hutch_rail", "targets"):
        shutil.copytree(ROOT / part, folder / part)
    for patch in patches:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    subprocess.run([sys.executable, "-m", "hutch_rail", "layout", f"targets/{cell}.toml",
                    "--out", f"{cell}.tcl", "--gds", f"{cell}.gds"], cwd=folder, check=True, capture_output=True)
    magicrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), f"{cell}.tcl"],
                   cwd=folder, check=True, capture_output=True, timeout=600)
    gds = folder / f"{cell}.gds"
    assert gds.is_file() and gds.stat().st_size > 0
    return gds, folder / "targets" / f"{cell}.toml"


@pytest.fixture(scope="module")
def clean_block(tmp_path_factory):
    return built_block(tmp_path_factory.mktemp("clean"))


def test_block_passes_both_checks(clean_block):
    gds, target_path = clean_block
    code, text = run_check("guard_ring", gds, target_path)
    assert code == 0, text
    assert "closed around all 66 groups" in text and "ring net reaches the VSS label on met4" in text
    code, text = run_check("taps", gds, target_path)
    assert code == 0, text
    assert "656 in 66 groups, MT 328 in isolated p-wells, MB 328 in the substrate" in text
    assert re.search(r"worst finger +MB, .* 2\.650 um from the tap", text)


def test_1x_block_passes_both_checks(tmp_path):
    gds, target_path = built_block(tmp_path, cell="rail_clamp_1x")
    fingers = target.load(target_path).fets["MN"]["fingers"]
    groups = -(-fingers // 10)
    code, text = run_check("guard_ring", gds, target_path)
    assert code == 0, text
    assert f"closed around all {groups} groups" in text and "ring net reaches the VSS label on met4" in text
    code, text = run_check("taps", gds, target_path)
    assert code == 0, text
    assert f"{fingers} in {groups} groups, MN {fingers} in the substrate" in text
    assert re.search(r"other nfet groups +\d+, not drawn at the clamp's 0\.18 um, left out", text)
    assert re.search(r"worst finger +MN, .* 2\.800 um from the tap", text)


def test_moved_tap_column_caught(tmp_path):
    gds, target_path = built_block(tmp_path, [PATCHES / "tap_moved.patch"])
    code, text = run_check("taps", gds, target_path)
    assert code == 1, text
    assert "lies 3.005 um from a tap, past the 3.000 um tap spacing" in text


def test_dropped_ring_caught(tmp_path):
    gds, target_path = built_block(tmp_path, [FAULTS / "guard_ring_dropped.patch"])
    code, text = run_check("guard_ring", gds, target_path)
    assert code == 1 and "no guard ring" in text, text


def test_fault_entry_names_the_check():
    text = (ROOT / "signoff" / "rail_clamp_2x.toml").read_text()
    entry = re.search(r'(?ms)^\[\[fault\]\]\nname +?= "guard_ring_dropped"\n(.*?)(?:\n\n|\Z)', text)
    assert entry, "no guard_ring_dropped fault"
    assert 'command = "make check-layout"' in entry[1] and 'says    = "no guard ring"' in entry[1]
    assert (FAULTS / "guard_ring_dropped.patch").read_text().startswith("Deliberate test bug:")
