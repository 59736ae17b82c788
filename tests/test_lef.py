# ----------------------------------------------------------------------------
# test_lef.py : LEF abstract read back against the drawn layout
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from collections import defaultdict

import klayout.db as db
import pytest

from conftest import ROOT
from hutch_rail import layout, lef
from hutch_rail import target as targets
from hutch_rail.__main__ import main

TARGET = ROOT / "targets" / "rail_clamp_2x.toml"
TARGET_1X = ROOT / "targets" / "rail_clamp_1x.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
TECH_LEF = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

PORTS = {
    "VDD_H": ("met4", "POWER"),
    "VDD":   ("met3", "POWER"),
    "VSS":   ("met4", "GROUND"),
}


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def canvas():
    return layout.draw(targets.load(TARGET))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "rail_clamp_2x.lef"
    assert main(["lef", str(TARGET), "--out", str(path)]) == 0
    return path


def read_back(path):
    options = db.LoadLayoutOptions()
    config = db.LEFDEFReaderConfiguration()
    config.pin_property_name = "pin"
    options.lefdef_config = config
    found = db.Layout()
    found.read(str(path), options)
    return found


@pytest.fixture(scope="module")
def abstract(written):
    return read_back(written)


def layer(found, name, cell="rail_clamp_2x"):
    """Every shape of the macro on one of KLayout's LEF layers, such as met4.PIN."""
    cell = found.cell(cell)
    index = next((i for i in found.layer_indexes() if found.get_info(i).name == name), None)
    return [] if index is None else list(cell.shapes(index).each())


def drawn(canvas, magic_layer):
    return db.Region([db.Box(*box) for box in canvas.shapes.get(magic_layer, [])])


# ----------------------------------------------------------------------------
# Read back by KLayout
# ----------------------------------------------------------------------------

def test_size_is_the_extent_of_the_gds(canvas, abstract, tmp_path):
    gds = tmp_path / "rail_clamp_2x.gds"
    tcl = layout.write(TARGET, tmp_path / "rail_clamp_2x.tcl", gds)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(tcl)],
                         cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and gds.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    written = db.Layout()
    written.read(str(gds))

    outlines = layer(abstract, "OUTLINE")
    assert len(outlines) == 1
    assert outlines[0].box == written.top_cell().bbox()
    assert outlines[0].box == db.Box(*lef.outline(canvas))


def test_pins_are_the_ports(abstract):
    found = {}
    for name, (metal, _) in PORTS.items():
        for shape in layer(abstract, f"{metal}.PIN"):
            found.setdefault(shape.property("pin"), set()).add(metal)
    assert found == {name: {metal} for name, (metal, _) in PORTS.items()}


def test_each_pin_lies_on_its_metal_and_holds_its_label(canvas, abstract):
    pins = defaultdict(db.Region)
    for metal in {metal for metal, _ in PORTS.values()}:
        for shape in layer(abstract, f"{metal}.PIN"):
            pins[shape.property("pin")].insert(shape.box)
    lef_layers = {name: magic for magic, name in lef.ROUTING.items()}
    labelled = set()
    for name, magic_layer, x0, y0, x1, y1, _ in canvas.labels:
        metal = drawn(canvas, magic_layer)
        assert lef_layers[PORTS[name][0]] == magic_layer
        assert (pins[name] - metal).is_empty(), f"{name} reaches off its {magic_layer}"
        assert (db.Region(db.Box(x0, y0, x1, y1)) - pins[name]).is_empty(), f"{name} leaves its label bare"
        labelled.add(name)
    assert labelled == set(PORTS)


def test_every_metal_is_under_a_pin_or_an_obstruction(canvas, abstract):
    for magic_layer, name in lef.ROUTING.items():
        cover = db.Region([shape.box for kind in ("PIN", "OBS") for shape in layer(abstract, f"{name}.{kind}")])
        bare = drawn(canvas, magic_layer) - cover
        assert bare.is_empty(), f"{name} bare at {bare.bbox()}"


def test_pins_do_not_touch_one_another(abstract):
    for metal in {metal for metal, _ in PORTS.values()}:
        nets = defaultdict(db.Region)
        for shape in layer(abstract, f"{metal}.PIN"):
            nets[shape.property("pin")].insert(shape.box)
        names = sorted(nets)
        for n, first in enumerate(names):
            for second in names[n + 1:]:
                assert nets[first].interacting(nets[second]).is_empty(), f"{first} touches {second} on {metal}"


