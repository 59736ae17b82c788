# ----------------------------------------------------------------------------
# test_datasheet.py : datasheet generator on a stored signoff run
# ----------------------------------------------------------------------------

import csv
import re
import shutil
from pathlib import Path

import numpy
import pytest

from conftest import ROOT
from hutch_rail import datasheet, sim

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_run"
CONFIG = ROOT / "signoff" / "rail_clamp_2x.toml"
PNG = b"\x89PNG\r\n\x1a\n"
CORNERS = {point.name for point in sim.corners()}
RESULTS = ("Worst at", "Share")
MISMATCH = ("Samples", "Sigma")
PREDICTIONS = ("Predicted", "Measured by")
FAULTS = ("Must be caught by",)


@pytest.fixture(scope="module")
def config():
    return datasheet.read_config(CONFIG)


@pytest.fixture(scope="module")
def run(config):
    return datasheet.load_run(FIXTURE, config)


def fixture_rows():
    """The fixture's values by row, read apart from the generator."""
    rows = {}
    with open(FIXTURE / "values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return rows


def fake_wave(plot, points=6):
    time = numpy.linspace(0, 1e-7, points)
    return {"time": time, **{signal: numpy.linspace(0, 1 + n, points) for n, signal in enumerate(plot.signals)}}


def fake_simulations(run):
    found = []
    for plot, corner in datasheet.plot_corners(run):
        figures = {plot.printed: 1.25, "vddh_plateau_v": 3.99, "t_trigger_ns": 3.6, "v_trigger_v": 1.8}
        found.append(datasheet.Simulation(plot, corner, ROOT / "benches" / f"rail_clamp_2x_{plot.bench}.sp",
                                          Path("/nonexistent/work") / f"{plot.bench}_{corner}" / "deck.sp",
                                          ROOT / "build" / "extracted" / "rail_clamp_2x.spice",
                                          "2026-01-01 00:00 UTC", "45", figures, fake_wave(plot)))
    return found


def copy_run(folder, skip=()):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("table.md", "values.csv", "report.json"):
        if name not in skip:
            shutil.copy(FIXTURE / name, folder / name)
    return folder


def generate(tmp_path, run_folder):
    out = tmp_path / "doc"
    code = datasheet.main(["--run", str(run_folder), "--out", str(out / "page.rst"), "--figures", str(out / "figures"),
                           "--work", str(tmp_path / "work"), "--netlist", str(tmp_path / "none.spice")])
    return code, out


def values_file(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["values.csv", "table.md"])
def test_missing_input_stops_and_writes_nothing(tmp_path, capsys, missing):
    code, out = generate(tmp_path, copy_run(tmp_path / "run", skip=(missing,)))
    assert code == 1
    assert f"{missing} does not exist" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "work").exists()


@pytest.mark.parametrize("old, new, message", [
    ("pulse_peak_vddh,ss_125,4.380464,V,layout", "pulse_peak_vddh,ss_125,4.38O464,V,layout", "is not a number"),
    ("pulse_peak_vddh,ss_125,4.380464,V,layout", "pulse_peak_vddh,ss_125,4.380464,V", "4 fields, not 5"),
    ("pulse_peak_vddh,ss_125,4.380464,V,layout", "pulse_peak_vddh,ss_125,nan,V,layout", "not a finite number"),
    ("row,where,value,unit,netlist", "row;where;value;unit;netlist", "the header is not"),
])
def test_garbled_values_line_stops_and_writes_nothing(tmp_path, capsys, old, new, message):
    folder = copy_run(tmp_path / "run")
    text = (folder / "values.csv").read_text()
    assert old in text
    (folder / "values.csv").write_text(text.replace(old, new))
    code, out = generate(tmp_path, folder)
    error = capsys.readouterr().err
    assert code == 1 and message in error and "no page or figure written" in error
    assert not out.exists()


def test_garbled_line_is_named_by_its_number(tmp_path):
    path = values_file(tmp_path, ["pulse_peak_vddh,tt_27,4.1,V,layout", "pulse_peak_vddh,ss_125,four,V,layout"])
    with pytest.raises(datasheet.DatasheetError, match=r"values.csv:3: 'four' is not a number"):
        datasheet.read_values(path)


def test_table_disagreeing_with_values_stops(tmp_path, config):
    folder = copy_run(tmp_path / "run")
    text = (folder / "table.md").read_text()
    (folder / "table.md").write_text(text.replace("| at most 5 | 4.3805 |", "| at most 5 | 4.1805 |"))
    with pytest.raises(datasheet.DatasheetError, match="disagree on the worst value of pulse_peak_vddh"):
        datasheet.load_run(folder, config)


def test_garbled_table_line_stops(tmp_path):
    folder = copy_run(tmp_path / "run")
    lines = (folder / "table.md").read_text().splitlines()
    lines[3] = lines[3].rsplit("|", 2)[0] + "|"
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"table.md:4: not a row of 8 cells"):
        datasheet.read_table(folder / "table.md")


