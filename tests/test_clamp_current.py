# ----------------------------------------------------------------------------
# test_clamp_current.py : clamp nfets' own current, pulse and ramp
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tomllib

import numpy
import pytest

from conftest import CASES, ROOT
from hutch_rail import clamp_current, sim, target

CLAMP       = CASES / "clamp_current"
PATCHES     = CASES / "patches"
OPERATING   = target.load(ROOT / "targets" / "rail_clamp_2x.toml").operating
SCHEMATIC   = ROOT / "build" / "rendered" / "cells" / "rail_clamp_2x.spice"
PULSE_BENCH = ROOT / "build" / "rendered" / "benches" / "rail_clamp_2x_pulse.sp"
MT          = "@m.xdut.xmt.msky130_fd_pr__nfet_01v8"


def run_columns(devices, rows):
    """Raw names and values as ngspice writes them: time, then [id], [isub]
    and [vds] of each device."""
    names = ["time"]
    for device in devices:
        channel, impact, across = clamp_current.vectors(device)
        names += [f"i({channel})", f"i({impact})", f"v({across})"]
    return names, numpy.array(rows, dtype=float)


def write_raw(path, listing, rows):
    rows = numpy.array(rows, dtype="<f8")
    lines = [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(listing)]
    header = "\n".join(["Title: * hand", "Plotname: Transient Analysis", "Flags: real",
                        f"No. Variables: {len(listing)}", f"No. Points: {len(rows)}", "Variables:", *lines, "Binary:", ""])
    path.write_bytes(header.encode() + rows.tobytes())


def block_at_corner(folder, cell, corner="tt_27"):
    header = sim.header(sim.corner(corner), folder)
    pulse, ramp, stop, terminals = clamp_current.measure(header, cell, "rail_clamp_2x", OPERATING, folder)
    figures = clamp_current.pulse_figures(pulse, OPERATING, stop)[0] | clamp_current.ramp_figures(ramp)[0]
    return figures, terminals


# ----------------------------------------------------------------------------
# Level crossing
# ----------------------------------------------------------------------------

TIMES = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])


def test_level_in_the_first_sample():
    assert clamp_current.crossing(TIMES, numpy.array([1.0, 2.0, 0.0, 0.0, 0.0]), 0.9) == 0.0


def test_level_in_the_last_sample():
    assert clamp_current.crossing(TIMES, numpy.array([0.0, 0.1, 0.2, 0.5, 1.3]), 0.9) == pytest.approx(3.5)


def test_level_never_reached():
    assert clamp_current.crossing(TIMES, numpy.array([0.0, 0.5, 0.89, 0.5, 0.0]), 0.9) is None


def test_first_of_two_crossings():
    values = numpy.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert clamp_current.crossing(TIMES, values, 0.5) == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Summing
# ----------------------------------------------------------------------------

# [id] is positive whichever way the channel conducts, so [vds] sets the
# direction: a source on VDD_H with VDD_H the higher terminal still draws
# current from the rail. [isub] enters by the higher terminal only.
@pytest.mark.parametrize("terminal, across, drawn", [
    ("d",  2.0,  0.31),
    ("d", -2.0, -0.3),
    ("s", -2.0,  0.31),
    ("s",  2.0, -0.3),
])
def test_sign_of_each_terminal(terminal, across, drawn):
    names, values = run_columns(["X1"], [[0.0, 0.0, 0.0, 0.0], [1e-9, 0.3, 0.01, across]])
    total = clamp_current.clamp_sum([clamp_current.Terminal("X1", terminal)], names, values)
    assert list(total) == pytest.approx([0.0, drawn])


def test_sum_over_drains_and_sources():
    terminals = [clamp_current.Terminal("X5", "s"), clamp_current.Terminal("X11", "d")]
    names, values = run_columns(["X5", "X11"], [[0.0, 0.2, 0.001, -1.0, 0.5, 0.002, 1.0]])
    assert clamp_current.clamp_sum(terminals, names, values) == pytest.approx([0.703])


