# ----------------------------------------------------------------------------
# test_datasheet.py : datasheet generator on a stored signoff run
# ----------------------------------------------------------------------------

import copy
import csv
import hashlib
import re
import shutil
from pathlib import Path

import numpy
import pytest

from conftest import ROOT
from hutch_rail import datasheet, sim

FIXTURES = {"rail_clamp_2x": ROOT / "tests" / "fixtures" / "signoff_run",
            "rail_clamp_1x": ROOT / "tests" / "fixtures" / "signoff_run_1x"}
BLOCKS = tuple(FIXTURES)
PNG = b"\x89PNG\r\n\x1a\n"
CORNERS = {point.name for point in sim.corners()}
RESULTS = ("Worst at", "Share")
MISMATCH = ("Samples", "Sigma")
PREDICTIONS = ("Predicted", "Measured by")
FAULTS = ("Must be caught by",)
FIGURES = {"vddh_plateau_v": 3.99, "vdd_plateau_v": 2.95, "t_trigger_ns": 3.6, "v_trigger_v": 1.8}

# a pulse peak line of each fixture's values.csv, and its cell in table.md
PEAKS = {"rail_clamp_2x": ("pulse_peak_vddh,ss_125,4.380464,V,layout", "| at most 5 | 4.3805 |", "| at most 5 | 4.1805 |"),
         "rail_clamp_1x": ("pulse_peak_vdd,ss_125,2.737543,V,layout", "| at most 3.6 | 2.7375 |", "| at most 3.6 | 2.5375 |")}

GUARD_RING = """guard_ring: rail_clamp_1x in build/gds/rail_clamp_1x.gds
  clamp fingers      397 in 40 groups
  ring               closed around all 40 groups, outline (-104.050, -2.550) to (68.120, 94.910) um
  width              bottom 0.410 um, top 0.410 um, left 0.420 um, right 0.410 um
  least width        0.410 um
  contacts           1572, pitch 0.340 um, widest step 1.125 um at (67.645, -2.053) um
  widest allowed     1.500 um
guard_ring: PASS
"""
TAPS = """taps: rail_clamp_1x in build/gds/rail_clamp_1x.gds
  clamp fingers      397 in 40 groups, MN 397 in the substrate
  worst finger       MN, finger at (3.630, 2.000) um, 2.800 um from the tap at (6.545, 2.000) um
  tap spacing        3.000 um
taps: PASS
"""


@pytest.fixture(scope="module", params=BLOCKS)
def block(request):
    return request.param


@pytest.fixture(scope="module")
def config(block):
    return datasheet.read_config(ROOT / "signoff" / f"{block}.toml")


@pytest.fixture(scope="module")
def run(block, config):
    return datasheet.load_run(FIXTURES[block], config)


def fixture_rows(block):
    """The fixture's values by row, read apart from the generator."""
    rows = {}
    with open(FIXTURES[block] / "values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return rows


def fake_wave(plot, points=6):
    time = numpy.linspace(0, 1e-7, points)
    return {"time": time, **{signal: numpy.linspace(0, 1 + n, points) for n, signal in enumerate(plot.signals)}}


def fake_simulations(run, block):
    found = []
    for plot, corner in datasheet.plot_corners(run, block):
        found.append(datasheet.Simulation(plot, corner, ROOT / "benches" / f"{block}_{plot.bench}.sp",
                                          Path("/nonexistent/work") / f"{plot.bench}_{corner}" / "deck.sp",
                                          ROOT / "build" / "extracted" / f"{block}.spice",
                                          "2026-01-01 00:00 UTC", "45", {plot.printed: 1.25, **FIGURES},
                                          fake_wave(plot)))
    return found


def fake_layout():
    return datasheet.Layout(Path("build/gds/rail_clamp_1x.gds"), 40, {"bottom": 0.41, "top": 0.42}, 0.41, 0.34,
                            1.125, 1.5, 2.8, 3.0)


def render(block, run, config, layout=None):
    links = [f"figures/{block}_{plot.bench}.png" for plot in datasheet.plots(block)]
    return datasheet.render_page(block, run, config, fake_simulations(run, block), links, "python3 -m test",
                                 layout or (fake_layout() if datasheet.quotes_layout(block) else None))


def copy_run(block, folder, skip=()):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("table.md", "values.csv", "report.json"):
        if name not in skip:
            shutil.copy(FIXTURES[block] / name, folder / name)
    return folder


def generate(tmp_path, run_folder, block, *extra):
    out = tmp_path / "doc"
    code = datasheet.main(["--block", block, "--run", str(run_folder), "--out", str(out / "page.rst"),
                           "--figures", str(out / "figures"), "--work", str(tmp_path / "work"),
                           "--netlist", str(tmp_path / "none.spice"), *extra])
    return code, out


def values_file(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def drop_row(folder, name, about):
    """Takes one row out of a copied run's table.md and values.csv."""
    table = folder / "table.md"
    lines = table.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"| {about} |")]
    assert len(kept) == len(lines) - 1
    table.write_text("\n".join(kept) + "\n")
    values = folder / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith(f"{name},")))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("missing", ["values.csv", "table.md"])