def test_1x_abstract_has_its_rails_on_metal4(tmp_path):
    path = tmp_path / "rail_clamp_1x.lef"
    assert main(["lef", str(TARGET_1X), "--out", str(path)]) == 0
    found = read_back(path)
    pins = {(shape.property("pin"), metal) for metal in lef.ROUTING.values()
            for shape in layer(found, f"{metal}.PIN", "rail_clamp_1x")}
    assert pins == {("VDD", "met4"), ("VSS", "met4")}
    text = path.read_text()
    assert re.search(r"PIN VDD\n.*\n    USE POWER ;", text) and re.search(r"PIN VSS\n.*\n    USE GROUND ;", text)

    canvas = layout.draw(targets.load(TARGET_1X))
    for magic_layer, name in lef.ROUTING.items():
        cover = db.Region([shape.box for kind in ("PIN", "OBS") for shape in layer(found, f"{name}.{kind}", "rail_clamp_1x")])
        bare = drawn(canvas, magic_layer) - cover
        assert bare.is_empty(), f"{name} bare at {bare.bbox()}"


# ----------------------------------------------------------------------------
# Read back by OpenROAD
# ----------------------------------------------------------------------------

def test_openroad_places_the_macro_with_its_pins(written, canvas, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {TECH_LEF}\n"
        f"read_lef {written}\n"
        "set master [[ord::get_db] findMaster rail_clamp_2x]\n"
        'puts "master [$master getType] [$master getWidth] [$master getHeight] [$master getOrigin]"\n'
        "foreach term [$master getMTerms] {\n"
        "  foreach pin [$term getMPins] {\n"
        "    foreach box [$pin getGeometry] {\n"
        '      puts "pin [$term getName] [$term getSigType] [[$box getTechLayer] getName]"\n'
        "    }\n"
        "  }\n"
        "}\n")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"\[(ERROR|WARNING) ODB", run.stdout), run.stdout

    x0, y0, x1, y1 = lef.outline(canvas)
    assert f"master BLOCK {x1 - x0} {y1 - y0} {-x0} {-y0}" in run.stdout
    pins = set(re.findall(r"(?m)^pin (\S+) (\S+) (\S+)$", run.stdout))
    assert pins == {(name, use, metal) for name, (metal, use) in PORTS.items()}


# ----------------------------------------------------------------------------
# Generator faults
# ----------------------------------------------------------------------------

def test_missing_target_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "lef" / "rail_clamp_2x.lef"
    assert main(["lef", str(tmp_path / "absent.toml"), "--out", str(out)]) == 2
    assert "no such target file" in capsys.readouterr().err
    assert not out.parent.exists()


def test_missing_sizes_file_fails_and_writes_nothing(tmp_path, capsys):
    copied = tmp_path / "rail_clamp_2x.toml"
    shutil.copy(TARGET, copied)
    out = tmp_path / "lef" / "rail_clamp_2x.lef"
    assert main(["lef", str(copied), "--out", str(out)]) == 2
    assert "no sizes file" in capsys.readouterr().err
    assert not out.parent.exists()


def test_canvas_without_a_port_label_fails(tmp_path, monkeypatch, capsys):
    bare = layout.Canvas()
    bare.box("m3", 0, 0, 1000, 1000)
    with pytest.raises(lef.LefError, match="no port label"):
        lef.abstract(bare, "bare", "bare.toml")

    monkeypatch.setattr(layout, "draw", lambda target: bare)
    out = tmp_path / "lef" / "rail_clamp_2x.lef"
    assert main(["lef", str(TARGET), "--out", str(out)]) == 2
    assert "no port label" in capsys.readouterr().err
    assert not out.exists()


def test_label_off_its_metal_fails():
    stray = layout.Canvas()
    stray.box("m3", 0, 0, 1000, 1000)
    stray.port("VDD", "m3", 2000, 0, 2500, 500, "power")
    with pytest.raises(lef.LefError, match="no m3"):
        lef.abstract(stray, "stray", "stray.toml")


def test_two_ports_on_one_piece_fail():
    shorted = layout.Canvas()
    shorted.box("m4", 0, 0, 1000, 1000)
    shorted.box("m4", 1000, 0, 2000, 1000)
    shorted.port("VDD_H", "m4", 0, 0, 500, 500, "power")
    shorted.port("VSS", "m4", 1500, 0, 2000, 500, "ground")
    with pytest.raises(lef.LefError, match="short"):
        lef.abstract(shorted, "shorted", "shorted.toml")
