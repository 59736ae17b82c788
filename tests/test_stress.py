# ----------------------------------------------------------------------------
# test_stress.py : terminal-pair stress measure
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import numpy
import pytest

from conftest import CASES, ROOT
from hutch_rail import render, sim, stress

STRESS = CASES / "stress"


def phase(nodes, rows):
    names = ["time"] + [f"v(xdut.{node})" if node not in ("vddh", "vdd") else f"v({node})" for node in nodes]
    return names, numpy.array(rows, dtype=float)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def test_flat_cell_read():
    ports, found = stress.devices((STRESS / "flat.spice").read_text(), "demo")
    assert ports == ["VDD_H", "VDD", "VSS"]
    assert [device.name for device in found] == ["X1", "X2", "X3", "X4"]
    assert found[1].terminals == {"d": "top", "g": "rc", "s": "VDD_H", "b": "VDD_H"}
    assert found[2].terminals == {"r0": "VDD_H", "r1": "rc", "sub": "VDD"}


def test_short_line_fails():
    with pytest.raises(stress.StressError, match="takes 4 terminals"):
        stress.devices((STRESS / "short_line.spice").read_text(), "demo")


def test_nested_cell_fails():
    with pytest.raises(stress.StressError, match="not a kit device"):
        stress.devices((STRESS / "nested.spice").read_text(), "demo")


def test_missing_cell_fails():
    with pytest.raises(stress.StressError, match="no subcircuit other"):
        stress.devices((STRESS / "flat.spice").read_text(), "other")


def test_truncated_raw_fails():
    with pytest.raises(stress.StressError, match="values for 3 variables"):
        stress.read_raw(STRESS / "truncated_raw.bin")


def test_text_file_is_no_raw():
    with pytest.raises(stress.StressError, match="not a binary raw file"):
        stress.read_raw(STRESS / "flat.spice")


# ----------------------------------------------------------------------------
# Worst pair
# ----------------------------------------------------------------------------

def two_devices():
    return [stress.Device("XA", "sky130_fd_pr__cap_mim_m3_1", {"c0": "a", "c1": "b"}),
            stress.Device("XB", "sky130_fd_pr__cap_mim_m3_1", {"c0": "c", "c1": "VSS"})]


@pytest.mark.parametrize("a_span, c_span, device", [(1.9, 1.7, "XA"), (1.7, 1.9, "XB")])
def test_worst_in_both_orders(a_span, c_span, device):
    rows = [[0.0, 0.0, 0.0, 0.0], [1e-6, a_span, 0.0, c_span], [2e-6, 0.1, 0.0, 0.1]]
    worst = stress.worst_pair(two_devices(), {"powerup": phase(["a", "b", "c"], rows)})
    assert worst.device == device and worst.volts == pytest.approx(max(a_span, c_span))
    assert worst.time == pytest.approx(1e-6)


@pytest.mark.parametrize("first, second, phase_name", [(1.2, 1.6, "powerup"), (1.6, 1.2, "standby")])
def test_worst_over_phases(first, second, phase_name):
    standby = (["v(xdut.a)", "v(xdut.b)", "v(xdut.c)"], numpy.array([[first, 0.0, 0.0]]))
    powerup = phase(["a", "b", "c"], [[0.0, 0.0, 0.0, 0.0], [1e-6, -second, 0.0, 0.0]])
    worst = stress.worst_pair(two_devices(), {"standby": standby, "powerup": powerup})
    assert worst.phase == phase_name and worst.volts == pytest.approx(max(first, second))


def test_negative_difference_counts():
    rows = [[0.0, -0.5, 1.5, 0.0]]
    assert stress.worst_pair(two_devices(), {"powerup": phase(["a", "b", "c"], rows)}).volts == pytest.approx(2.0)


def test_missing_node_fails():
    with pytest.raises(stress.StressError, match="node xdut.c"):
        stress.worst_pair(two_devices(), {"powerup": phase(["a", "b"], [[0.0, 1.0, 0.0]])})


# ----------------------------------------------------------------------------
# Clamp draw
# ----------------------------------------------------------------------------

def draw_phase(currents):
    rows = [[1e-6 * index, 1.8, current] for index, current in enumerate(currents)]
    return ["time", "v(vddh)", "i(vvddh)"], numpy.array(rows, dtype=float)