def test_missing_input_stops_and_writes_nothing(tmp_path, capsys, block, missing):
    code, out = generate(tmp_path, copy_run(block, tmp_path / "run", skip=(missing,)), block)
    assert code == 1
    assert f"{missing} does not exist" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "work").exists()


def garbled(line):
    name, where, value, unit, netlist = line.split(",")
    return [
        (line, f"{name},{where},{value.replace('.', 'O', 1)[:-1]}4,{unit},{netlist}", "is not a number"),
        (line, f"{name},{where},{value},{unit}", "4 fields, not 5"),
        (line, f"{name},{where},nan,{unit},{netlist}", "not a finite number"),
        ("row,where,value,unit,netlist", "row;where;value;unit;netlist", "the header is not"),
    ]


@pytest.mark.parametrize("block, old, new, message",
                         [(block, *case) for block in BLOCKS for case in garbled(PEAKS[block][0])])
def test_garbled_values_line_stops_and_writes_nothing(tmp_path, capsys, block, old, new, message):
    folder = copy_run(block, tmp_path / "run")
    text = (folder / "values.csv").read_text()
    assert old in text
    (folder / "values.csv").write_text(text.replace(old, new))
    code, out = generate(tmp_path, folder, block)
    error = capsys.readouterr().err
    assert code == 1 and message in error and "no page or figure written" in error
    assert not out.exists()


def test_garbled_line_is_named_by_its_number(tmp_path):
    path = values_file(tmp_path, ["pulse_peak_vddh,tt_27,4.1,V,layout", "pulse_peak_vddh,ss_125,four,V,layout"])
    with pytest.raises(datasheet.DatasheetError, match=r"values.csv:3: 'four' is not a number"):
        datasheet.read_values(path)


def test_table_disagreeing_with_values_stops(tmp_path, block, config):
    _, cell, wrong = PEAKS[block]
    folder = copy_run(block, tmp_path / "run")
    text = (folder / "table.md").read_text()
    assert cell in text
    (folder / "table.md").write_text(text.replace(cell, wrong))
    with pytest.raises(datasheet.DatasheetError, match=f"disagree on the worst value of {PEAKS[block][0].split(',')[0]}"):
        datasheet.load_run(folder, config)


def test_garbled_table_line_stops(tmp_path, block):
    folder = copy_run(block, tmp_path / "run")
    lines = (folder / "table.md").read_text().splitlines()
    lines[3] = lines[3].rsplit("|", 2)[0] + "|"
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"table.md:4: not a row of 8 cells"):
        datasheet.read_table(folder / "table.md")


@pytest.mark.parametrize("name", ["ramp_clamp_current", "turn_on_clamp"])
def test_row_of_the_report_missing_from_the_table_stops(tmp_path, block, config, run, name):
    row = run.row(name)
    folder = copy_run(block, tmp_path / "run")
    drop_row(folder, row.name, row.about)
    with pytest.raises(datasheet.DatasheetError, match=f"table.md lacks {name}, which the run's report judges"):
        datasheet.load_run(folder, config)


