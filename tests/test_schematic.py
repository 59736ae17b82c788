# ----------------------------------------------------------------------------
# test_schematic.py : corner runs of a block and their verdicts
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import ROOT
from hutch_rail import schematic, sim

LIMITS = """\
[[corner]]
name = "a"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "b"
process = "tt"
vdd = 1.8
temp = 125

[[spec]]
name = "peak"
figure = "pulse.vdd_peak_v"
max = 3.6

[[spec]]
name = "standby"
figure = "standby.i_vdd_na"
max = 150
corners = ["a"]

[[spec]]
name = "hot"
figure = "standby.i_vdd_na"
max = 100
corners = ["b"]
stretch = true

[[spec]]
name = "floor"
figure = "pulse.vdd_plateau_v"
min = 2.0

[[spec]]
name = "mismatch"
figure = "pulse.vdd_peak_v"
max = 3.6
samples = 30

[[spec]]
name = "area"
figure = "rail_clamp_1x.area_um2"
max = 30000
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def rows_of(limits, results):
    points = sim.corners(limits)
    return {row[0]: row[1:] for row in schematic.verdicts(limits, points, results)}


def test_verdicts_take_the_worst_corner(limits):
    results = {("pulse", "a"): {"vdd_peak_v": 3.1, "vdd_plateau_v": 2.5},
               ("pulse", "b"): {"vdd_peak_v": 3.4, "vdd_plateau_v": 1.9},
               ("standby", "a"): {"i_vdd_na": 2.0},
               ("standby", "b"): {"i_vdd_na": 400.0}}
    rows = rows_of(limits, results)
    assert rows["peak"] == ("meets", 3.4, "b", False)
    assert rows["standby"] == ("meets", 2.0, "a", False)
    assert rows["hot"] == ("misses", 400.0, "b", True)
    assert rows["floor"] == ("misses", 1.9, "b", False)
    assert rows["mismatch"][0] == "not run" and rows["area"][0] == "not run"


def test_a_run_without_its_figure_fails(limits):
    results = {("pulse", "a"): {"vdd_peak_v": 3.1, "vdd_plateau_v": 2.5},
               ("pulse", "b"): {"error": "deck.sp: timestep too small"},
               ("standby", "a"): {"i_vdd_na": 2.0},
               ("standby", "b"): {"i_vdd_na": 40.0}}
    verdict, value, corner, _ = rows_of(limits, results)["peak"]
    assert verdict == "fails" and math.isnan(value) and corner == "b"


def test_printed_names_leave_out_meas_steps(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.control\nmeas tran vpeak max v(vdd)\nlet vdd_peak_v = vpeak\n"
                    "print vdd_peak_v t90_ns\n.endc\n.end\n")
    assert schematic.printed(deck) == ["vdd_peak_v", "t90_ns"]


def test_one_rail_block_meets_its_binding_rows(tmp_path, capsys):
    code = schematic.main([str(ROOT / "targets" / "rail_clamp_1x.toml"), "--folder", str(tmp_path), "--workers", "3"])
    text = capsys.readouterr().out
    assert code == 0, text
    for row in ("standby_current", "pulse_peak_vdd", "pulse_peak_vdd_powered", "powerup_clamp_current",
                "device_stress", "standby_current_hot", "pulse_turn_on"):
        assert f"{row:<26} meets" in text, row
