# ----------------------------------------------------------------------------
# test_predictions.py : sizing tool's predictions against ngspice
# ----------------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from conftest import ROOT
from hutch_rail import devices, sim, size

TARGET = ROOT / "targets" / "rail_clamp_2x.toml"

# Tolerances: leakage within 1.5 times either way, clamp voltage and tau
# within 10 %, each tight enough to catch a factor of 2.
LEAKAGE = 1.5
VOLTAGE = 0.10
TAU = 0.10


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """The tool's result, and the schematic rendered from its sizes file."""
    folder = tmp_path_factory.mktemp("sized")
    result = size.size(TARGET)
    (folder / "targets").mkdir()
    (folder / "targets" / "rail_clamp_2x.toml").write_text(TARGET.read_text())
    size.write(result, folder / "targets" / "rail_clamp_2x.sizes.toml")
    subprocess.run([sys.executable, "-m", "hutch_rail", "render", str(folder / "targets" / "rail_clamp_2x.toml"),
                    "--root", str(folder / "out")], cwd=ROOT, check=True, capture_output=True)
    return result, folder / "out"


def bench(rendered, name, corner, folder):
    return sim.run(rendered / "benches" / f"rail_clamp_2x_{name}.sp", sim.corner(corner), folder,
                   cell=rendered / "cells" / "rail_clamp_2x.spice")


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


def test_rc_constant(sized, tmp_path):
    """R1 and the stacked MiMs of the sized schematic alone, stepped by 1 V,
    against the tool's tau at tt_27."""
    result, rendered = sized
    lines = [line for line in (rendered / "cells" / "rail_clamp_2x.spice").read_text().splitlines()
             if re.match(r"X(R1(_\d+)?|C1|C2)\s", line)]
    rename = {"VDD_H": "vddh", "VDD": "vdd", "VSS": "0"}
    devices_text = "\n".join(" ".join(rename.get(word, word) for word in line.split()) for line in lines)
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc : R1, C1 and C2 of the sized cell, stepped from 0 V to 1 V\n"
                    ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    "Vstep vddh 0 PWL(0 0 1n 1)\nVbias vdd 0 1.8\n" + devices_text + "\n"
                    ".tran 1n 5u 0 2n uic\n.control\nrun\n"
                    "meas tran t63 when v(rc)=0.632121 rise=1\nlet tau_ns = (t63 - 0.5e-9) * 1e9\n"
                    "print tau_ns\n.endc\n.end\n")
    simulated = sim.run(deck, sim.corner("tt_27"), tmp_path / "run")["tau_ns"]
    assert result.predictions["tau_tt_27"] * 1e9 == pytest.approx(simulated, rel=TAU)