def test_values_of_a_row_missing_from_the_table_stop(tmp_path, block, config, run):
    row = run.row("ramp_clamp_current")
    folder = copy_run(block, tmp_path / "run", skip=("report.json",))
    table = folder / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith(f"| {row.about} |")))
    with pytest.raises(datasheet.DatasheetError, match="values.csv holds rows that table.md lacks: ramp_clamp_current"):
        datasheet.load_run(folder, config)


def test_row_missing_from_an_unreported_run_is_not_measured(tmp_path, block, config, run):
    row = run.row("ramp_clamp_current")
    folder = copy_run(block, tmp_path / "run", skip=("report.json",))
    drop_row(folder, row.name, row.about)
    found = datasheet.load_run(folder, config).row("ramp_clamp_current")
    assert found.status == "not measured" and found.values == [] and found.limit == "at least 1"
    assert [entry.name for entry in datasheet.load_run(folder, config).rows] == [entry.name for entry in run.rows]


# ----------------------------------------------------------------------------
# Rows the run does not hold
# ----------------------------------------------------------------------------

def test_rows_added_after_the_run_are_not_measured():
    config = copy.deepcopy(datasheet.read_config(ROOT / "signoff" / "rail_clamp_1x.toml"))
    added = [{"name": "pulse_peak_vdd_hot", "figure": "hot.vdd_peak_v", "max": 3.6, "unit": "V",
              "about": "pulse_peak_vdd at 150 C", "corners": ["ss_125"]},
             {"name": "powerup_clamp_current_cold", "figure": "cold.i_clamp_peak_ua", "max": 10, "unit": "uA",
              "about": "powerup_clamp_current at -55 C", "corners": ["ff_m40"]}]
    config["spec"][3:3] = added
    run = datasheet.load_run(FIXTURES["rail_clamp_1x"], config)
    assert [row.name for row in run.rows] == [entry["name"] for entry in config["spec"]]
    for entry in added:
        row = run.row(entry["name"])
        assert row.values == [] and row.status == "not measured"
        with pytest.raises(datasheet.DatasheetError, match="no values"):
            row.worst
    page = render("rail_clamp_1x", run, config)
    assert table_line(page, "pulse_peak_vdd_hot", RESULTS) == ["pulse_peak_vdd_hot", "at most 3.6", "V", "not measured"]
    assert table_line(page, "powerup_clamp_current_cold", RESULTS) == \
        ["powerup_clamp_current_cold", "at most 10", "uA", "not measured"]
    sentence = next(part for part in " ".join(page.split()).split(". ") if "have no value in this run" in part)
    assert "pulse_peak_vdd_hot" in sentence and "powerup_clamp_current_cold" in sentence


# ----------------------------------------------------------------------------
# The hold at every corner
# ----------------------------------------------------------------------------

def hold_run(block, config, run, holds, stand_in):
    """The fixture's run with the hold rows given values by corner."""
    def values(name, found):
        return [datasheet.Value(name, corner, value, "ns", "extracted") for corner, value in found.items()]
    rows = [datasheet.Row(**{**vars(row), "values": values(row.name, holds)}) if row.name == "clamp_hold" else
            datasheet.Row(**{**vars(row), "values": values(row.name, stand_in)}) if row.name == "clamp_hold_rtemp"
            else row for row in run.rows]
    return datasheet.Run(run.folder, rows, None, "", "")


def test_hold_of_every_corner(block, config, run):
    held = hold_run(block, config, run, {"tt_27": 641.5, "ss_125": 199.9}, {"ss_125": 250.0})
    table = datasheet.every_corner_table(held, config, "clamp_hold", "clamp_hold_rtemp")
    lines = {line.split()[0]: re.split(r"\s{2,}", line.strip()) for line in table.splitlines()[3:-1]}
    assert list(lines) == [entry["name"] for entry in config["corner"]]
    assert lines["tt_27"] == ["tt_27", "641.5", "441.5"]
    # just under the 200 ns limit, the margin is negative
    assert lines["ss_125"] == ["ss_125", "199.9", "-0.1", "250"]
    assert lines["ff_m40"] == ["ff_m40", "not measured"]


def test_hold_of_a_run_without_it_is_not_measured(block, config, run):
    table = datasheet.every_corner_table(run, config, "clamp_hold", "clamp_hold_rtemp")
    assert table.count("not measured") == len(config["corner"])


