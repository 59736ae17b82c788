# ----------------------------------------------------------------------------
# test_crossings.py : verdicts of the crossing table
# ----------------------------------------------------------------------------

from hutch_rail import crossings


def verdicts(results):
    return {(row[0], row[1]): (row[2], row[4]) for row in crossings.table(results)}


def test_just_past_each_limit():
    for bench, figures in crossings.FIGURES.items():
        for name, unit, limit in figures:
            if limit is None:
                continue
            row = verdicts([(bench, "a", {name: limit * 1.001}, None), (bench, "b", {name: limit * 0.999}, None)])
            assert row[("a", f"{bench}.{name}")][1] == "MISSED"
            assert row[("b", f"{bench}.{name}")][1] == "met"


def test_failed_and_missing_figures():
    row = verdicts([("pulse", "a", {}, "ngspice: singular matrix"), ("pulse", "b", {"vddh_peak_v": 4.0}, None)])
    assert row[("a", "pulse.vddh_peak_v")] == ("failed", "ngspice: singular matrix")
    assert row[("b", "pulse.t90_ns")] == ("failed", "not printed")
    assert row[("b", "pulse.vddh_peak_v")] == ("4", "met")


def test_crossings_differ_from_locked_pairing():
    for point in crossings.corners():
        if point.process == "ss":
            assert point.res == point.cap == "high"
        if point.process == "ff":
            assert point.res == point.cap == "low"


def test_report_lists_every_row():
    rows = crossings.table([("pulse", "ss_m40_high_rc", {"vddh_peak_v": 5.2, "t90_ns": 2.0}, None)])
    text = crossings.report(rows, "a netlist", "python3 -m hutch_rail.crossings")
    assert "MISSED" in text and "5.2" in text and text.count("ss_m40_high_rc") == 2
