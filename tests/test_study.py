# ----------------------------------------------------------------------------
# test_study.py : helpers of the schematic studies
# ----------------------------------------------------------------------------

import pytest

from hutch_rail import study

def test_devices_carry_their_terminals():
    found = dict(study.devices())
    assert found["MR"] == ["top", "rc", "VDD", "VDD"]
    assert found["R1_4"] == ["r1_3", "rc", "VDD"]
    assert found["C2"] == ["cmid", "VSS"]
    assert "VSS" in study.nets() and study.probe("VSS") is None


def test_cut_cell_leaves_a_tenth_of_the_capacitance(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    path, side = study.cut_cell()
    assert "XC1   rc    cmid  sky130_fd_pr__cap_mim_m3_1 w=12.9653" in path.read_text()
    assert study.mim_capacitance_ratio("ss_125", side) == pytest.approx(0.1, rel=0.02)


def test_hand_tau_spread_matches_the_plan():
    nominal = study.hand_tau("tt_27")["tau"]
    assert nominal == pytest.approx(1e-6, rel=0.05)
    assert study.hand_tau("ss_125")["tau"] / nominal == pytest.approx(0.60, abs=0.01)
    assert study.hand_tau("ff_m40")["tau"] / nominal == pytest.approx(1.52, abs=0.02)