# ----------------------------------------------------------------------------
# Worst and best corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(4.1, 4.4), (4.4, 4.1)])
def test_worst_and_best_of_a_max_row_follow_the_values(tmp_path, first, second):
    values = datasheet.read_values(values_file(tmp_path, [f"pulse_peak_vddh,tt_27,{first},V,layout",
                                                          f"pulse_peak_vddh,ss_125,{second},V,layout"]))
    higher, lower = ("tt_27", "ss_125") if first > second else ("ss_125", "tt_27")
    assert datasheet.worst(values, high=5.0).corner == higher
    assert datasheet.best(values, high=5.0).corner == lower


@pytest.mark.parametrize("first, second", [(1.2, 1.7), (1.7, 1.2)])
def test_worst_and_best_of_a_min_row_follow_the_values(tmp_path, first, second):
    values = datasheet.read_values(values_file(tmp_path, [f"ramp_clamp_current,ss_125,{first},A,layout",
                                                          f"ramp_clamp_current,ss_m40,{second},A,layout"]))
    lower, higher = ("ss_125", "ss_m40") if first < second else ("ss_m40", "ss_125")
    assert datasheet.worst(values, low=1.0).corner == lower
    assert datasheet.best(values, low=1.0).corner == higher


@pytest.mark.parametrize("first, second", [(3.9, 4.3), (4.3, 3.9)])
def test_plot_corner_follows_the_values(tmp_path, run, first, second):
    values = datasheet.read_values(values_file(tmp_path, [f"pulse_peak_vddh,ff_27,{first},V,layout",
                                                          f"pulse_peak_vddh,tt_125,{second},V,layout"]))
    rows = [datasheet.Row(**{**vars(row), "values": values}) if row.name == "pulse_peak_vddh" else row
            for row in run.rows]
    picked = dict((plot.bench, corner) for plot, corner in
                  datasheet.plot_corners(datasheet.Run(run.folder, rows, None, "", "")))
    assert picked["pulse"] == ("ff_27" if first > second else "tt_125")


def test_fixture_worst_corners(run):
    assert {plot.bench: corner for plot, corner in datasheet.plot_corners(run)} == \
        {"pulse": "ss_125", "powerup": "ff_125", "esd_ramp": "ss_m40"}


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_margin_of_a_max_row(run):
    row = run.row("pulse_peak_vddh")
    assert (row.low, row.high) == (None, 5.0)
    assert row.margin(row.worst.value) == pytest.approx(5.0 - 4.380464)
    assert datasheet.margin(4.380464, high=5.0) == pytest.approx(0.619536)


def test_margin_of_a_min_row(run):
    row = run.row("ramp_clamp_current")
    assert (row.low, row.high) == (1.0, None)
    assert row.worst.where == "ss_125"
    assert row.margin(row.worst.value) == pytest.approx(1.29582 - 1.0)


def test_margin_of_a_missed_row_is_negative(run):
    row = run.row("pulse_peak_powered")
    assert row.margin(row.worst.value) == pytest.approx(5.0 - 6.449822)


def test_margin_of_a_row_with_no_limit_fails():
    with pytest.raises(datasheet.DatasheetError, match="no limit"):
        datasheet.margin(1.0)


# ----------------------------------------------------------------------------
# Page against the fixture
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def page(run, config):
    links = [f"figures/rail_clamp_2x_{plot.bench}.png" for plot in datasheet.PLOTS]
    return datasheet.render_page("rail_clamp_2x", run, config, fake_simulations(run), links, "python3 -m test")


def table_line(page, name, header):
    """A row of the table whose header line holds every word of header, split into columns."""
    lines = page.splitlines()
    start = next(n for n, line in enumerate(lines) if all(word in line for word in header))
    for line in lines[start:]:
        if line.split("  ")[0] == name:
            return re.split(r"\s{2,}", line.strip())
    raise AssertionError(f"{name} is not in the table headed {header}")


def test_page_results_equal_the_fixture(page):
    for name, found in fixture_rows().items():
        numbers = [value for _, value in found]
        if name == "device_stress_mismatch":
            columns = table_line(page, name, MISMATCH)
            assert columns[3] == f"{min(numbers):.5g}" and columns[6] == f"{max(numbers):.5g}"
            assert columns[1] == "30"
            continue
        columns = table_line(page, name, RESULTS)
        single = len(found) == 1 and found[0][0].split()[0] not in CORNERS
        typical = numbers[0] if single else dict(found).get("tt_27")
        assert columns[2] == f"{min(numbers):.5g}", name
        assert columns[4 if typical is not None else 3] == f"{max(numbers):.5g}", name
        if typical is not None:
            assert columns[3] == f"{typical:.5g}", name


def test_page_margins_and_status(page):
    assert table_line(page, "pulse_peak_vddh", RESULTS)[-4:] == ["ss_125", "0.6195", "12.4 %", "met"]
    assert table_line(page, "ramp_clamp_current", RESULTS)[-4:] == ["ss_125", "0.2958", "29.6 %", "met"]
    assert table_line(page, "pulse_peak_powered", RESULTS)[-4:] == ["ss_m40", "-1.45", "-29 %", "missed"]
    assert "pulse_peak_powered is missed by 1.45 V at ss_m40." in page


