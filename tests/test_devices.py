# ----------------------------------------------------------------------------
# test_devices.py : single-device curves and their interpolation
# ----------------------------------------------------------------------------

import numpy
import pytest

from conftest import CASES
from hutch_rail import devices, sim

DEVICES = CASES / "devices"


@pytest.fixture(params=["written", "reversed"])
def curves(request, tmp_path):
    if request.param == "written":
        return devices.load(DEVICES / "tiny.csv")
    lines = (DEVICES / "tiny.csv").read_text().splitlines()
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    return devices.load(path)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vgs, vds, amps", [(0.0, 0.1, 2e-10), (0.5, 0.1, 2e-8), (1.5, 0.1, 6e-4),
                                            (0.0, 1.0, 2e-9), (1.0, 1.0, 6e-4), (1.5, 1.0, 1.8e-3)])
def test_grid_points_exact(curves, vgs, vds, amps):
    assert curves.current("tt_27", "nfet", 2, 0.5, vgs, vds) == pytest.approx(amps, rel=1e-12)


@pytest.mark.parametrize("vgs, vds, amps", [(1.25, 0.1, 4e-4), (1.25, 1.0, 1.2e-3),
                                            (1.0, 0.55, 4e-4), (1.25, 0.55, 8e-4)])
def test_linear_above_a_microamp_per_um(curves, vgs, vds, amps):
    assert curves.current("tt_27", "nfet", 2, 0.5, vgs, vds) == pytest.approx(amps, rel=1e-9)


@pytest.mark.parametrize("vgs, vds, per_um", [(0.25, 0.1, 1e-9), (0.25, 1.0, 1e-8),
                                              (0.75, 0.1, 1e-6), (0.0, 0.55, 10**-9.5)])
def test_logarithmic_below_a_microamp_per_um(curves, vgs, vds, per_um):
    assert curves.current("tt_27", "nfet", 2, 0.5, vgs, vds) == pytest.approx(2 * per_um, rel=1e-9)


def test_quarter_points_from_either_neighbour(curves):
    rising = curves.current("tt_27", "nfet", 2, 0.5, [0.125, 0.375], 0.1)
    assert rising == pytest.approx([2 * 10**-9.5, 2 * 10**-8.5], rel=1e-9)
    assert curves.current("tt_27", "nfet", 2, 0.5, 1.125, 0.1) == pytest.approx(3e-4, rel=1e-9)
    assert curves.current("tt_27", "nfet", 2, 0.5, 1.375, 0.1) == pytest.approx(5e-4, rel=1e-9)


def test_array_vgs_matches_scalars(curves):
    gates = numpy.array([0.0, 0.3, 0.9, 1.2, 1.5])
    together = curves.current("ff_125", "nfet", 2, 0.5, gates, 0.7)
    alone = [curves.current("ff_125", "nfet", 2, 0.5, vgs, 0.7) for vgs in gates]
    assert isinstance(together, numpy.ndarray) and isinstance(alone[0], float)
    assert together == pytest.approx(alone, rel=1e-12)


def test_current_scales_with_width(curves):
    one = curves.current("tt_27", "nfet", 2, 0.5, 0.8, 0.4)
    assert curves.current("tt_27", "nfet", 20, 0.5, 0.8, 0.4) == pytest.approx(10 * one, rel=1e-12)
    assert curves.current("tt_27", "nfet", 1, 0.5, 0.8, 0.4) == pytest.approx(one / 2, rel=1e-12)


@pytest.mark.parametrize("w, finger", [(3, 4), (4.4, 4), (4.5, 4), (4.6, 5), (50, 5)])
def test_nearest_finger_width(curves, w, finger):
    per_um = {4: 1e-3, 5: 2e-3}[finger]
    assert curves.current("tt_27", "nfet", w, 0.15, 1.8, 1.8) == pytest.approx(w * per_um, rel=1e-12)


@pytest.mark.parametrize("corner, v, amps", [("tt_27", 0.0, 0.0), ("tt_27", 0.5, 5e-10),
                                             ("tt_27", 0.25, 2.5e-10), ("tt_27", 0.75, 5e-9),
                                             ("ff_125", 0.75, 5e-8), ("ff_125", 1.0, 5e-7)])