def test_hold_table_of_a_missing_row_fails(block, config, run):
    with pytest.raises(datasheet.DatasheetError, match="no row clamp_gone"):
        datasheet.every_corner_table(run, config, "clamp_gone")


def test_unmeasured_row_keeps_its_configured_limit():
    line = datasheet.unmeasured({"name": "a", "about": "A", "min": 1.0, "max": 2.5, "unit": "V", "stretch": True})
    assert (line.about, line.limit, line.unit, line.status) == ("A", "at least 1, at most 2.5", "V", "not measured (stretch)")
    assert datasheet.STATUS.fullmatch(line.status) and datasheet.LIMIT.fullmatch(line.limit)


# ----------------------------------------------------------------------------
# Worst and best corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pulse_peak_vddh", "pulse_peak_vdd_powered"])
@pytest.mark.parametrize("first, second", [(4.1, 4.4), (4.4, 4.1)])
def test_worst_and_best_of_a_max_row_follow_the_values(tmp_path, name, first, second):
    values = datasheet.read_values(values_file(tmp_path, [f"{name},tt_27,{first},V,layout",
                                                          f"{name},ss_125,{second},V,layout"]))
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


@pytest.mark.parametrize("first, second", [(2.9, 3.3), (3.3, 2.9)])
def test_plot_corner_follows_the_values(tmp_path, block, run, first, second):
    plot = datasheet.plots(block)[0]
    values = datasheet.read_values(values_file(tmp_path, [f"{plot.row},ff_27,{first},V,layout",
                                                          f"{plot.row},tt_125,{second},V,layout"]))
    rows = [datasheet.Row(**{**vars(row), "values": values}) if row.name == plot.row else row for row in run.rows]
    picked = dict((plot.bench, corner) for plot, corner in
                  datasheet.plot_corners(datasheet.Run(run.folder, rows, None, "", ""), block))
    assert picked["pulse"] == ("ff_27" if first > second else "tt_125")


def test_fixture_worst_corners(block, run):
    assert {plot.bench: corner for plot, corner in datasheet.plot_corners(run, block)} == \
        {"pulse": "ss_125", "powerup": "ff_125", "esd_ramp": "ss_m40"}


def test_plots_probe_the_pulsed_rail():
    assert [plot.signals for plot in datasheet.plots("rail_clamp_2x")] == \
        [("v(vddh)", "i(Vsense)"), ("v(vddh)", "v(vdd)", "i(Vvddh)"), ("v(vddh)", "i(Vsense)")]
    assert [plot.signals for plot in datasheet.plots("rail_clamp_1x")] == \
        [("v(vdd)", "i(Vsense)"), ("v(vdd)", "i(Vvdd)"), ("v(vdd)", "i(Vsense)")]
    assert [plot.row for plot in datasheet.plots("rail_clamp_1x")] == \
        ["pulse_peak_vdd", "powerup_clamp_current", "ramp_trigger_vdd"]
    with pytest.raises(datasheet.DatasheetError, match="no pulsed rail is known for block rail_clamp_3x"):
        datasheet.plots("rail_clamp_3x")


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_margin_of_a_max_row():
    run = datasheet.load_run(FIXTURES["rail_clamp_2x"], datasheet.read_config(ROOT / "signoff" / "rail_clamp_2x.toml"))
    row = run.row("pulse_peak_vddh")
    assert (row.low, row.high) == (None, 5.0)
    assert row.margin(row.worst.value) == pytest.approx(5.0 - 4.380464)
    assert datasheet.margin(4.380464, high=5.0) == pytest.approx(0.619536)


def test_margin_of_a_min_row(block, run):
    row = run.row("ramp_clamp_current")
    least = min(value for _, value in fixture_rows(block)["ramp_clamp_current"])
    assert (row.low, row.high) == (1.0, None)
    assert row.worst.where == "ss_125"
    assert row.margin(row.worst.value) == pytest.approx(least - 1.0)


@pytest.mark.parametrize("block, name, limit, value", [("rail_clamp_2x", "pulse_peak_powered", 5.0, 6.449822),
                                                       ("rail_clamp_1x", "pulse_peak_vdd_powered", 3.6, 4.227567)])
