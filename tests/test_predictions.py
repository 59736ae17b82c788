# ----------------------------------------------------------------------------
# test_predictions.py : sizing tool's predictions against ngspice
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from hutch_rail import devices, sim, size

TARGET = ROOT / "targets" / "rail_clamp_2x.toml"
ONE_RAIL = ROOT / "targets" / "rail_clamp_1x.toml"

# Tolerances: leakage within 1.5 times either way, clamp voltage and tau
# within 10 %, each tight enough to catch a factor of 2.
LEAKAGE = 1.5
VOLTAGE = 0.10
TAU = 0.10
# The tool's hold in the hold bench has two phases: rc charges until the
# held rail is the first stage's switch point above it, then the rail climbs
# with rc at that height above it. It leaves out the chain's own turn-off
# and, in the 2xVDD clamp, MR charging the floating VDD. The predictions were
# 0.64 to 0.96 of the schematic's hold in the runs of the report "Hold after a fast edge"; the band is
# tight enough to catch a prediction off by a factor of 2.
HOLD = (0.55, 1.25)


def size_and_render(path, folder):
    """The tool's result, and the schematic rendered from its sizes file."""
    result = size.size(path)
    (folder / "targets").mkdir()
    (folder / "targets" / path.name).write_text(path.read_text())
    size.write(result, folder / "targets" / size.default_out(path).name)
    subprocess.run([sys.executable, "-m", "hutch_rail", "render", str(folder / "targets" / path.name),
                    "--root", str(folder / "out")], cwd=ROOT, check=True, capture_output=True)
    return result, folder / "out"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return size_and_render(TARGET, tmp_path_factory.mktemp("sized"))


@pytest.fixture(scope="module")
def one_rail(tmp_path_factory):
    return size_and_render(ONE_RAIL, tmp_path_factory.mktemp("one_rail"))


def bench(rendered, name, corner, folder, block="rail_clamp_2x"):
    limits = ROOT / "signoff" / f"{block}.limits.toml"
    return sim.run(rendered / "benches" / f"{block}_{name}.sp", sim.corner(corner, limits), folder,
                   cell=rendered / "cells" / f"{block}.spice")


def step_tau(cell, pattern, rename, folder):
    """tau in ns of the RC devices of a sized cell alone, stepped from 0 V
    to 1 V, with the 63 % point read off rc."""
    lines = [line for line in Path(cell).read_text().splitlines() if re.match(pattern, line)]
    devices_text = "\n".join(" ".join(rename.get(word, word) for word in line.split()) for line in lines)
    deck = folder / "rc.sp"
    deck.write_text("* rc : the RC network of the sized cell, stepped from 0 V to 1 V\n"
                    ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    "Vstep vstep 0 PWL(0 0 1n 1)\nVbias vdd 0 1.8\n" + devices_text + "\n"
                    ".tran 1n 5u 0 2n uic\n.control\nrun\n"
                    "meas tran t63 when v(rc)=0.632121 rise=1\nlet tau_ns = (t63 - 0.5e-9) * 1e9\n"
                    "print tau_ns\n.endc\n.end\n")
    return sim.run(deck, sim.corner("tt_27"), folder / "run")["tau_ns"]


@pytest.mark.parametrize("corner", ["tt_27", "ff_125"])
def test_standby_leakage(sized, corner, tmp_path):
    result, rendered = sized
    predicted = result.predictions[f"standby_{corner}"] * 1e9
    simulated = bench(rendered, "standby", corner, tmp_path)["i_vddh_na"]
    assert 1 / LEAKAGE < predicted / simulated < LEAKAGE, (predicted, simulated)


def test_clamp_voltage_at_one_ampere(sized, tmp_path):
    """The schematic has no contacts or buses, so the channels alone are
    compared, with VDD_H read near the end of the pulse."""
    result, rendered = sized
    fingers = result.sizes["MT"]["fingers"]
    predicted, _ = size.clamp_channel(devices.load(), "ss_125", fingers, 1.0)
    simulated = bench(rendered, "pulse", "ss_125", tmp_path)["vddh_plateau_v"]
    assert predicted == pytest.approx(simulated, rel=VOLTAGE)


@pytest.mark.parametrize("corner", ["tt_27", "ss_125"])
def test_hold(sized, corner, tmp_path):
    result, rendered = sized
    predicted = result.predictions[f"hold_{corner}"] * 1e9
    simulated = bench(rendered, "hold", corner, tmp_path)["on_time_ns"]
    assert HOLD[0] < predicted / simulated < HOLD[1], (predicted, simulated)


def test_rc_constant(sized, tmp_path):
    """R1 and the stacked MiMs of the sized schematic alone, stepped by 1 V,
    against the tool's tau at tt_27."""
    result, rendered = sized
    simulated = step_tau(rendered / "cells" / "rail_clamp_2x.spice", r"X(R1(_\d+)?|C1|C2)\s",
                         {"VDD_H": "vstep", "VDD": "vdd", "VSS": "0"}, tmp_path)
    assert result.predictions["tau_tt_27"] * 1e9 == pytest.approx(simulated, rel=TAU)


# ----------------------------------------------------------------------------
# The 1.8 V clamp
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt_27", "ff_125"])
def test_one_rail_standby_leakage(one_rail, corner, tmp_path):
    result, rendered = one_rail
    predicted = result.predictions[f"standby_{corner}"] * 1e9
    simulated = bench(rendered, "standby", corner, tmp_path, "rail_clamp_1x")["i_vdd_na"]
    assert 1 / LEAKAGE < predicted / simulated < LEAKAGE, (predicted, simulated)


def test_one_rail_clamp_voltage_at_one_ampere(one_rail, tmp_path):
    """MN's channel alone against VDD near the end of the unpowered pulse,
    where the clamp gate sits at VDD."""
    result, rendered = one_rail
    mn = result.sizes["MN"]
    predicted = size.channel_voltage(devices.load(), "ss_125", mn["w"] * mn["fingers"], mn["l"], 1.0)
    simulated = bench(rendered, "pulse", "ss_125", tmp_path, "rail_clamp_1x")["vdd_plateau_v"]
    assert predicted == pytest.approx(simulated, rel=VOLTAGE)


@pytest.mark.parametrize("corner", ["tt_27", "ss_125"])
def test_one_rail_hold(one_rail, corner, tmp_path):
    result, rendered = one_rail
    predicted = result.predictions[f"hold_{corner}"] * 1e9
    simulated = bench(rendered, "hold", corner, tmp_path, "rail_clamp_1x")["on_time_ns"]
    assert HOLD[0] < predicted / simulated < HOLD[1], (predicted, simulated)


def test_one_rail_rc_constant(one_rail, tmp_path):
    result, rendered = one_rail
    simulated = step_tau(rendered / "cells" / "rail_clamp_1x.spice", r"X(R1(_\d+)?|C1)\s",
                         {"VDD": "vstep", "VSS": "0"}, tmp_path)
    assert result.predictions["tau_tt_27"] * 1e9 == pytest.approx(simulated, rel=TAU)