def test_diode(curves, corner, v, amps):
    assert curves.diode(corner, 0.5, 4, v) == pytest.approx(amps, rel=1e-9, abs=1e-30)
    assert curves.diode(corner, 2.0, 4, v) == pytest.approx(4 * amps, rel=1e-9, abs=1e-30)


def test_corners_and_lengths(curves):
    assert sorted(curves.corners()) == ["ff_125", "tt_27"]
    assert curves.lengths("nfet") == [0.15, 0.5]
    assert curves.lengths("pfet_diode") == [4.0]
    assert curves.lengths("pfet") == []


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [("absent.csv", r"absent\.csv: cannot read"),
                                           ("garbled.csv", r"garbled\.csv, line 5: garbled"),
                                           ("short_row.csv", r"short_row\.csv, line 4: garbled"),
                                           ("unknown_column.csv", r"unknown_column\.csv, line 2: unknown column 'temp'"),
                                           ("incomplete.csv", r"incomplete\.csv, line 5: nfet 2/0\.5 .* none at ff_125")])
def test_bad_files_fail(case, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.load(DEVICES / case)


@pytest.mark.parametrize("arguments, message", [(("ss_125", "nfet", 2, 0.5, 1.0, 0.5), "no corner ss_125"),
                                                (("tt_27", "nfet", 2, 0.18, 1.0, 0.5), "no nfet of l = 0.18"),
                                                (("tt_27", "pfet", 5, 0.15, 1.0, 0.5), "no pfet of l = 0.15"),
                                                (("tt_27", "nfet", 2, 0.5, 1.0, 0.05), "vds 0.05 V lies outside"),
                                                (("tt_27", "nfet", 2, 0.5, 1.0, 1.2), "vds 1.2 V lies outside"),
                                                (("tt_27", "nfet", 4, 0.15, 1.0, 1.0), "vds 1 V lies outside"),
                                                (("tt_27", "nfet", 2, 0.5, -0.1, 0.5), "vgs -0.1 V lies outside"),
                                                (("tt_27", "nfet", 2, 0.5, [0.2, 1.6], 0.5), "vgs 0.2 to 1.6 V"),
                                                (("tt_27", "nfet", 0, 0.5, 1.0, 0.5), "width of 0"),
                                                (("tt_27", "pfet_diode", 0.5, 4, 1.0, 1.0), "diode\\(\\)")])
def test_bad_queries_fail(curves, arguments, message):
    with pytest.raises(devices.DeviceError, match=message):
        curves.current(*arguments)


def test_diode_outside_its_sweep_fails(curves):
    with pytest.raises(devices.DeviceError, match="vgs 1.2 V lies outside the 0 to 1 V"):
        curves.diode("tt_27", 0.5, 4, 1.2)


# ----------------------------------------------------------------------------
# The committed characterisation
# ----------------------------------------------------------------------------

def test_committed_file_names_its_command():
    head = devices.DEFAULT_PATH.read_text().splitlines()[:2]
    assert all(line.startswith("#") for line in head)
    assert "python3 -m hutch_rail.devices" in head[1] and "do not edit" in head[1]


def test_committed_file_matches_a_fresh_run(tmp_path):
    fresh = sim.run(DEVICES / "nfet_point.sp", sim.corner("ss_125"), tmp_path)["id_a"]
    stored = devices.load().current("ss_125", "nfet", 4, 0.15, 1.8, 1.8)
    assert stored == pytest.approx(fresh, rel=0.005)


def test_committed_diode_matches_the_generator(tmp_path):
    rows = devices.characterise(sim.corner("tt_27"), "pfet_diode", 0.5, 4, tmp_path)
    curves = devices.load()
    volts = numpy.array([vgs for vgs, _, _ in rows])
    assert all(vds == vgs for vgs, vds, _ in rows) and len(rows) == len(devices.DIODE)
    assert curves.diode("tt_27", 0.5, 4, volts) == pytest.approx([amps for *_, amps in rows], rel=1e-5)


def test_short_mp1_leaks_most_when_fast_and_hot():
    curves = devices.load()
    hot = curves.current("ff_125", "pfet", 5, 0.15, 0.0, 1.8)
    assert hot > curves.current("tt_27", "pfet", 5, 0.15, 0.0, 1.8)
    assert hot > curves.current("ff_125", "pfet", 5, 0.18, 0.0, 1.8)
    assert 5e-6 < curves.current("ff_125", "pfet", 100, 0.15, 0.0, 1.8) < 15e-6