def test_margin_of_a_missed_row_is_negative(block, name, limit, value):
    run = datasheet.load_run(FIXTURES[block], datasheet.read_config(ROOT / "signoff" / f"{block}.toml"))
    row = run.row(name)
    assert row.status == "missed"
    assert row.margin(row.worst.value) == pytest.approx(limit - value)


def test_margin_of_a_row_with_no_limit_fails():
    with pytest.raises(datasheet.DatasheetError, match="no limit"):
        datasheet.margin(1.0)


# ----------------------------------------------------------------------------
# Page against the fixture
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def page(block, run, config):
    return render(block, run, config)


def table_line(page, name, header):
    """A row of the table whose header line holds every word of header, split into columns."""
    lines = page.splitlines()
    start = next(n for n, line in enumerate(lines) if all(word in line for word in header))
    for line in lines[start:]:
        if line.split("  ")[0] == name:
            return re.split(r"\s{2,}", line.strip())
    raise AssertionError(f"{name} is not in the table headed {header}")


def test_page_results_equal_the_fixture(block, page):
    for name, found in fixture_rows(block).items():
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


def test_page_margins_and_status(block, page):
    if block == "rail_clamp_2x":
        assert table_line(page, "pulse_peak_vddh", RESULTS)[-4:] == ["ss_125", "0.6195", "12.4 %", "met"]
        assert table_line(page, "ramp_clamp_current", RESULTS)[-4:] == ["ss_125", "0.2958", "29.6 %", "met"]
        assert table_line(page, "pulse_peak_powered", RESULTS)[-4:] == ["ss_m40", "-1.45", "-29 %", "missed"]
        assert "pulse_peak_powered is missed by 1.45 V at ss_m40." in page
    else:
        assert table_line(page, "pulse_peak_vdd", RESULTS)[-4:] == ["ss_125", "0.8625", "24 %", "met"]
        assert table_line(page, "ramp_clamp_current", RESULTS)[-4:] == ["ss_125", "1.281", "128 %", "met"]
        assert table_line(page, "pulse_peak_vdd_powered", RESULTS)[-4:] == ["ss_m40", "-0.6276", "-17.4 %", "missed"]
        assert "pulse_peak_vdd_powered is missed by 0.6276 V at ss_m40." in page


def test_page_names_the_run_and_each_figure(block, page, run):
    assert page.startswith(".. Generated by 'python3 -m test'.")
    assert f"templates/doc/{block}.rst.j2" in page.splitlines()[1]
    assert str(FIXTURES[block].relative_to(ROOT)) in page and run.digest in page
    assert f"verdict {run.report['verdict']}" in page
    for plot, corner in datasheet.plot_corners(run, block):
        figure = page[page.index(f"figures/{block}_{plot.bench}.png"):]
        caption = " ".join(figure.split("\n\n")[1].split())
        assert f"at {corner}, the worst corner of {plot.row}" in caption
        assert f"work/{plot.bench}_{corner}/deck.sp" in caption
        assert f"build/extracted/{block}.spice" in caption
        assert f"benches/{block}_{plot.bench}.sp" in caption


def test_page_ports_and_corners(block, page):
    if block == "rail_clamp_2x":
        assert table_line(page, "VDD_H", ("Port", "Nominal"))[:3] == ["VDD_H", "inout", "3.3 V"]
        assert table_line(page, "ss_125", ("Corner", "VDD_H (V)")) == ["ss_125", "ss", "low, low", "125", "1.8", "3.3"]
    else:
        assert "VDD_H" not in page and "vddh" not in page
        assert table_line(page, "VDD", ("Port", "Nominal"))[:3] == ["VDD", "inout", "1.8 V"]
        assert table_line(page, "ss_125", ("Corner", "VDD (V)")) == ["ss_125", "ss", "low, low", "125", "1.8"]
    assert table_line(page, "VSS", ("Port", "Nominal"))[:3] == ["VSS", "inout", "0 V"]


