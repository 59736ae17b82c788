# ----------------------------------------------------------------------------
# test_rtemp.py : res_xhigh_po drift restored in the netlist
# ----------------------------------------------------------------------------

import math
import re
import subprocess

import pytest

from conftest import CASES, ROOT
from hutch_rail import rtemp, sim, stress, study

RTEMP = CASES / "rtemp"


def lengths(text):
    lines = [line for line in re.sub(r"\n\+", " ", text).splitlines() if line.startswith("X") and "xhigh" in line]
    return {line.split()[0]: float(re.search(r"\bl\s*=\s*(\S+)", line)[1]) for line in lines}


# ----------------------------------------------------------------------------
# Against the kit's formula
# ----------------------------------------------------------------------------

def test_scaled_body_reads_the_kit_resistance_at_125c(tmp_path):
    # hand figure at tt, 125 C
    sheet = 2000.0
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    delta = 125 - 25
    body = sheet * (20 - 0.0592) / width
    drift = 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta**2
    head = 188.2 / (width + 1.41) * (1 - 4.3e-4 * delta - 1.3e-5 * delta**2)
    hand = body * drift + 2 * head

    line = "X1 hot 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20"
    scaled, count = rtemp.scaled_netlist(line, study.body_factor("tt_125"))
    stress.single_thread(tmp_path)
    (tmp_path / "read.sp").write_text("\n".join([
        "* read : kit resistors at 125 C with 1 V across",
        f".lib {sim.kit_library()} tt",
        ".temp 125",
        "Vhot hot 0 1",
        "Vflat flat 0 1",
        scaled,
        line.replace("X1 hot", "X2 flat"),
        ".control",
        "op",
        "let r_scaled = -1 / i(Vhot)",
        "let r_flat = -1 / i(Vflat)",
        "print r_scaled r_flat",
        ".endc",
        ".end",
        "",
    ]))
    output = subprocess.run(["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    read = {name: float(value) for name, value in sim.FIGURE.findall(output)}

    assert count == 1 and drift == pytest.approx(0.78)
    assert read["r_scaled"] == pytest.approx(hand, rel=0.01)
    assert read["r_flat"] == pytest.approx(hand / drift, rel=0.01)
    assert read["r_flat"] > 1.2 * hand


@pytest.mark.parametrize("cold, hot", [("tt_m40", "tt_125"), ("ff_m40", "ss_125")])
def test_bodies_scale_both_ways(cold, hot):
    text = (RTEMP / "bodies.spice").read_text()
    before = lengths(text)
    grown, count = rtemp.scaled_netlist(text, study.body_factor(cold))
    shrunk, _ = rtemp.scaled_netlist(text, study.body_factor(hot))
    after = {"grown": lengths(grown), "shrunk": lengths(shrunk)}

    assert count == 3 and sorted(before) == ["X1", "X2", "X3"]
    assert study.body_factor(cold) > 1 > study.body_factor(hot)
    for name, length in before.items():
        assert after["grown"][name] > length > after["shrunk"][name]
        body = length - study.LENGTH_CUT
        assert after["grown"][name] - study.LENGTH_CUT == pytest.approx(body * study.body_factor(cold), rel=1e-5)
        assert after["shrunk"][name] - study.LENGTH_CUT == pytest.approx(body * study.body_factor(hot), rel=1e-5)
    assert "X4 VDD_H top VDD sky130_fd_pr__res_high_po w=0.35 l=20" in shrunk
    assert "X5 top rc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15" in grown


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_netlist_without_bodies_fails():
    with pytest.raises(rtemp.RtempError, match="no res_xhigh_po body"):
        rtemp.scaled_netlist((RTEMP / "plain.spice").read_text(), 0.8)


def test_body_without_length_fails():
    with pytest.raises(rtemp.RtempError, match="X2: a res_xhigh_po line needs one length"):
        rtemp.scaled_netlist((RTEMP / "garbled.spice").read_text(), 0.8)


def test_short_body_scales_below_the_drawn_minimum():
    text = (RTEMP / "short.spice").read_text()
    assert "l=0.5919" in rtemp.scaled_netlist(text, study.body_factor("ff_m40"))[0]
    assert "l=0.4175" in rtemp.scaled_netlist(text, study.body_factor("ss_125"))[0]
    with pytest.raises(rtemp.RtempError, match="leaves no body"):
        rtemp.scaled_netlist(text, 0.0)


@pytest.mark.parametrize("flags, environment", [(["--corner", "nocorner"], {}),
                                                ([], {"SIGNOFF_CORNER": "nocorner"})])
def test_unknown_corner_fails(tmp_path, monkeypatch, capsys, flags, environment):
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    code = rtemp.main(flags + ["--header", "header.spice", "--netlist", str(RTEMP / "bleed.spice"),
                               "--folder", str(tmp_path)])
    assert code == 1 and "no corner named nocorner" in capsys.readouterr().err


def test_temperature_apart_from_the_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code = rtemp.main(["--header", "header.spice", "--netlist", str(RTEMP / "bleed.spice"), "--folder", str(tmp_path)])
    assert code == 1 and "puts ss_125 at 125 C" in capsys.readouterr().err


@pytest.mark.parametrize("block, peak", [("rail_clamp_2x", "vddh_peak_v_rtemp"),
                                         ("rail_clamp_1x", "vdd_peak_v_rtemp")])
def test_other_corners_run_nothing(tmp_path, monkeypatch, capsys, block, peak):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert rtemp.main(["--target", str(ROOT / "targets" / f"{block}.toml"), "--header", "header.spice",
                       "--netlist", "missing.spice", "--folder", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert not sim.FIGURE.findall(text)
    assert f"{peak} belongs to ss_125" in text and "on_time_ns_rtemp belongs to ss_125" in text
    assert "i_clamp_peak_ua_rtemp belongs to ff_m40" in text


def test_unknown_block_fails(tmp_path, capsys):
    target = tmp_path / "rail_clamp_3x.toml"
    text = (ROOT / "targets" / "rail_clamp_1x.toml").read_text()
    target.write_text(text.replace('name = "rail_clamp_1x"', 'name = "rail_clamp_3x"'))
    sizes = (ROOT / "targets" / "rail_clamp_1x.sizes.toml").read_text()
    (tmp_path / "rail_clamp_3x.sizes.toml").write_text(sizes)
    code = rtemp.main(["--target", str(target), "--corner", "ss_125", "--netlist", str(RTEMP / "shunt_1x.spice"),
                       "--folder", str(tmp_path)])
    assert code == 1 and "'rail_clamp_3x' is not a block of the project" in capsys.readouterr().err


@pytest.mark.parametrize("block, netlist", [("rail_clamp_1x", "shunt.spice"), ("rail_clamp_2x", "shunt_1x.spice")])
def test_netlist_of_the_other_block_fails(tmp_path, capsys, block, netlist):
    code = rtemp.main(["--target", str(ROOT / "targets" / f"{block}.toml"), "--corner", "ss_125",
                       "--netlist", str(RTEMP / netlist), "--folder", str(tmp_path)])
    assert code == 1 and "rtemp:" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_pulse_deck_takes_header_and_netlist(tmp_path):
    deck = rtemp.bench_deck("pulse", "rail_clamp_2x", tmp_path / "header.spice", tmp_path / "scaled.spice")
    lines = deck.splitlines()
    assert not sim.KIT_LIB.search(deck) and "cells/" not in deck
    assert f".include {tmp_path / 'scaled.spice'}" in lines
    assert lines[-2:] == [f".include {tmp_path / 'header.spice'}", ".end"]
    assert ".tran 10p 1.14e-07 0 5e-10" in lines


def hold_by_hand(volts, ohms=10.0, farads=10e-9, edge=2e-9, current=10e-3):
    """On-time of a capacitor charged through ohms by a ramp of edge to
    volts: after the ramp the current is volts / ohms x (tau / edge) x
    (1 - exp(-edge / tau)) and decays with tau = ohms x farads, in ns."""
    tau = ohms * farads
    start = volts / ohms * tau / edge * (1 - math.exp(-edge / tau))
    return (edge + tau * math.log(start / current)) * 1e9


@pytest.mark.parametrize("block, netlist, peak, volts", [
    ("rail_clamp_2x", "capacitor.spice", "vddh_peak_v_rtemp", 3.3),
    ("rail_clamp_1x", "capacitor_1x.spice", "vdd_peak_v_rtemp", 1.8)])
def test_pulse_and_hold_on_a_capacitor(tmp_path, capsys, block, netlist, peak, volts):
    # 100 nC of the 1 A pulse (2 ns edges, 100 ns wide) into 10 nF on a bare
    # rail; the hold's current decays through 10 Ohm into the same 10 nF
    code = rtemp.main(["--target", str(ROOT / "targets" / f"{block}.toml"), "--corner", "ss_125",
                       "--netlist", str(RTEMP / netlist), "--folder", str(tmp_path)])
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in sim.FIGURE.findall(text)}
    assert code == 0 and list(figures) == [peak, "on_time_ns_rtemp"]
    assert figures[peak] == pytest.approx(100e-9 / 10e-9, rel=2e-3)
    assert figures["on_time_ns_rtemp"] == pytest.approx(hold_by_hand(volts), rel=0.01)
    assert "on 1 res_xhigh_po bodies" in text


@pytest.mark.parametrize("block, netlist", [("rail_clamp_2x", "shunt.spice"), ("rail_clamp_1x", "shunt_1x.spice")])
def test_hold_that_never_lets_go_fails(tmp_path, capsys, block, netlist):
    # 4 Ohm across the rail draws the step's current to the end of the run
    code = rtemp.main(["--target", str(ROOT / "targets" / f"{block}.toml"), "--corner", "ss_125",
                       "--netlist", str(RTEMP / netlist), "--folder", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1 and not sim.FIGURE.findall(captured.out)
    assert "hold" in captured.err


def test_hold_by_hand_against_its_limits():
    # a capacitor ten times smaller holds a tenth as long, less the edge
    assert hold_by_hand(3.3, farads=1e-9) < 0.2 * hold_by_hand(3.3)
    assert hold_by_hand(3.3) == pytest.approx(350.66, abs=0.01)
    assert hold_by_hand(1.8) == pytest.approx(290.04, abs=0.01)


def test_powerup_draw_follows_the_scaled_body(tmp_path, capsys):
    # hand figure at ff, -40 C
    sheet = 2300.0
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    delta = -40 - 25
    body = sheet * (20 - 0.0592) / width
    drift = 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta**2
    head = 188.2 * 1.125 / (width + 1.41) * (1 - 4.3e-4 * delta - 1.3e-5 * delta**2)
    draw = 3.3 / (body * drift + 2 * head) * 1e6

    code = rtemp.main(["--corner", "ff_m40", "--netlist", str(RTEMP / "bleed.spice"), "--folder", str(tmp_path)])
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in sim.FIGURE.findall(text)}
    assert code == 0 and list(figures) == ["i_clamp_peak_ua_rtemp"]
    assert figures["i_clamp_peak_ua_rtemp"] == pytest.approx(draw, rel=0.01)
    assert figures["i_clamp_peak_ua_rtemp"] < 0.9 * 3.3 / (body + 2 * head) * 1e6
    assert (tmp_path / ".spiceinit").read_text().count("num_threads=1") == 1