def test_pieces_of_the_rail_are_found():
    ports, terminals = clamp_current.clamp_terminals((CLAMP / "pieces.spice").read_text(), "pieces")
    assert ports == ["VDD_H", "VDD", "VSS"]
    assert [(terminal.device, terminal.terminal) for terminal in terminals] == [("X5", "s"), ("X11", "d"), ("X12", "d")]


def test_no_nfet_on_the_rail_fails():
    with pytest.raises(clamp_current.ClampError, match="no sky130_fd_pr__nfet_01v8 with its drain or source on VDD_H"):
        clamp_current.clamp_terminals((CLAMP / "no_clamp.spice").read_text(), "no_clamp")


def test_garbled_line_fails():
    with pytest.raises(clamp_current.ClampError, match="X1: sky130_fd_pr__nfet_01v8 takes 4 terminals"):
        clamp_current.clamp_terminals((CLAMP / "garbled.spice").read_text(), "garbled")


def test_missing_vector_fails():
    names, values = run_columns(["X1"], [[0.0, 0.1, 0.0, 1.0]])
    terminals = [clamp_current.Terminal("X1", "d"), clamp_current.Terminal("X2", "d")]
    with pytest.raises(clamp_current.ClampError, match=r"@m\.xdut\.x2\.\S+\[id\] is not in the simulation output"):
        clamp_current.clamp_sum(terminals, names, values)


# ngspice writes a saved name that matches no device as zeros, flagged
# only by 'dims=0' in the listing.
def test_unmatched_save_counts_as_missing(tmp_path):
    channel, impact, across = clamp_current.vectors("X2")
    write_raw(tmp_path / "hand.raw", [("time", "time"), (f"i({channel})", "current dims=0"),
                                      (f"i({impact})", "current dims=0"), (f"v({across})", "voltage dims=0"),
                                      ("v(vddh)", "voltage")],
              [[0.0, 0.0, 0.0, 0.0, 0.0], [1e-9, 0.0, 0.0, 0.0, 2.0]])
    names, values = clamp_current.read_saved(tmp_path / "hand.raw")
    assert names == ["time", "v(vddh)"] and values[:, 1] == pytest.approx([0.0, 2.0])
    with pytest.raises(clamp_current.ClampError, match="is not in the simulation output"):
        clamp_current.clamp_sum([clamp_current.Terminal("X2", "d")], names, values)


# ----------------------------------------------------------------------------
# Figures and command line
# ----------------------------------------------------------------------------

def flat_run(times, clamp, vddh):
    names = ["time", "v(vddh)"]
    return clamp_current.Run(names, numpy.column_stack([times, vddh]), numpy.asarray(clamp, dtype=float))


def test_clamp_that_never_reaches_gives_the_stop_time(monkeypatch, capsys):
    times = numpy.linspace(0, 20e-9, 21)
    pulse = flat_run(times, numpy.full(21, 0.5), numpy.full(21, 6.0))
    ramp_times = numpy.linspace(0, 20e-9, 21)
    ramp = flat_run(ramp_times, numpy.zeros(21), numpy.minimum(ramp_times / 2e-9, 5.0))
    terminals = [clamp_current.Terminal("X5", "s"), clamp_current.Terminal("X11", "d")]
    monkeypatch.setattr(clamp_current, "measure", lambda *arguments, **keywords: (pulse, ramp, 20e-9, terminals))

    assert clamp_current.main(["--header", "header.spice", "--netlist", "cell.spice"]) == 0
    text = capsys.readouterr().out
    figures = {name: float(value) for name, value in sim.FIGURE.findall(text)}
    assert figures == pytest.approx({"t90_ns": 20, "i_clamp_end_a": 0.5, "ramp_trigger_vddh_v": 5.0,
                                     "ramp_clamp_current_a": 0.0})
    assert "never reached 0.9 A by 20 ns" in text and "never reached 10 mA" in text
    assert "Summed 2 nfet terminals on VDD_H: 1 drains and 1 sources of 2 devices" in text