def test_page_power_sequence_and_predictions():
    block = "rail_clamp_2x"
    config = datasheet.read_config(ROOT / "signoff" / f"{block}.toml")
    page = render(block, datasheet.load_run(FIXTURES[block], config), config)
    text = " ".join(page.split())
    assert "no terminal pair exceeded 1.8126 V" in text
    assert "peaked at 0.98931 uA at ff_125" in text
    assert table_line(page, "standby_tt_27", PREDICTIONS)[1:4] == ["6.098 nA", "5.518 nA", "0.905"]
    assert table_line(page, "plateau_ss_125", PREDICTIONS)[1:3] == ["4.196 V", "3.99 V"]


def test_page_of_the_1x_clamp():
    block = "rail_clamp_1x"
    config = datasheet.read_config(ROOT / "signoff" / f"{block}.toml")
    page = render(block, datasheet.load_run(FIXTURES[block], config), config)
    text = " ".join(page.split())
    assert table_line(page, "standby_tt_27", PREDICTIONS)[1:5] == ["1.376 nA", "1.588 nA", "1.15",
                                                                   "row standby_current at tt_27"]
    assert table_line(page, "plateau_ss_125", PREDICTIONS)[1:3] == ["2.998 V", "2.95 V"]
    assert "VDD peaks between 3.8613 V at ff_125 and 4.2276 V at ss_m40" in text
    assert "is not held to 3.6 V" in text and "Powered pulse of rail_clamp_1x" in text
    assert "within 0.11 % of its value before the pulse" in text
    assert "a ring at least 0.41 um wide, against a least width of 0.41 um, closed round all 40" in text
    assert "lies 2.8 um from its nearest tap, against 3 um" in text


def test_page_fault_outcomes_come_from_the_report(block, page):
    if block == "rail_clamp_2x":
        assert table_line(page, "keeper_removed", FAULTS)[1:] == ["row powerup_clamp_current", "caught"]
        assert table_line(page, "mim_cut_tenfold", FAULTS)[1:] == ["row pulse_peak_vddh", "not caught"]
        assert table_line(page, "sizing_us_for_ms", FAULTS)[-1] == "error"
    else:
        assert table_line(page, "stage_removed", FAULTS)[1:] == ["row standby_current", "caught"]
        # the fixture's run judged the fault against pulse_peak_vdd, which the
        # configuration no longer names, so its outcome is not taken
        assert table_line(page, "rc_cut_tenfold", FAULTS)[1:] == ["row clamp_hold", "not in this run"]
        assert "listed miss: with C1 cut tenfold" not in " ".join(page.split())


def test_fault_outcome_of_another_row_is_not_taken():
    config = {"fault": [{"name": "cut", "patch": "tests/faults/rc_cut_tenfold.patch", "fails": "spec:clamp_hold"}]}
    def outcome(text):
        report = {"checks": {"faults": {"items": [{"name": "cut", "status": "pass", "text": text}]}}}
        return datasheet.read_faults(config, report)[0].outcome
    assert outcome("caught by spec:clamp_hold: 21.3 ns (at least 200) at ss_m40") == "caught"
    assert outcome("caught by spec:pulse_peak_vdd: 4.5 V (at most 3.6) at ss_125") == "not in this run"
    assert outcome("") == "not in this run"


def test_1x_page_without_layout_figures_fails():
    block = "rail_clamp_1x"
    config = datasheet.read_config(ROOT / "signoff" / f"{block}.toml")
    run = datasheet.load_run(FIXTURES[block], config)
    links = [f"figures/{block}_{plot.bench}.png" for plot in datasheet.plots(block)]
    with pytest.raises(datasheet.DatasheetError, match="'layout' is undefined"):
        datasheet.render_page(block, run, config, fake_simulations(run, block), links, "python3 -m test")


# ----------------------------------------------------------------------------
# Layout checks
# ----------------------------------------------------------------------------

@pytest.fixture
def checks(tmp_path):
    """A stand-in for the Python of the checks, printing what each check would."""
    (tmp_path / "guard_ring.txt").write_text(GUARD_RING)
    (tmp_path / "taps.txt").write_text(TAPS)
    python = tmp_path / "python"
    python.write_text(f"#!/bin/sh\ncat {tmp_path}/$(basename \"$1\" .py).txt\nexit $(cat {tmp_path}/code 2>/dev/null || echo 0)\n")
    python.chmod(0o755)
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"stand-in GDS")
    report = {"inputs": {"build/gds/rail_clamp_1x.gds": hashlib.sha256(gds.read_bytes()).hexdigest()}}
    return python, gds, report


