# ----------------------------------------------------------------------------
# test_pulse_powered.py : powered pulse bench and its two figures
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hutch_rail import render, sim, target

BASE = CASES / "targets" / "base.toml"
PATCHES = CASES / "patches"
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    root = tmp_path_factory.mktemp("render")
    render.render(BASE, root=root)
    return (root / "benches" / "rail_clamp_2x_pulse_powered.sp").read_text()


def patched_block(folder, patches=()):
    """Renders a copy of the block, with patches applied to the copy."""
    for part in ("hutch_rail", "templates", "targets"):
        shutil.copytree(ROOT / part, folder / part)
    for patch in patches:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    subprocess.run([sys.executable, "-m", "hutch_rail", "render", "targets/rail_clamp_2x.toml", "--root", "out"],
                   cwd=folder, check=True, capture_output=True)
    return folder / "out" / "benches" / "rail_clamp_2x_pulse_powered.sp", folder / "out" / "cells" / "rail_clamp_2x.spice"


def powered(folder, *patches):
    bench, cell = patched_block(folder / "block", patches)
    return sim.run(bench, sim.corner("tt_27"), folder / "run", cell=cell)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_rails_held_before_the_pulse(deck):
    assert re.search(r"(?m)^Vsupply supply 0 \{vddh\}$", deck)
    assert re.search(r"(?m)^Rsupply supply vddh 100$", deck)
    assert re.search(r"(?m)^Vvdd +vdd +0 \{vdd\}$", deck)
    assert not re.search(r"(?m)^[RC]vdd ", deck)
    assert re.search(r"(?m)^Ipulse 0 vddh PULSE\(0 \{ipulse\} 0 \{tedge\} \{tedge\} \{twidth - tedge\} 1\)$", deck)


def test_release_read_twenty_microseconds_after(deck):
    loaded = target.load(BASE).operating
    end = loaded["pulse_width"] + loaded["pulse_edge"]
    window = re.search(r"(?m)^meas tran iafter avg i\(Vsupply\) from=(\S+) to=(\S+)$", deck)
    assert float(window[1]) == pytest.approx(end + 20e-6)
    assert float(window[2]) == pytest.approx(end + 21e-6)
    assert float(re.search(r"(?m)^\.tran 10p (\S+) ", deck)[1]) == pytest.approx(end + 21e-6)
    assert re.search(r"(?m)^meas tran ibefore find i\(Vsupply\) at=0$", deck)


def test_steps_fine_over_the_first_five_nanoseconds(deck):
    assert not re.search(r"PWL\(", deck)
    fine = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", deck)
    assert float(fine[3]) <= 10e-12 * 1.0001 and float(fine[2]) >= 5e-9 * (1 - 1e-9)
    assert float(re.search(r"(?m)^\.tran 10p \S+ 0 (\S+)$", deck)[1]) <= render.RELEASE_STEP * 1.0001


# ----------------------------------------------------------------------------
# Figures on the schematic, and how they move
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return powered(tmp_path_factory.mktemp("nominal"))


def test_release_ratio_is_the_two_currents(nominal):
    assert nominal["release_ratio"] == pytest.approx(nominal["i_after_na"] / nominal["i_before_na"], rel=1e-6)
    assert 0.9 < nominal["release_ratio"] < 1.1
    assert 5 < nominal["i_before_na"] < 50


# On the first-cut block (MR 4 x 5/0.15 um) one 2/1 um MR finger lowered
# the powered peak by more than 0.2 V. The re-sized block's MR is one
# 5/0.15 um finger already, and the patch lowered the peak by 0.04 V at
# tt_27, so the case is a listed miss and the halved pull-up below shows
# the figure moving.
@pytest.mark.xfail(strict=True, reason="listed miss: MR is already one finger, so the small MR moves the peak by 0.04 V")
def test_small_release_device_lowers_the_peak(nominal, tmp_path):
    changed = powered(tmp_path, PATCHES / "mr_small.patch")
    assert changed["vddh_peak_v"] < nominal["vddh_peak_v"] - 0.2


# MP1 cut to a quarter raised the peak from 5.75 to 6.72 V at tt_27.
def test_weak_pull_up_raises_the_peak(nominal, tmp_path):
    changed = powered(tmp_path, PATCHES / "mp1_quarter.patch")
    assert changed["vddh_peak_v"] > nominal["vddh_peak_v"] + 0.2


# The latched state is also a solution of the operating point, and the
# ratio cannot see a block that starts in it, so the test's copy of the
# bench sets the standby state as the solver's first guess.
def test_latched_keeper_fails_the_release(nominal, tmp_path):
    bench, cell = patched_block(tmp_path / "block", [PATCHES / "bias_latch.patch"])
    text = bench.read_text().replace("\n.control", "\n.nodeset v(xdut.gate)=0 v(xdut.bias)={vdd}\n.control", 1)
    bench.write_text(text)
    faulted = sim.run(bench, sim.corner("tt_27"), tmp_path / "run", cell=cell)
    assert faulted["i_before_na"] < 50
    assert faulted["release_ratio"] > 100
