# ----------------------------------------------------------------------------
# test_fine_run.py : the pulse benches' whole run and their fine first 5 ns
# ----------------------------------------------------------------------------
# Every pulse bench runs the whole pulse under ngspice's own step control,
# then the first 5 ns again with a step of 10 ps at most, and gives the
# higher of the two maxima as the peak. These tests hold the decks to that
# and run the choice both ways round on the schematic, with the fine run's
# measure replaced in a copy of the deck.

import re

import pytest

from conftest import ROOT
from hutch_rail import render, sim

BENCHES = [("rail_clamp_2x", "pulse", "vddh"), ("rail_clamp_2x", "pulse_powered", "vddh"),
           ("rail_clamp_1x", "pulse", "vdd"), ("rail_clamp_1x", "pulse_powered", "vdd")]


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    root = tmp_path_factory.mktemp("render")
    for block in ("rail_clamp_2x", "rail_clamp_1x"):
        render.render(ROOT / "targets" / f"{block}.toml", root=root)
    return root


def deck_of(rendered, block, bench):
    return (rendered / "benches" / f"{block}_{bench}.sp").read_text()


def fine_measure(node):
    return f"meas tran vspike max v({node}) from=0 to=5e-09"


@pytest.mark.parametrize("block, bench, node", BENCHES)
def test_no_source_forces_time_points(rendered, block, bench, node):
    deck = deck_of(rendered, block, bench)
    assert not re.search(r"(?mi)^[VI]\w* .*\bPWL\(", deck)
    assert "tick" not in deck.lower()


@pytest.mark.parametrize("block, bench, node", BENCHES)
def test_fine_run_steps_ten_picoseconds_over_five_nanoseconds(rendered, block, bench, node):
    deck = deck_of(rendered, block, bench)
    fine = re.findall(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", deck)
    assert len(fine) == 1
    step, stop, bound = (float(value) for value in fine[0])
    assert bound <= 10e-12 * 1.0001 and step <= bound * 1.0001
    assert stop >= 5e-9 * (1 - 1e-9)
    assert fine_measure(node) in deck.splitlines()


@pytest.mark.parametrize("block, bench, node", BENCHES)
def test_whole_run_is_bounded(rendered, block, bench, node):
    deck = deck_of(rendered, block, bench)
    whole = re.search(r"(?m)^\.tran 10p (\S+) 0 (\S+)$", deck)
    limit = render.PULSE_STEP if bench == "pulse" else render.RELEASE_STEP
    assert float(whole[2]) <= limit * 1.0001
    assert float(whole[1]) >= 104e-9


def run_copy(rendered, tmp_path, block, bench, node, replacement, extra=()):
    deck = deck_of(rendered, block, bench)
    assert fine_measure(node) in deck
    text = deck.replace(fine_measure(node), replacement, 1)
    text = text.replace("\n.endc", "\n" + "\n".join(extra) + "\n.endc", 1)
    path = rendered / "benches" / f"{block}_{bench}_{tmp_path.name}.sp"
    path.write_text(text)
    return sim.run(path, sim.corner("tt_27"), tmp_path / "run")


@pytest.mark.parametrize("block, bench, node", BENCHES)
def test_peak_takes_a_higher_fine_run(rendered, tmp_path, block, bench, node):
    figures = run_copy(rendered, tmp_path, block, bench, node, "let vspike = 99")
    assert figures[f"{node}_peak_v"] == pytest.approx(99)


@pytest.mark.parametrize("block, bench, node", BENCHES)
def test_peak_takes_a_higher_whole_run(rendered, tmp_path, block, bench, node):
    figures = run_copy(rendered, tmp_path, block, bench, node, "let vspike = -99",
                       ["let whole_max_v = vpulse", "print whole_max_v"])
    assert figures[f"{node}_peak_v"] == pytest.approx(figures["whole_max_v"])
    assert figures[f"{node}_peak_v"] > 1.0


# ngspice reads 0 V at t = 0, with no error, for a max whose window lies
# past the end of the run, so the window must be the fine run's own span.
@pytest.mark.parametrize("block, bench, node", BENCHES)
def test_fine_window_is_the_fine_run(rendered, block, bench, node):
    deck = deck_of(rendered, block, bench)
    stop = float(re.search(r"(?m)^tran \S+ (\S+) 0 \S+$", deck)[1])
    window = re.search(rf"(?m)^meas tran vspike max v\({node}\) from=(\S+) to=(\S+)$", deck)
    assert float(window[1]) == 0 and float(window[2]) == pytest.approx(stop, rel=1e-9)


# A fine run that printed no maximum leaves the peak unset, which is an
# ngspice error, not a figure.
@pytest.mark.parametrize("block, bench, node", BENCHES[:1] + BENCHES[3:])
def test_missing_fine_measure_fails(rendered, tmp_path, block, bench, node):
    with pytest.raises(sim.SimulationError):
        run_copy(rendered, tmp_path, block, bench, node, "echo no fine measure")


# The powered benches' long tail runs with Gear's method, and the fine run
# goes back to the trapezoidal rule before it starts.
@pytest.mark.parametrize("block, bench, node", [entry for entry in BENCHES if entry[1] == "pulse_powered"])
def test_powered_tail_uses_gear_and_the_fine_run_trap(rendered, block, bench, node):
    lines = deck_of(rendered, block, bench).splitlines()
    gear, trap = lines.index("option method=gear"), lines.index("option method=trap")
    assert gear < lines.index("run") < trap < next(n for n, line in enumerate(lines) if line.startswith("tran "))


# The whole run's larger steps overshoot the spike, so its maximum is taken
# only after the span that the fine run covers.
@pytest.mark.parametrize("block, bench, node", BENCHES)
def test_whole_window_starts_where_the_fine_run_ends(rendered, block, bench, node):
    deck = deck_of(rendered, block, bench)
    stop = float(re.search(r"(?m)^tran \S+ (\S+) 0 \S+$", deck)[1])
    window = re.search(rf"(?m)^meas tran vpulse max v\({node}\) from=(\S+) to=(\S+)$", deck)
    assert float(window[1]) == pytest.approx(stop, rel=1e-9)
    assert float(window[2]) > 100e-9