def check_1x(checks):
    python, gds, report = checks
    config = datasheet.read_config(ROOT / "signoff" / "rail_clamp_1x.toml")
    return datasheet.check_layout("rail_clamp_1x", config, report, gds, str(python))


def test_layout_checks_are_read(checks):
    layout = check_1x(checks)
    assert (layout.groups, layout.ring_width, layout.even, layout.least_width) == (40, 0.41, False, 0.41)
    assert (layout.pitch, layout.widest_step, layout.contact_gap) == (0.34, 1.125, 1.5)
    assert (layout.farthest, layout.tap_spacing) == (2.8, 3.0)


def test_layout_of_another_gds_stops(checks):
    python, gds, report = checks
    gds.write_bytes(b"another GDS")
    with pytest.raises(datasheet.DatasheetError, match="is not the build/gds/rail_clamp_1x.gds that the signoff run read"):
        check_1x(checks)
    report["inputs"].clear()
    with pytest.raises(datasheet.DatasheetError, match="holds no digest of build/gds/rail_clamp_1x.gds"):
        check_1x(checks)


def test_failed_layout_check_stops(checks, tmp_path):
    (tmp_path / "code").write_text("1")
    (tmp_path / "taps.txt").write_text(TAPS.replace("taps: PASS", "  FAIL MN finger lies 3.005 um from a tap\ntaps: FAIL"))
    with pytest.raises(datasheet.DatasheetError, match="the guard_ring check of .* did not pass: exit 1"):
        check_1x(checks)
    (tmp_path / "code").write_text("0")
    with pytest.raises(datasheet.DatasheetError, match="the taps check of .* did not pass: FAIL MN finger"):
        check_1x(checks)


@pytest.mark.parametrize("old, new, message", [
    ("  tap spacing        3.000 um\n", "", "printed no 'tap spacing' line"),
    ("closed around all 40 groups", "closed around 39 of 40 finger groups", "'ring' line is not understood"),
    ("pitch 0.340 um", "pitch 0.3x40 um", "'contacts' line is not understood"),
    ("bottom 0.410 um, top 0.410 um, left 0.420 um, right 0.410 um", "none", "printed no ring width"),
])
def test_garbled_layout_check_stops(checks, tmp_path, old, new, message):
    for name in ("guard_ring.txt", "taps.txt"):
        text = (tmp_path / name).read_text()
        (tmp_path / name).write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        check_1x(checks)


def test_missing_gds_stops_the_1x_page(tmp_path, capsys):
    code, out = generate(tmp_path, copy_run("rail_clamp_1x", tmp_path / "run"), "rail_clamp_1x",
                         "--gds", str(tmp_path / "none.gds"))
    assert code == 1 and "none.gds does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_only_the_1x_page_quotes_the_layout():
    assert datasheet.quotes_layout("rail_clamp_1x") and not datasheet.quotes_layout("rail_clamp_2x")


# ----------------------------------------------------------------------------
# Plots, waveforms and writing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("block, plot", [(block, plot) for block in BLOCKS for plot in datasheet.plots(block)],
                         ids=lambda item: item if isinstance(item, str) else item.bench)
def test_plot_from_a_tiny_waveform(tmp_path, block, plot):
    config = datasheet.read_config(ROOT / "signoff" / f"{block}.toml")
    run = datasheet.load_run(FIXTURES[block], config)
    simulation = next(one for one in fake_simulations(run, block) if one.plot == plot)
    path = datasheet.draw(simulation, 5.0, tmp_path / "plot.png")
    assert path.read_bytes()[:8] == PNG and path.stat().st_size > 10000


@pytest.mark.parametrize("block", BLOCKS)
def test_wrdata_goes_after_run(block):
    plot = datasheet.plots(block)[0]
    deck = (ROOT / "benches" / f"{block}_pulse.sp").read_text()
    lines = datasheet.with_wrdata(deck, plot.signals).split("\n")
    at = lines.index("run")
    assert lines[at + 3] == f"wrdata wave.txt {' '.join(plot.signals)}"


