# ----------------------------------------------------------------------------
# test_views.py : xschem symbol against the cell netlist
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import ROOT

SYMBOL = ROOT / "cells" / "rail_clamp_2x.sym"


@pytest.mark.parametrize("block", ["rail_clamp_2x", "rail_clamp_1x"])
def test_symbol_pins_follow_the_subcircuit(block):
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) ", (ROOT / "cells" / f"{block}.sym").read_text())
    ports = re.search(rf"(?m)^\.subckt {block} (.*)$", (ROOT / "cells" / f"{block}.spice").read_text())[1].split()
    assert pins == ports


def test_symbol_netlists_in_xschem(tmp_path):
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    bench = tmp_path / "tb.sch"
    bench.write_text(
        "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        f"C {{{SYMBOL}}} 0 0 0 0 {{name=xclamp}}\n"
        "C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 lab=vddh}\n"
        "C {devices/lab_pin.sym} -100 0 0 0 {name=l2 lab=vdd}\n"
        "C {devices/lab_pin.sym} 0 80 0 0 {name=l3 lab=0}\n")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "xschem", "xschemrc")
    # xschem's exit code is not its verdict here (it gave 10 on a good netlist),
    # so the netlist itself is read.
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "--rcfile", rcfile,
                    "--tcl", "set undo_type memory", str(bench)],
                   cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path / "home")}, capture_output=True)
    netlist = (tmp_path / "tb.spice").read_text()
    assert re.search(r"(?m)^xclamp vddh vdd 0 rail_clamp_2x$", netlist)
    assert ".include cells/rail_clamp_2x.spice" in netlist


def test_one_rail_symbol_netlists_in_xschem(tmp_path):
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    bench = tmp_path / "tb.sch"
    bench.write_text(
        "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        f"C {{{ROOT / 'cells' / 'rail_clamp_1x.sym'}}} 0 0 0 0 {{name=xclamp}}\n"
        "C {devices/lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}\n"
        "C {devices/lab_pin.sym} 0 80 0 0 {name=l2 lab=0}\n")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "xschem", "xschemrc")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "--rcfile", rcfile,
                    "--tcl", "set undo_type memory", str(bench)],
                   cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path / "home")}, capture_output=True)
    netlist = (tmp_path / "tb.spice").read_text()
    assert re.search(r"(?m)^xclamp vdd 0 rail_clamp_1x$", netlist)
    assert ".include cells/rail_clamp_1x.spice" in netlist