@pytest.mark.parametrize("first, second, phase_name", [(4e-6, 3e-6, "vdd_first_up"),
                                                        (3e-6, 4e-6, "vddh_up_vdd_undriven")])
def test_peak_draw_over_phases(first, second, phase_name):
    peak = stress.peak_clamp_current({"vdd_first_up":         draw_phase([0.0, -first, -1e-7]),
                                      "vddh_up_vdd_undriven": draw_phase([0.0, -1e-7, -second])})
    assert peak.phase == phase_name and peak.amps == pytest.approx(max(first, second))
    assert peak.time == pytest.approx(1e-6 if phase_name == "vdd_first_up" else 2e-6)


def test_current_into_vddh_is_no_draw():
    peak = stress.peak_clamp_current({"vddh_first_down": draw_phase([5e-6, -1e-6, 2e-6])})
    assert peak.amps == pytest.approx(1e-6) and peak.time == pytest.approx(1e-6)


def test_missing_current_fails():
    names, values = draw_phase([-1e-6])
    with pytest.raises(stress.StressError, match="vdd_first_up run holds no current of Vvddh"):
        stress.peak_clamp_current({"vddh_first_up": (names, values),
                                   "vdd_first_up":  (names[:2], values[:, :2])})


def test_sequence_prints_the_draw_as_a_figure(monkeypatch, capsys):
    draws = [stress.Draw(2.5e-6, "vddh_up_vdd_undriven", 5e-4), stress.Draw(1e-6, "vdd_first_up", 1e-3)]
    ranked = [stress.Worst(1.7, "XMT", "d-s", "vddh_first_up", 1e-3)]
    monkeypatch.setattr(stress, "measure", lambda *arguments: (ranked, 1, set(), draws))
    flags = ["--header", "header.spice", "--netlist", "cell.spice"]

    assert stress.main(flags + ["--sequence", "1.8", "--draws"]) == 0
    text = capsys.readouterr().out
    assert dict(sim.FIGURE.findall(text)) == {"i_sequence_clamp_peak_ua": "2.5"}
    assert "in vddh_up_vdd_undriven at 500 us" in text

    assert stress.main(flags + ["--sequence", "1.8"]) == 0
    assert dict(sim.FIGURE.findall(capsys.readouterr().out)) == {"v_pair_sequence_v": "1.7"}

    assert stress.main(flags) == 0
    assert "i_sequence_clamp_peak_ua" not in capsys.readouterr().out


def test_draws_without_the_sequence_fail(capsys):
    assert stress.main(["--header", "header.spice", "--netlist", "cell.spice", "--draws"]) == 1
    assert "needs --sequence" in capsys.readouterr().err


# The terminal pairs of the sequence run at the coarser step, its draws at
# the finer one.
@pytest.mark.parametrize("steps", [stress.RAMP_STEPS, stress.DRAW_STEPS])
def test_sequence_step_bound(steps):
    runs = stress.sequence_phases(3.3, 1.8, 1e-3, 1.8, steps) | stress.undriven_phases(3.3, 1.8, 1e-3, 1.8, steps)
    for stimulus, analysis in runs.values():
        _, step, stop, _, bound = analysis.split()
        assert float(bound) == pytest.approx(float(stop) / steps)


def test_no_inputs_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert stress.main([]) == 1
    assert "no header or netlist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Against a second simulation
# ----------------------------------------------------------------------------

def test_standby_pairs_match_operating_point(tmp_path):
    """MB's drain-source and MT's drain-gate from the stress run against a plain op print."""
    point = sim.corner("tt_27")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(sim.model_lines(point)) + "\n.temp 27\n.param vdd=1.8 vddh=3.3\n")
    cell = ROOT / "cells" / "rail_clamp_2x.spice"
    ranked, count, mims, _ = stress.measure(header, cell, "rail_clamp_2x", 3.3, 1.8, 1e-3, tmp_path / "stress")
    spans = {(worst.device, worst.pair): worst for worst in ranked}

    deck = tmp_path / "op.sp"
    deck.write_text(f"* op\n.include {header}\n.include {cell}\nXdut vddh vdd 0 rail_clamp_2x\n"
                    "Vvddh vddh 0 3.3\nVvdd vdd 0 1.8\n.control\nop\nprint v(xdut.mid) v(xdut.top)\n.endc\n.end\n")
    text = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    mid = float(re.search(r"v\(xdut\.mid\) = (\S+)", text)[1])
    top = float(re.search(r"v\(xdut\.top\) = (\S+)", text)[1])

    assert count == len(re.findall(r"(?m)^X", cell.read_text())) and mims == {"XC1", "XC2"}
    assert spans[("XMB", "d-s")].volts >= mid - 1e-6
    assert spans[("XMB", "d-s")].volts == pytest.approx(mid, abs=1e-4)

    # RM settles mid before the power-up run ends, so its last points can
    # tie with standby and win by microvolts.
    assert spans[("XMB", "d-s")].phase == "standby" or spans[("XMB", "d-s")].time >= 1e-3
    assert spans[("XMT", "d-g")].volts >= 3.3 - top - 1e-6