def test_page_names_the_run_and_each_figure(page, run):
    assert page.startswith(".. Generated by 'python3 -m test'.")
    assert "tests/fixtures/signoff_run" in page and run.digest in page and "verdict FAIL" in page
    for plot, corner in datasheet.plot_corners(run):
        block = page[page.index(f"figures/rail_clamp_2x_{plot.bench}.png"):]
        caption = " ".join(block.split("\n\n")[1].split())
        assert f"at {corner}, the worst corner of {plot.row}" in caption
        assert f"work/{plot.bench}_{corner}/deck.sp" in caption
        assert "build/extracted/rail_clamp_2x.spice" in caption
        assert f"benches/rail_clamp_2x_{plot.bench}.sp" in caption


def test_page_power_sequence_and_predictions(page):
    text = " ".join(page.split())
    assert "no terminal pair exceeded 1.8126 V" in text
    assert "peaked at 0.98931 uA at ff_125" in text
    assert table_line(page, "standby_tt_27", PREDICTIONS)[1:4] == ["6.098 nA", "5.518 nA", "0.905"]
    assert table_line(page, "plateau_ss_125", PREDICTIONS)[1:3] == ["4.196 V", "3.99 V"]


def test_page_fault_outcomes_come_from_the_report(page):
    assert table_line(page, "keeper_removed", FAULTS)[1:] == ["row powerup_clamp_current", "caught"]
    assert table_line(page, "mim_cut_tenfold", FAULTS)[1:] == ["row pulse_peak_vddh", "not caught"]
    assert table_line(page, "sizing_us_for_ms", FAULTS)[-1] == "error"


# ----------------------------------------------------------------------------
# Plots, waveforms and writing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("plot", datasheet.PLOTS, ids=lambda plot: plot.bench)
def test_plot_from_a_tiny_waveform(tmp_path, run, plot):
    simulation = next(one for one in fake_simulations(run) if one.plot == plot)
    path = datasheet.draw(simulation, 5.0, tmp_path / "plot.png")
    assert path.read_bytes()[:8] == PNG and path.stat().st_size > 10000


def test_wrdata_goes_after_run():
    deck = (ROOT / "benches" / "rail_clamp_2x_pulse.sp").read_text()
    lines = datasheet.with_wrdata(deck, ("v(vddh)", "i(Vsense)")).split("\n")
    at = lines.index("run")
    assert lines[at + 3] == "wrdata wave.txt v(vddh) i(Vsense)"


def test_deck_without_run_fails():
    with pytest.raises(datasheet.DatasheetError, match="no 'run' line"):
        datasheet.with_wrdata("* title\n.control\nprint x\n.endc\n.end\n", ("v(a)",))


def test_wave_read_and_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vddh) i(Vsense)\n 0 0 0\n 1e-9 4.2 1\n")
    wave = datasheet.read_wave(path, ("v(vddh)", "i(Vsense)"))
    assert wave["v(vddh)"][1] == 4.2
    path.write_text(" time v(vddh) i(Vsense)\n 0 0 0\n 1e-9 x 1\n")
    with pytest.raises(datasheet.DatasheetError, match="not a row of numbers"):
        datasheet.read_wave(path, ("v(vddh)", "i(Vsense)"))


def test_build_writes_page_and_plots(tmp_path, monkeypatch, run):
    monkeypatch.setattr(datasheet, "simulate_all", lambda run, *rest: fake_simulations(run))
    out = tmp_path / "doc"
    _, written = datasheet.build("rail_clamp_2x", FIXTURE, out / "page.rst", out / "figures", "none.spice",
                                 tmp_path / "work", 1, "python3 -m test")
    assert sorted(path.name for path in written) == sorted(
        ["page.rst"] + [f"rail_clamp_2x_{plot.bench}.png" for plot in datasheet.PLOTS])
    assert ".. figure:: figures/rail_clamp_2x_pulse.png" in (out / "page.rst").read_text()
    assert not list(out.rglob(".*.new"))


def test_failed_simulation_writes_nothing(tmp_path, monkeypatch):
    def fail(*arguments):
        raise datasheet.DatasheetError("ngspice failed")

    monkeypatch.setattr(datasheet, "simulate_all", fail)
    code, out = generate(tmp_path, copy_run(tmp_path / "run"))
    assert code == 1 and not out.exists()


def test_missing_netlist_fails(tmp_path, capsys):
    code, out = generate(tmp_path, copy_run(tmp_path / "run"))
    assert code == 1 and "none.spice does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_run_without_report_says_so(tmp_path, config):
    folder = copy_run(tmp_path / "run", skip=("report.json",))
    run = datasheet.load_run(folder, config)
    links = [f"figures/rail_clamp_2x_{plot.bench}.png" for plot in datasheet.PLOTS]
    page = datasheet.render_page("rail_clamp_2x", run, config, fake_simulations(run), links, "python3 -m test")
    assert "Its values file was written at" in " ".join(page.split())
    assert table_line(page, "keeper_removed", FAULTS)[-1] == "not in this run"
