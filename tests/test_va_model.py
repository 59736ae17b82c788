# ----------------------------------------------------------------------------
# test_va_model.py : Verilog-A model against the transistor schematic
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, ROOT
from hutch_rail import render, sim, va_model

TARGET  = ROOT / "targets" / "rail_clamp_2x.toml"
SOURCE  = ROOT / "views" / "rail_clamp_2x.va"
FIT     = ROOT / "views" / "rail_clamp_2x.fit.toml"
WRAPPER = ROOT / "views" / "rail_clamp_2x_model.spice"
HOLD    = CASES / "va_model" / "rail_clamp_2x_hold.sp"
PATCHES = CASES / "patches"
CORNER  = "tt_27"

# figure: bench, printed name, kind of bound, bound
FIGURES = {
    "standby_current": ("standby",       "i_vddh_na",      "factor", 1.5),
    "pulse_peak":      ("pulse",         "vddh_peak_v",    "share",  0.10),
    "pulse_plateau":   ("pulse",         "vddh_plateau_v", "share",  0.10),
    "ramp_trigger":    ("esd_ramp",      "t_trigger_ns",   "share",  0.20),
    "powered_peak":    ("pulse_powered", "vddh_peak_v",    "share",  0.10),
    "hold_release":    ("hold",          "t_release_ns",   "share",  0.20),
}
BENCHES = sorted({bench for bench, *_ in FIGURES.values()})

# scale from each printed figure to the fit file's base unit
FIT_SCALES = {
    "standby_current": 1e-9,
    "pulse_peak":      1.0,
    "pulse_plateau":   1.0,
    "ramp_trigger":    1e-9,
    "powered_peak":    1.0,
}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH, so the model cannot be checked")


def compile_model(source, folder):
    tool("openvaf")
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "rail_clamp_2x.osdi"
    done = subprocess.run(["openvaf", str(source), "-o", str(library)], capture_output=True, text=True)
    assert done.returncode == 0 and library.is_file(), done.stdout + done.stderr
    return library


def measure(rendered, cell, folder, osdi=None):
    """Figures of every bench, or the error of a bench that did not run."""
    tool("ngspice")
    decks = {bench: rendered / "benches" / f"rail_clamp_2x_{bench}.sp" for bench in BENCHES if bench != "hold"}
    decks["hold"] = HOLD

    def one(bench):
        try:
            return bench, sim.run(decks[bench], sim.corner(CORNER), folder / bench, cell=cell, osdi=osdi)
        except sim.SimulationError as error:
            return bench, str(error)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, BENCHES))


def differences(model, schematic):
    """The model's figures that lie outside their bound, each with its reason."""
    found = []
    for key, (bench, name, kind, bound) in FIGURES.items():
        reference = schematic[bench]
        if isinstance(reference, str) or name not in reference:
            raise AssertionError(f"the schematic's {bench} bench gave no {name}: {reference}")
        measured = model[bench]
        if isinstance(measured, str):
            found.append(f"{key}: {measured}")
            continue
        if name not in measured:
            found.append(f"{key}: the model's {bench} bench printed no {name}")
            continue
        ratio = measured[name] / reference[name]
        inside = 1 / bound <= ratio <= bound if kind == "factor" else abs(ratio - 1) <= bound
        if not inside:
            found.append(f"{key}: model {measured[name]:.4g} against schematic {reference[name]:.4g}")
    return found


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    root = tmp_path_factory.mktemp("schematic")
    render.render(TARGET, root=root)
    return root


@pytest.fixture(scope="module")
def schematic(rendered):
    return measure(rendered, rendered / "cells" / "rail_clamp_2x.spice", rendered / "runs")