@pytest.mark.parametrize("block", BLOCKS)
def test_fine_run_written_apart(block):
    plot = datasheet.plots(block)[0]
    deck = (ROOT / "benches" / f"{block}_pulse.sp").read_text()
    lines = datasheet.with_wrdata(deck, plot.signals).split("\n")
    fine = next(n for n, line in enumerate(lines) if line.startswith("tran "))
    assert lines[fine + 1] == f"wrdata fine.txt {' '.join(plot.signals)}"
    assert lines.count(f"wrdata wave.txt {' '.join(plot.signals)}") == 1


# The spike panel reads the fine run: a fine wave that peaks higher than the
# whole run's shows its own peak.
def test_spike_panel_reads_the_fine_run(tmp_path, monkeypatch):
    config = datasheet.read_config(ROOT / "signoff" / "rail_clamp_2x.toml")
    run = datasheet.load_run(FIXTURES["rail_clamp_2x"], config)
    simulation = next(one for one in fake_simulations(run, "rail_clamp_2x") if one.plot.bench == "pulse")
    wave = simulation.wave
    fine = {key: value.copy() for key, value in wave.items()}
    fine[simulation.plot.signals[0]] = fine[simulation.plot.signals[0]] + 0.123
    simulation.wave = {**wave, "fine": fine}
    notes = []
    monkeypatch.setattr(datasheet, "peak", lambda axes, x, y, unit: notes.append(f"{float(max(y)):.4g} {unit}"))
    datasheet.draw(simulation, 5.0, tmp_path / "plot.png")
    early = wave["time"] <= 5e-9
    assert notes == [f"{float(wave[simulation.plot.signals[0]][early].max()) + 0.123:.4g} V"]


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


def test_simulation_takes_the_corner_of_the_block(tmp_path, monkeypatch, block):
    taken = []

    def run(deck, point, folder, cell=None):
        taken.append(point)
        raise sim.SimulationError("stopped")

    monkeypatch.setattr(sim, "run", run)
    with pytest.raises(datasheet.DatasheetError, match="stopped"):
        datasheet.simulate(datasheet.plots(block)[0], "ss_125", block, "none.spice", tmp_path, "45")
    assert (taken[0].name, taken[0].vdd) == ("ss_125", 1.8)
    assert taken[0].params == ({"vddh": 3.3} if block == "rail_clamp_2x" else {})


def test_build_writes_page_and_plots(tmp_path, monkeypatch, block):
    monkeypatch.setattr(datasheet, "simulate_all", lambda run, block, *rest: fake_simulations(run, block))
    monkeypatch.setattr(datasheet, "check_layout", lambda *arguments: fake_layout())
    out = tmp_path / "doc"
    _, written = datasheet.build(block, FIXTURES[block], out / "page.rst", out / "figures", "none.spice",
                                 tmp_path / "work", 1, "python3 -m test")
    assert sorted(path.name for path in written) == sorted(
        ["page.rst"] + [f"{block}_{plot.bench}.png" for plot in datasheet.plots(block)])
    assert f".. figure:: figures/{block}_pulse.png" in (out / "page.rst").read_text()
    assert not list(out.rglob(".*.new"))


def test_failed_simulation_writes_nothing(tmp_path, monkeypatch, block):
    def fail(*arguments):
        raise datasheet.DatasheetError("ngspice failed")

    monkeypatch.setattr(datasheet, "simulate_all", fail)
    monkeypatch.setattr(datasheet, "check_layout", lambda *arguments: fake_layout())
    code, out = generate(tmp_path, copy_run(block, tmp_path / "run"), block)
    assert code == 1 and not out.exists()


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch, block):
    monkeypatch.setattr(datasheet, "check_layout", lambda *arguments: fake_layout())
    code, out = generate(tmp_path, copy_run(block, tmp_path / "run"), block)
    assert code == 1 and "none.spice does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_run_without_report_says_so(tmp_path, block, config, run):
    folder = copy_run(block, tmp_path / "run", skip=("report.json",))
    page = render(block, datasheet.load_run(folder, config), config)
    assert "Its values file was written at" in " ".join(page.split())
    fault = next(entry["name"] for entry in config["fault"])
    assert table_line(page, fault, FAULTS)[-1] == "not in this run"