def test_no_inputs_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert clamp_current.main([]) == 1
    assert "no header or netlist" in capsys.readouterr().err


def test_pulse_stimulus_follows_the_target():
    stimulus, analysis, stop = clamp_current.pulse_stimulus(OPERATING)
    assert "Ipulse 0 vddh PULSE(0 1 0 2e-09 2e-09 9.8e-08 1)" in stimulus
    assert {"Vsense vss 0 0", "Rvdd vdd 0 1G", "Cvdd vdd 0 100p"} <= set(stimulus)
    assert not [line for line in stimulus if "PWL" in line]
    assert analysis == "tran 10p 2e-08 0 5e-10" and stop == pytest.approx(20e-9)
    assert not [line for line in stimulus if re.match(r"(?i)[VI]\w* vdd ", line)]


def test_pulsed_rail_of_the_1x_clamp_is_bare():
    stimulus, _, _ = clamp_current.pulse_stimulus(OPERATING, clamp_current.BLOCKS["rail_clamp_1x"])
    assert "Ipulse 0 vdd PULSE(0 1 0 2e-09 2e-09 9.8e-08 1)" in stimulus
    assert not [line for line in stimulus if line.split()[0].upper().startswith("C")]


def test_ngspice_error_fails(tmp_path):
    header = tmp_path / "no_models.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(clamp_current.ClampError, match="ngspice failed in the pulse and ramp runs"):
        clamp_current.measure(header, CLAMP / "tiny.spice", "tiny", OPERATING, tmp_path / "run")


# ----------------------------------------------------------------------------
# Against the VSS return on a hand netlist
# ----------------------------------------------------------------------------

# Once the gate has settled, all current from the pulsed rail of each tiny
# netlist returns through Vsense, and two thirds of it through a bank whose
# source is on the rail. 2 % catches a wrong sign, which would leave one
# third, and a factor of 2.
@pytest.fixture(scope="module", params=[("tiny", "rail_clamp_2x"), ("tiny_one_rail", "rail_clamp_1x")])
def tiny(tmp_path_factory, request):
    cell, block = request.param
    folder = tmp_path_factory.mktemp(cell)
    header = sim.header(sim.corner("tt_27"), folder)
    return clamp_current.measure(header, CLAMP / f"{cell}.spice", cell, OPERATING, folder, also=("i(vsense)",),
                                 block=block), block


def test_pulse_sum_matches_the_vss_return(tiny):
    (pulse, _, _, terminals), _ = tiny
    assert [(terminal.device, terminal.terminal) for terminal in terminals] == [("X1", "d"), ("X2", "s")]
    times = pulse.column("time")
    read = clamp_current.PULSE_STOP
    clamp = clamp_current.value_at(times, pulse.clamp, read)
    assert clamp == pytest.approx(clamp_current.value_at(times, pulse.column("i(vsense)"), read), rel=0.02)
    assert clamp == pytest.approx(OPERATING["pulse_current"], rel=0.02)


def test_ramp_sum_matches_the_vss_return(tiny):
    (_, ramp, _, _), block = tiny
    node = clamp_current.rails_of(block).node
    assert set(clamp_current.ramp_figures(ramp, node)[0]) == {f"ramp_trigger_{node}_v", "ramp_clamp_current_a"}
    times = ramp.column("time")
    clamp = clamp_current.value_at(times, ramp.clamp, 20e-9)
    assert clamp > 0.5
    assert clamp == pytest.approx(clamp_current.value_at(times, ramp.column("i(vsense)"), 20e-9), rel=0.02)


# ----------------------------------------------------------------------------
# Against the pulse bench on the schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    assert SCHEMATIC.exists() and PULSE_BENCH.exists(), "run make netlists first"
    return block_at_corner(tmp_path_factory.mktemp("schematic"), SCHEMATIC)