@pytest.fixture(scope="module")
def model(rendered, tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    library = compile_model(SOURCE, folder)
    return measure(rendered, WRAPPER, folder / "runs", osdi=library)


def patched_model(folder, patch, parts):
    """The model from a copy of the given parts with the patch applied."""
    for part in parts:
        shutil.copytree(ROOT / part, folder / part)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    if "hutch_rail" in parts:
        subprocess.run([sys.executable, "-m", "hutch_rail.va_model"], cwd=folder, check=True, capture_output=True)
    return folder / "views" / "rail_clamp_2x.va"


# ----------------------------------------------------------------------------
# Model against the schematic
# ----------------------------------------------------------------------------

def test_model_follows_the_schematic(model, schematic):
    assert differences(model, schematic) == []


def test_fit_file_matches_the_schematic(schematic):
    figures = tomllib.loads(FIT.read_text())["schematic"]
    for key, scale in FIT_SCALES.items():
        bench, name, *_ = FIGURES[key]
        written = va_model.value(figures[key], "value", va_model.SCHEMATIC[key], None, key)
        assert written == pytest.approx(schematic[bench][name] * scale, rel=1e-3), key


def test_committed_model_is_current(tmp_path):
    out = tmp_path / "rail_clamp_2x.va"
    assert va_model.main(["--out", str(out)]) == 0
    assert out.read_text() == SOURCE.read_text()


def test_model_releases_a_powered_rail(model):
    assert 0.9 < model["pulse_powered"]["release_ratio"] < 1.1


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------

def test_swapped_trigger_fails_the_comparison(schematic, rendered, tmp_path):
    source = patched_model(tmp_path / "copy", PATCHES / "va_trigger_sense.patch", ["views"])
    library = compile_model(source, tmp_path / "build")
    found = differences(measure(rendered, WRAPPER, tmp_path / "runs", osdi=library), schematic)
    assert any(line.startswith("pulse_peak:") for line in found), found
    assert any(line.startswith("ramp_trigger:") for line in found), found


def test_doubled_tau_fails_the_comparison(schematic, rendered, tmp_path):
    source = patched_model(tmp_path / "copy", PATCHES / "va_tau_doubled.patch", ["hutch_rail", "targets", "views"])
    assert source.read_text() != SOURCE.read_text()
    library = compile_model(source, tmp_path / "build")
    found = differences(measure(rendered, WRAPPER, tmp_path / "runs", osdi=library), schematic)
    assert any(line.startswith("hold_release:") for line in found), found


# ----------------------------------------------------------------------------
# Generator inputs
# ----------------------------------------------------------------------------

def inputs(folder):
    for part in ("targets", "views"):
        shutil.copytree(ROOT / part, folder / part)
    return folder / "targets" / "rail_clamp_2x.toml", folder / "views" / "rail_clamp_2x.fit.toml"


def generate(target, fit, out):
    return subprocess.run([sys.executable, "-m", "hutch_rail.va_model", "--target", str(target), "--fit", str(fit),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def test_generator_writes_from_copies(tmp_path):
    target, fit = inputs(tmp_path)
    out = tmp_path / "model.va"
    done = generate(target, fit, out)
    assert done.returncode == 0, done.stderr
    first = out.read_text().split("\n")[0]
    assert first.startswith("// Generated by 'python3 -m hutch_rail.va_model'") and "Do not edit" in first


@pytest.mark.parametrize("missing", ["targets/rail_clamp_2x.sizes.toml", "views/rail_clamp_2x.fit.toml"])
def test_missing_input_writes_nothing(tmp_path, missing):
    target, fit = inputs(tmp_path)
    (tmp_path / missing).unlink()
    out = tmp_path / "model.va"
    done = generate(target, fit, out)
    assert done.returncode == 2
    assert done.stderr.startswith("va_model:") and missing.split("/")[-1] in done.stderr
    assert not out.exists()


# file, line pattern, garbled form
GARBLED = [
    ("views/rail_clamp_2x.fit.toml",     r"(?m)^(beta\s*=\s*\S+)$",              r"\1 A/V2"),
    ("views/rail_clamp_2x.fit.toml",     r'(?m)^(R2\s*=\s*"\S+) kOhm"$',         r'\1 kOhms"'),
    ("views/rail_clamp_2x.fit.toml",     r"(?m)^\[device\.MR\]$",                "[device.MR"),
    ("targets/rail_clamp_2x.sizes.toml", r'(?m)^(tau_tt_27\s*=\s*"\S+) ns"$',    r'\1"'),
]


@pytest.mark.parametrize("path, pattern, garbled", GARBLED, ids=["toml", "unit", "table", "prediction"])
def test_garbled_line_writes_nothing(tmp_path, path, pattern, garbled):
    target, fit = inputs(tmp_path)
    changed = tmp_path / path
    text, count = re.subn(pattern, garbled, changed.read_text(), count=1)
    assert count == 1
    changed.write_text(text)
    out = tmp_path / "model.va"
    done = generate(target, fit, out)
    assert done.returncode == 2
    assert done.stderr.startswith("va_model:")
    assert not out.exists()


def test_missing_compiled_model_fails_the_run(rendered, tmp_path):
    with pytest.raises(sim.SimulationError, match="no such compiled model"):
        sim.run(rendered / "benches" / "rail_clamp_2x_standby.sp", sim.corner(CORNER), tmp_path,
                cell=WRAPPER, osdi=tmp_path / "absent.osdi")
