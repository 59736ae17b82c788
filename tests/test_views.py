# ----------------------------------------------------------------------------
# test_views.py : xschem symbol against the cell netlist
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import ROOT

@pytest.mark.parametrize("block", ["rail_clamp_2x", "rail_clamp_1x"])
def test_symbol_pins_follow_the_subcircuit(block):
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) ", (ROOT / "cells" / f"{block}.sym").read_text())
    ports = re.search(rf"(?m)^\.subckt {block} (.*)$", (ROOT / "cells" / f"{block}.spice").read_text())[1].split()
    assert pins == ports


# pins of each symbol, with the bench labels they take
PINS = {
    "rail_clamp_2x": [("0 -80", "vddh"), ("-100 0", "vdd"), ("0 80", "0")],
    "rail_clamp_1x": [("0 -80", "vdd"), ("0 80", "0")],
}


@pytest.mark.parametrize("block", sorted(PINS))
def test_symbol_netlists_in_xschem(tmp_path, block):
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    bench = tmp_path / "tb.sch"
    labels = "".join(f"C {{devices/lab_pin.sym}} {place} 0 0 {{name=l{n} lab={net}}}\n"
                     for n, (place, net) in enumerate(PINS[block], 1))
    bench.write_text(
        "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        f"C {{{ROOT / 'cells' / f'{block}.sym'}}} 0 0 0 0 {{name=xclamp}}\n" + labels)
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "xschem", "xschemrc")
    # xschem's exit code is not its verdict here (it gave 10 on a good netlist),
    # so the netlist itself is read.
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "--rcfile", rcfile,
                    "--tcl", "set undo_type memory", str(bench)],
                   cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path / "home")}, capture_output=True)
    netlist = (tmp_path / "tb.spice").read_text()
    nets = " ".join(net for _, net in PINS[block])
    assert re.search(rf"(?m)^xclamp {nets} {block}$", netlist)
    assert f".include cells/{block}.spice" in netlist