# Only XMT's drain is on VDD_H in the schematic, so the sum is its drain
# current, [id] and [isub], which the pulse bench's whole-pulse run reads
# here with its own meas at the end of the command's pulse run. Both run the
# same stimulus, so the current must agree within 2 % and t90 within 0.1 ns.
def test_schematic_matches_the_pulse_bench(schematic, tmp_path):
    figures, terminals = schematic
    assert [(terminal.device, terminal.terminal) for terminal in terminals] == [("XMT", "d")]

    read = clamp_current.PULSE_STOP
    text = PULSE_BENCH.read_text()
    text = text.replace("\n.control\n", f"\n.control\nsave all {MT}[id] {MT}[isub]\n", 1)
    text = text.replace("\nrun\n", "\n".join(["",
        "run",
        f"let imt = {MT}[id] + {MT}[isub]",
        f"meas tran imtend find imt at={read:g}",
        f"meas tran tmt90 when imt={0.9 * OPERATING['pulse_current']:g} rise=1",
        "let i_mt_end_a = imtend",
        "let t_mt90_ns = tmt90 * 1e9",
        "print i_mt_end_a t_mt90_ns",
        ""]), 1)
    deck = tmp_path / "rail_clamp_2x_pulse.sp"
    deck.write_text(text)
    bench = sim.run(deck, sim.corner("tt_27"), tmp_path / "run", cell=SCHEMATIC)

    assert figures["i_clamp_end_a"] == pytest.approx(bench["i_mt_end_a"], rel=0.02)
    assert figures["t90_ns"] == pytest.approx(bench["t_mt90_ns"], abs=0.1)
    assert 0.97 < figures["i_clamp_end_a"] < 1.001


# ----------------------------------------------------------------------------
# Slowed gate
# ----------------------------------------------------------------------------

def slowed_block(tmp_path, patch):
    """The clamp-current figures at the bench's corner, before and after a
    test patch applied to a copy of the sources."""
    for part in ("hutch_rail", "templates", "targets"):
        shutil.copytree(ROOT / part, tmp_path / part)
    render = [sys.executable, "-m", "hutch_rail", "render", "targets/rail_clamp_2x.toml", "--root"]
    subprocess.run(render + ["nominal"], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCHES / patch)], cwd=tmp_path, check=True)
    subprocess.run(render + ["out"], cwd=tmp_path, check=True, capture_output=True)
    nominal, _ = block_at_corner(tmp_path / "run_nominal", tmp_path / "nominal" / "cells" / "rail_clamp_2x.spice")
    slowed, _ = block_at_corner(tmp_path / "run_slowed", tmp_path / "out" / "cells" / "rail_clamp_2x.spice")
    return nominal, slowed, (tmp_path / "out" / "cells" / "rail_clamp_2x.spice").read_text()


# On the first-cut block (MP2 20 x 5/0.5 um), R2 a hundredfold kept the
# lower gate near 1 V through the first 5 ns, VDD_H rose to 11.5 V, t90
# moved from 1.81 to 1.84 ns and the ramp's 10 mA came at 12.3 ns instead
# of 3.5 ns. On the re-sized block (MP2 4 x 5/0.18 um, a tenth of the gate
# capacitance) the same patch moved t90 by 1 ps and the ramp trigger from
# 1.59 to 2.31 V, so the case is a listed miss: the measures are shown
# moving by the weakened MP2 below instead.
@pytest.mark.xfail(strict=True, reason="listed miss: R2 a hundredfold no longer slows the re-sized block's gate")
def test_slow_gate_moves_turn_on_and_ramp_trigger(tmp_path):
    nominal, slowed, cell = slowed_block(tmp_path, "r2_slow.patch")
    assert "l=51" in cell
    assert slowed["t90_ns"] > nominal["t90_ns"] + 0.02
    assert slowed["ramp_trigger_vddh_v"] > nominal["ramp_trigger_vddh_v"] + 2.0


