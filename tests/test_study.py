# ----------------------------------------------------------------------------
# test_study.py : helpers of the schematic studies
# ----------------------------------------------------------------------------

import tomllib

import pytest

from conftest import CASES
from hutch_rail import study, target


def test_devices_carry_their_terminals():
    found = dict(study.devices())
    assert found["MR"] == ["top", "rc", "VDD", "VDD"]
    assert found["R1"] == ["VDD_H", "rc", "VDD"]
    assert found["C2"] == ["cmid", "VSS"]
    assert "VSS" in study.nets() and study.probe("VSS") is None


def test_cut_cell_leaves_a_tenth_of_the_capacitance(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    path, side = study.cut_cell()
    drawn = target.load(study.TARGET).capacitors["C1"]["w"]
    assert side == pytest.approx(drawn / 10 ** 0.5, abs=1e-3)
    assert f"XC1   rc    cmid  sky130_fd_pr__cap_mim_m3_1 w={side:g}" in path.read_text()
    assert study.mim_capacitance_ratio("ss_125", side) == pytest.approx(0.1, rel=0.02)


def test_hand_tau_spread_matches_the_plan():
    """The hand value against the sizing tool's prediction at tt_27, and the
    spread of the plan's corners."""
    nominal = study.hand_tau("tt_27")["tau"]
    predicted = tomllib.loads(study.TARGET.with_name("rail_clamp_2x.sizes.toml").read_text())["predictions"]
    assert nominal == pytest.approx(float(predicted["tau_tt_27"].split()[0]) * 1e-9, rel=0.05)
    assert study.hand_tau("ss_125")["tau"] / nominal == pytest.approx(0.60, abs=0.01)
    assert study.hand_tau("ff_m40")["tau"] / nominal == pytest.approx(1.52, abs=0.02)


def test_attempt_adds_parts_on_net_pieces(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    additions = study.ATTEMPTS["mim_30"][1] + study.ATTEMPTS["mos_mid"][1]
    path = study.attempt_cell("trial", False, additions, CASES / "study" / "pieces.spice")
    added = [line for line in path.read_text().splitlines() if line.startswith("XADD")]
    assert added == [
        "XADD0 VDD_H__label0xt1 top__w_n1_2t3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        "XADD1 top__w_n1_2t3 gate__a_n8_9t1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        "XADD2 VSS__label1xt2 mid__w_n4_5t6 VSS__label1xt2 VSS__label1xt2 sky130_fd_pr__nfet_01v8 w=5 l=1 m=120",
    ]
    assert path.read_text().rstrip().endswith(".ends")


def test_attempt_on_a_missing_net_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    with pytest.raises(study.sim.SimulationError, match="no piece of net cmid"):
        study.attempt_cell("trial", False, [("cmid", "VSS", "cap_mim_m3_1", 30)], CASES / "study" / "pieces.spice")


def test_small_release_replaces_every_finger(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    path = study.attempt_cell("trial", True, [], CASES / "study" / "pieces.spice")
    releases = [line for line in path.read_text().splitlines() if "rc__" in line and "nfet" in line]
    assert releases == ["X2 top__w_n1_2t4 rc__a_n3_3t1 VDD__label2xt1 VDD__label2xt1 sky130_fd_pr__nfet_01v8 w=2 l=1"]
    assert "X4 " not in path.read_text() and "X5 " in path.read_text()


def test_small_release_needs_a_release(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    with pytest.raises(study.sim.SimulationError, match="no release device"):
        study.attempt_cell("trial", True, [], CASES / "stress" / "flat.spice")


def loss_cell():
    return (CASES / "study" / "loss.spice").read_text()


def changed(before, after):
    return sorted(set(before.splitlines()) ^ set(after.splitlines()))


def test_variant_shorts_only_the_named_nets():
    text = loss_cell()
    after = study.parasitic_variant(text, shorted=("VDD", "n1"))
    assert changed(text, after) == sorted([
        "Rw0 VDD VDD__label0xt3 0.683154", "Rw0 VDD VDD__label0xt3 1m",
        "Rw1 VDD__label0xt3 VDD__label0xt4 1.2e1", "Rw1 VDD__label0xt3 VDD__label0xt4 1m",
        "Rw5 n1__a_2_3t1 n1__a_2_3n4 93.7178", "Rw5 n1__a_2_3t1 n1__a_2_3n4 1m",
    ])
    assert study.parasitic_variant(text) == text


def test_variant_removes_the_capacitors_on_the_named_nets():
    text = loss_cell()
    after = study.parasitic_variant(text, removed=("n1", "n2", "gate"))
    assert changed(text, after) == sorted([
        "Cw1 n1__a_2_3t1 gate__a_4_5t1 3.84725e-14",
        "Cw2 VDD__label0xt3 n2__a_6_7t1 8.62665e-15",
    ])
    assert "X3 rc__a_0_1t3" in after and after.rstrip().endswith(".ends rail_clamp_1x")


def test_variant_finds_every_net():
    assert study.cell_nets(loss_cell()) == {"VDD", "VSS", "gate", "n1", "n2", "rc"}


def test_variant_needs_the_cell():
    with pytest.raises(study.sim.SimulationError, match="no subcircuit rail_clamp_1x"):
        study.parasitic_variant(loss_cell().replace("rail_clamp_1x", "rail_clamp_2x"), shorted=("VDD",))


@pytest.mark.parametrize("arguments", [{"shorted": ("VDD", "top")}, {"removed": ("top",)}])
def test_variant_on_an_unknown_net_fails(arguments):
    with pytest.raises(study.sim.SimulationError, match="no net top"):
        study.parasitic_variant(loss_cell(), **arguments)


def test_variant_on_a_garbled_resistor_fails():
    with pytest.raises(study.sim.SimulationError, match="does not parse in 'Rw4 "):
        study.parasitic_variant(loss_cell().replace("1344.21", "13x4"))