# ----------------------------------------------------------------------------
# Power sequence edges
# ----------------------------------------------------------------------------

def waveform(line):
    numbers = [float(word) for word in re.search(r"PWL\(([^)]*)\)", line)[1].split()]
    return numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


@pytest.mark.parametrize("apart", [1.5, 1.9])
def test_sequence_edges_keep_to_the_rule(apart):
    runs = stress.sequence_phases(3.3, 1.8, 1e-3, apart)
    assert set(runs) == {"vddh_first_up", "vdd_first_up", "vddh_first_down", "vdd_first_down"}
    reached = {}
    for name, (stimulus, analysis) in runs.items():
        high, low = (waveform(line) for line in stimulus if line.startswith("V"))
        assert f"Rlink vdd_drive vdd {stress.LINK_SHORT:g}" in stimulus, name
        times = numpy.linspace(0, max(high[0][-1], low[0][-1]), 20001)
        vddh, vdd = numpy.interp(times, *high), numpy.interp(times, *low)
        assert (vddh - vdd).max() <= apart + 1e-9, name
        assert (vdd - vddh).max() <= 1e-9, name
        assert {vddh[0], vddh[-1]} == {0.0, 3.3} and {vdd[0], vdd[-1]} == {0.0, 1.8}, name
        reached[name] = ((vddh - vdd).max(), (vdd - vddh).max())
    assert reached["vddh_first_up"][0] == pytest.approx(apart, abs=1e-3)
    assert reached["vdd_first_down"][0] == pytest.approx(apart, abs=1e-3)
    assert reached["vdd_first_up"][1] == pytest.approx(0, abs=1e-3)
    assert reached["vddh_first_down"][1] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("apart, top", [(1.5, 1.5), (1.8, 1.8), (1.9, 1.8)])
def test_undriven_edges_float_vdd_at_the_slew_limit(apart, top):
    runs = stress.undriven_phases(3.3, 1.8, 1e-3, apart)
    assert set(runs) == {"vddh_up_down_vdd_undriven"}
    stimulus, analysis = runs["vddh_up_down_vdd_undriven"]
    sources = [line for line in stimulus if line[0] in "VIEFGHB" and "vdd" in line.split()[1:3]]
    assert sources == [] and {"Rvdd vdd 0 1G", "Cvdd vdd 0 100p"} <= set(stimulus)
    assert f"Rlink vdd_drive vdd {stress.LINK_OPEN:g}" in stimulus
    times, volts = waveform(next(line for line in stimulus if line.startswith("Vvddh")))
    slews = numpy.abs(numpy.diff(volts) / numpy.diff(times))
    assert slews.max() == pytest.approx(3.3 / 1e-3)
    assert volts.max() == pytest.approx(top) and volts.max() <= 1.8 + 1e-12
    assert volts[0] == 0.0 and volts[-1] == 0.0
    assert float(analysis.split()[2]) == pytest.approx(1.1 * times[-1])


# Every edge of the sequence, driven or not, runs in one deck, and each run
# after the first alters the sources and the link to its own.
def test_sequence_edges_share_one_deck():
    runs = stress.sequence_phases(3.3, 1.8, 1e-3, 1.8) | stress.undriven_phases(3.3, 1.8, 1e-3, 1.8)
    (others, members), = stress.shared_decks(runs)
    assert others == list(stress.FLOATING)
    assert [phase for phase, _, _ in members] == list(runs)
    text = stress.deck("header.spice", "cell.spice", "rail_clamp_2x", ["VDD_H", "VDD", "VSS"], others, members)
    assert text.count("\ntran ") == 5 and text.count("\nwrite stress_") == 5
    assert text.count("alter Rlink = 1e+15") == 1 and text.count("alter Rlink = 1e-06") == 3
    assert "Rlink vdd_drive vdd 1e-06" in text.splitlines()


