# ----------------------------------------------------------------------------
# test_layout.py : floorplan choice and the layout writer's Tcl
# ----------------------------------------------------------------------------

import re
import shutil

import pytest

from conftest import CASES, ROOT
from hutch_rail import layout, target
from hutch_rail.__main__ import main

PROJECT = ROOT / "targets" / "rail_clamp_2x.toml"
ONE_X   = ROOT / "targets" / "rail_clamp_1x.toml"
BASE    = CASES / "targets" / "base.toml"


def renamed(tmp_path, name):
    text = BASE.read_text()
    assert 'name = "rail_clamp_2x"' in text
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace('name = "rail_clamp_2x"', f'name = "{name}"', 1))
    return path


# ----------------------------------------------------------------------------
# Floorplans
# ----------------------------------------------------------------------------

def test_every_project_block_has_a_floorplan():
    for path in (ROOT / "targets").glob("*.toml"):
        if not path.name.endswith(".sizes.toml"):
            assert target.load(path).name in layout.known()


@pytest.fixture
def unplanned(monkeypatch):
    """A block that the target reader knows and no floorplan draws."""
    monkeypatch.setitem(target.BLOCKS, "rail_clamp_9x", target.BLOCKS["rail_clamp_2x"])


def test_block_without_floorplan_is_named(tmp_path, unplanned):
    path = renamed(tmp_path, "rail_clamp_9x")
    with pytest.raises(target.TargetError) as caught:
        layout.write(path, tmp_path / "out.tcl", tmp_path / "out.gds")
    message = str(caught.value)
    assert "rail_clamp_9x has no floorplan" in message
    assert str(path) in message and "rail_clamp_2x" in message
    assert not (tmp_path / "out.tcl").exists()


def test_command_line_reports_missing_floorplan(tmp_path, capsys, unplanned):
    path = renamed(tmp_path, "rail_clamp_9x")
    status = main(["layout", str(path), "--out", str(tmp_path / "out.tcl"), "--gds", str(tmp_path / "out.gds")])
    assert status == 2
    assert "rail_clamp_9x has no floorplan" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_write_draws_rail_clamp_2x(tmp_path):
    tcl = layout.write(PROJECT, tmp_path / "layout" / "rail_clamp_2x.tcl", tmp_path / "gds" / "rail_clamp_2x.gds")
    lines = tcl.read_text().splitlines()
    assert "cellname rename (UNNAMED) rail_clamp_2x" in lines
    assert f"gds write {tmp_path / 'gds' / 'rail_clamp_2x.gds'}" in lines
    assert lines[-1] == "quit -noprompt"
    labels = [line.split()[1] for line in lines if line.startswith("label ")]
    assert labels == ["VDD_H", "VSS", "VDD"]
    painted = {line.rsplit(" ", 1)[1] for line in lines if "; paint " in line}
    assert {"dnwell", "nfet", "pfet", "xres", "mimcap", "m4"} <= painted


def test_write_draws_rail_clamp_1x(tmp_path):
    tcl = layout.write(ONE_X, tmp_path / "rail_clamp_1x.tcl", tmp_path / "rail_clamp_1x.gds")
    lines = tcl.read_text().splitlines()
    assert "cellname rename (UNNAMED) rail_clamp_1x" in lines
    labels = [line.split()[1] for line in lines if line.startswith("label ")]
    assert labels == ["VDD", "VSS"]
    assert [line for line in lines if line.startswith("port use ")] == ["port use power", "port use ground"]
    painted = {line.rsplit(" ", 1)[1] for line in lines if "; paint " in line}
    assert {"nwell", "nfet", "pfet", "xres", "mimcap", "m4"} <= painted and "dnwell" not in painted


def test_1x_follows_its_sizes(tmp_path):
    """Fingers of another count and width come out of the sizes file alone."""
    shutil.copy(ONE_X, tmp_path / ONE_X.name)
    sizes = ONE_X.with_name("rail_clamp_1x.sizes.toml").read_text()
    old = re.search(r'\[sizes\.MN\]\nw       = "4 um"\nl       = "0\.18 um"\nfingers = \d+\n', sizes)[0]
    new = '[sizes.MN]\nw       = "3 um"\nl       = "0.18 um"\nfingers = 253\n'
    (tmp_path / "rail_clamp_1x.sizes.toml").write_text(sizes.replace(old, new))
    canvas = layout.draw(target.load(tmp_path / ONE_X.name))
    gates = [box for box in canvas.shapes["nfet"] if (box[2] - box[0], box[3] - box[1]) == (180, 3000)]
    assert len(gates) == 253