# MP2 as one 0.42/2 um finger moved t90 from 1.806 to 1.813 ns and the
# ramp trigger from 1.59 to 3.20 V at the bench's corner. The forced 1 A
# holds t90 near its own edge, so the test asks t90 for 5 ps only, and the
# ramp trigger for 1 V.
def test_weak_lower_driver_moves_turn_on_and_ramp_trigger(tmp_path):
    nominal, slowed, cell = slowed_block(tmp_path, "mp2_weak.patch")
    assert "XMP2  gate  bias  top   top   sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=1" in cell
    assert slowed["t90_ns"] > nominal["t90_ns"] + 0.005
    assert slowed["ramp_trigger_vddh_v"] > nominal["ramp_trigger_vddh_v"] + 1.0


# ----------------------------------------------------------------------------
# One rail
# ----------------------------------------------------------------------------

def test_one_rail_stimulus_pulses_vdd():
    rails = clamp_current.rails_of("rail_clamp_1x")
    stimulus, _, _ = clamp_current.pulse_stimulus(OPERATING, rails)
    assert "Ipulse 0 vdd PULSE(0 1 0 2e-09 2e-09 9.8e-08 1)" in stimulus
    ramp, _ = clamp_current.ramp_stimulus(rails)
    assert ramp[0].startswith("Vvdd vdd 0 PWL(0 0 1e-08 5 ")
    assert not [line for line in ramp[1:] if line.split()[1] == "vdd"]


def test_unknown_block_fails():
    with pytest.raises(clamp_current.ClampError, match="no pulsed rail is known for block nokit_clamp"):
        clamp_current.rails_of("nokit_clamp")


def test_two_rail_cell_under_the_one_rail_block_fails(tmp_path):
    header = sim.header(sim.corner("tt_27"), tmp_path)
    with pytest.raises(clamp_current.ClampError, match="tiny has no sky130_fd_pr__nfet_01v8 with its drain or source on VDD$"):
        clamp_current.measure(header, CLAMP / "tiny.spice", "tiny", OPERATING, tmp_path / "run", block="rail_clamp_1x")


# A clamp that never reaches 0.9 A is given the stop time as t90_ns, so the
# stop must lie past the turn-on row's limit for the row to fail it.
@pytest.mark.parametrize("block", ["rail_clamp_2x", "rail_clamp_1x"])
def test_pulse_run_ends_past_the_turn_on_limit(block):
    config = tomllib.loads((ROOT / "signoff" / f"{block}.toml").read_text())
    limits = [spec["max"] for spec in config["spec"] if spec["figure"] == "clamp_current.t90_ns"]
    assert len(limits) == 1
    assert clamp_current.PULSE_STOP * 1e9 > limits[0]


# ----------------------------------------------------------------------------
# One deck for both runs
# ----------------------------------------------------------------------------

def test_ramp_source_joins_through_the_link():
    rails = clamp_current.rails_of("rail_clamp_2x")
    pulse, _, _ = clamp_current.pulse_stimulus(OPERATING, rails)
    ramp, _ = clamp_current.ramp_stimulus(rails)
    lines, switch = clamp_current.joined(pulse, ramp, rails)
    assert lines[:len(pulse)] == pulse
    assert lines[len(pulse):] == ["Vvddh vddh_ramp 0 PWL(0 0 1e-08 5 2e-08 5)", "Rlink vddh_ramp vddh 1e+15"]
    assert switch == ["alter @ipulse[pulse] = [ 0 0 0 2e-09 2e-09 9.8e-08 1 ]", "alter rlink = 1e-06"]


def test_ramp_on_another_node_fails():
    rails = clamp_current.rails_of("rail_clamp_2x")
    pulse, _, _ = clamp_current.pulse_stimulus(OPERATING, rails)
    with pytest.raises(clamp_current.ClampError, match="does not drive vddh"):
        clamp_current.joined(pulse, ["Vvdd vdd 0 PWL(0 0 1e-08 5)"], rails)
    with pytest.raises(clamp_current.ClampError, match="no Ipulse"):
        clamp_current.joined(pulse[1:], clamp_current.ramp_stimulus(rails)[0], rails)