def test_standby_and_power_up_share_one_deck():
    (others, members), = stress.shared_decks(stress.phases(3.3, 1.8, 1e-3))
    assert others == [] and [phase for phase, _, _ in members] == ["standby", "powerup"]
    text = stress.deck("header.spice", "cell.spice", "rail_clamp_2x", ["VDD_H", "VDD", "VSS"], others, members)
    lines = text.splitlines()
    assert "Vvddh vddh 0 PWL(0 3.3)" in lines and "alter @Vvddh[pwl] = [ 0 0 0.001 3.3 ]" in lines
    assert lines.index("op") < lines.index("alter @Vvddh[pwl] = [ 0 0 0.001 3.3 ]") < lines.index("tran 1e-06 0.0012 0 1e-05")


@pytest.mark.parametrize("stimulus", [["Vvddh vddh 0 PWL(0 0 1e-3)"], ["Vvddh vddh 0 PWL(0 x)"],
                                      ["Vvddh vddh 0 3.3", "Vvddh vddh 0 1.8"]])
def test_garbled_sources_fail(stimulus):
    with pytest.raises(stress.StressError):
        stress.shared_decks({"standby": (stimulus, "op")})


# Runs whose fixed lines differ need decks of their own.
def test_other_circuits_get_decks_of_their_own():
    runs = {"first": (["Vvddh vddh 0 3.3", "Cvdd vdd 0 100p"], "op"), "second": (["Vvddh vddh 0 3.3"], "op"),
            "third": (["Vvddh vddh 0 1.8"], "op")}
    assert [[phase for phase, _, _ in members] for _, members in stress.shared_decks(runs)] == [["first"], ["second", "third"]]


def test_unknown_corner_fails(tmp_path, capsys):
    code = stress.main(["--corner", "nocorner", "--netlist", str(STRESS / "flat.spice"), "--folder", str(tmp_path)])
    assert code == 1 and "no corner named nocorner" in capsys.readouterr().err


def test_step_phase_holds_vdd_and_keeps_its_slew():
    (stimulus, analysis), = stress.step_phase(3.3, 1.8, 0.05e6).values()
    high, low = waveform(stimulus[0]), stimulus[1]
    assert low == "Vvdd vdd 0 1.8"
    assert high[1][0] == 1.8 and high[1][-1] == 3.3
    assert (high[1][1] - high[1][0]) / (high[0][1] - high[0][0]) == pytest.approx(0.05e6)
    assert float(analysis.split()[2]) > high[0][1]


# ----------------------------------------------------------------------------
# Clamp draw against a second simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bleed(tmp_path_factory):
    """Sequence runs of one and of two parallel kit resistors from VDD_H to
    VSS, and the current of the lone resistor at 1.8 V from a plain op."""
    folder = tmp_path_factory.mktemp("bleed")
    header = folder / "header.spice"
    header.write_text("\n".join(sim.model_lines(sim.corner("tt_27"))) + "\n.temp 27\n")
    draws = {}
    for name in ("bleed", "bleed_halved"):
        (folder / name).mkdir()
        (folder / name / ".spiceinit").write_text("set num_threads=1\n")
        *_, draws[name] = stress.measure(header, STRESS / f"{name}.spice", "bleed", 3.3, 1.8, 1e-3, folder / name, 1.8,
                                         draws=True)

    deck = folder / "op.sp"
    deck.write_text(f"* op\n.include {header}\nX1 vddh 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20\n"
                    "Vvddh vddh 0 1.8\n.control\nop\nprint -i(Vvddh)\n.endc\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True).stdout
    current = float(re.search(r"-i\(vvddh\) = (\S+)", text)[1])
    return draws, 1.8 / current


def test_undriven_draw_is_the_resistor_at_the_top(bleed):
    """The kit's 2 kOhm/sq over an effective 19.94 by 0.271 um gives near
    147 kOhm, 12 uA at 1.8 V. A 1 % match of the draw against the op rules
    out a wrong sign, unit or phase."""
    draws, resistance = bleed
    top = {draw.phase: draw for draw in draws["bleed"]}["vddh_up_down_vdd_undriven"]
    assert resistance == pytest.approx(2000 * 19.94 / 0.271, rel=0.03)
    assert top.amps == pytest.approx(1.8 / resistance, rel=0.01)
    assert top.time >= 1.8 / 3.3e3 * 0.999

    # the driven edges put 3.3 V across it
    assert draws["bleed"][0].phase in {"vddh_first_up", "vdd_first_up", "vddh_first_down", "vdd_first_down"}
    assert draws["bleed"][0].amps > 1.5 * top.amps


def test_draw_doubles_with_the_resistance_halved(bleed):
    draws, _ = bleed
    assert draws["bleed_halved"][0].amps == pytest.approx(2 * draws["bleed"][0].amps, rel=0.01)
    undriven = [{draw.phase: draw.amps for draw in draws[name]}["vddh_up_down_vdd_undriven"] for name in draws]
    assert undriven[1] == pytest.approx(2 * undriven[0], rel=0.01)


# ----------------------------------------------------------------------------
# A block on VDD alone
# ----------------------------------------------------------------------------

def test_one_rail_cell_against_operating_point(tmp_path):
    point = sim.corner("tt_27", limits=ROOT / "signoff" / "rail_clamp_1x.limits.toml")
    header = sim.header(point, tmp_path)
    cell = ROOT / "cells" / "rail_clamp_1x.spice"
    ranked, count, mims, draws = stress.measure(header, cell, "rail_clamp_1x", None, 1.8, 1e-3, tmp_path / "stress")
    assert count == len(re.findall(r"(?m)^X", cell.read_text())) and mims == {"XC1"} and draws == []

    # every node of the block lies between the rails
    assert ranked[0].volts == pytest.approx(1.8, abs=1e-3)
    spans = {(worst.device, worst.pair): worst for worst in ranked}
    assert spans[("XMN", "d-s")].volts == pytest.approx(1.8, abs=1e-3)
    assert spans[("XC1", "c0-c1")].volts == pytest.approx(1.8, abs=1e-3)


def test_one_rail_runs_no_sequence(tmp_path):
    with pytest.raises(stress.StressError, match="no VDD_H"):
        stress.measure(tmp_path / "header.spice", ROOT / "cells" / "rail_clamp_1x.spice", "rail_clamp_1x",
                       None, 1.8, 1e-3, tmp_path, sequence=1.8)


def test_two_rail_cell_needs_vddh(tmp_path):
    with pytest.raises(stress.StressError, match="not VDD VSS"):
        stress.measure(tmp_path / "header.spice", ROOT / "cells" / "rail_clamp_2x.spice", "rail_clamp_2x",
                       None, 1.8, 1e-3, tmp_path)


# ----------------------------------------------------------------------------
# Standby current beside the pairs
# ----------------------------------------------------------------------------

# The standby current that stress prints for the mismatch row is checked
# once against the standby bench on the same schematic at tt_27, within
# 1 %, which catches a wrong sign or source.
def test_standby_current_matches_the_standby_bench(tmp_path, capsys):
    limits = ROOT / "signoff" / "rail_clamp_1x.limits.toml"
    rendered = tmp_path / "rendered"
    render.render(ROOT / "targets" / "rail_clamp_1x.toml", root=rendered)
    cell = rendered / "cells" / "rail_clamp_1x.spice"
    assert stress.main(["--target", str(ROOT / "targets" / "rail_clamp_1x.toml"), "--netlist", str(cell),
                        "--corner", "tt_27", "--folder", str(tmp_path / "stress")]) == 0
    printed = capsys.readouterr().out
    measured = float(re.search(r"(?m)^i_standby_na = (\S+)$", printed)[1])
    bench = sim.run(rendered / "benches" / "rail_clamp_1x_standby.sp", sim.corner("tt_27", limits),
                    tmp_path / "bench", cell=cell)["i_vdd_na"]
    assert measured == pytest.approx(bench, rel=0.01)
    assert measured > 0


def test_standby_current_needs_its_source(tmp_path, monkeypatch):
    header = sim.header(sim.corner("tt_27"), tmp_path)
    original = stress.read_raw

    def renamed(path):
        names, values = original(path)
        return [name.replace("i(vvdd)", "i(vother)") for name in names], values

    monkeypatch.setattr(stress, "read_raw", renamed)
    with pytest.raises(stress.StressError, match=r"the standby run has no i\(vvdd\)"):
        stress.measure(header, ROOT / "cells" / "rail_clamp_1x.spice", "rail_clamp_1x", None, 1.8, 1e-3,
                       tmp_path / "stress", currents={})
