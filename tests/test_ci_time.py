# ----------------------------------------------------------------------------
# test_ci_time.py : run cost and figure changes read off a CI run
# ----------------------------------------------------------------------------

import json
import os
import shutil

import pytest

from conftest import CASES
from hutch_rail import ci_time

LOGS = CASES / "ci_time"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_one_analysis():
    assert ci_time.read_log(LOGS / "one_analysis.txt") == (pytest.approx(152.072), 2474)


# ngspice's account counts from the start of the run, so the last one is
# the whole run and the two are not added
def test_two_analyses_take_the_last_account():
    assert ci_time.read_log(LOGS / "two_analyses.txt") == (pytest.approx(42.2907), 782)


def test_a_log_without_analysis_is_no_run():
    assert ci_time.read_log(LOGS / "no_analysis.txt") is None


@pytest.mark.parametrize("name, says", [("missing_account.txt", "2 analyses, but 1"),
                                        ("garbled_count.txt", "not a number"),
                                        ("falling_count.txt", "fall from one analysis")])
def test_bad_logs_fail(name, says):
    with pytest.raises(ci_time.CiTimeError, match=says):
        ci_time.read_log(LOGS / name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        ci_time.read_log(tmp_path / "run.log")


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

def signoff_folder(root, logs):
    for relative, name in logs.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(LOGS / name, path)
    return root


def test_block_runs_read_spec_and_faults(tmp_path):
    folder = signoff_folder(tmp_path, {
        "spec/pulse/tt_27/run.log": "one_analysis.txt",
        "spec/pulse/ss_m40/run.log": "two_analyses.txt",
        "spec/clamp_current/tt_27/run.log": "no_analysis.txt",
        "faults/mim_cut_tenfold/run/spec/pulse/ss_m40/run.log": "two_analyses.txt",
    })
    runs = ci_time.block_runs(folder, "rail_clamp_2x")
    assert sorted((run.part, run.bench, run.point, run.points) for run in runs) == [
        ("mim_cut_tenfold", "pulse", "ss_m40", 782), ("spec", "pulse", "ss_m40", 782), ("spec", "pulse", "tt_27", 2474)]

    rows = ci_time.cost_rows(runs)
    assert [(row["part"], row["runs"]) for row in rows] == [("spec", 2), ("mim_cut_tenfold", 1)]
    assert sum(row["share"] for row in rows) == pytest.approx(1.0)
    assert rows[0]["most"] == pytest.approx(152.072)


def test_block_without_spec_fails(tmp_path):
    with pytest.raises(ci_time.CiTimeError, match="no spec folder"):
        ci_time.block_runs(tmp_path, "rail_clamp_2x")


def test_bad_log_in_a_folder_fails(tmp_path):
    folder = signoff_folder(tmp_path, {"spec/pulse/tt_27/run.log": "one_analysis.txt",
                                       "spec/stress/tt_27/stress_standby_to_powerup.out": "missing_account.txt"})
    with pytest.raises(ci_time.CiTimeError):
        ci_time.block_runs(folder, "rail_clamp_2x")


def timed(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.touch()
    os.utime(path, (seconds, seconds))


def test_bench_walls_from_command_to_last_log(tmp_path):
    timed(tmp_path / "spec/stress/tt_27/command.log.cmd", 1000)
    timed(tmp_path / "spec/stress/tt_27/stress_standby_to_powerup.out", 1009)
    timed(tmp_path / "spec/stress/tt_27/command.log", 1011)
    timed(tmp_path / "spec/stress/ff_125/command.log.cmd", 2000)
    timed(tmp_path / "spec/stress/ff_125/command.log", 2030)
    timed(tmp_path / "faults/keeper_removed/run/spec/powerup/ff_125/run.log.cmd", 3000)
    timed(tmp_path / "faults/keeper_removed/run/spec/powerup/ff_125/run.log", 3005)
    walls = ci_time.bench_walls(tmp_path, "rail_clamp_2x")
    assert {key: sorted(values) for key, values in walls.items()} == {
        ("rail_clamp_2x", "spec", "stress"): [11.0, 30.0], ("rail_clamp_2x", "keeper_removed", "powerup"): [5.0]}
    rows = ci_time.wall_rows(walls)
    assert [row["bench"] for row in rows] == ["stress", "powerup"]
    assert rows[0]["total"] == pytest.approx(41.0) and rows[0]["share"] == pytest.approx(41 / 46)


def test_command_without_log_fails(tmp_path):
    timed(tmp_path / "spec/pulse/tt_27/run.log.cmd", 1000)
    with pytest.raises(ci_time.CiTimeError, match="no log"):
        ci_time.bench_walls(tmp_path, "rail_clamp_2x")


def test_check_seconds(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {"seconds": 23.4}, "spec": {"seconds": 1200}}}))
    assert ci_time.check_seconds(tmp_path) == {"drc": 23.4, "spec": 1200.0}
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    with pytest.raises(ci_time.CiTimeError):
        ci_time.check_seconds(tmp_path)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_changes_between_two_runs():
    rows = ci_time.changes(ci_time.read_values(LOGS / "values_before.csv"),
                           ci_time.read_values(LOGS / "values_after.csv"))
    marked = {(row["row"], row["where"]): row["flagged"] for row in rows}
    assert marked == {("pulse_peak_vddh", "tt_27"): True, ("pulse_peak_vddh", "ss_m40"): True,
                      ("powerup_clamp_current", "ff_m40"): False, ("turn_on_clamp", "tt_27"): False}
    assert ci_time.largest(rows)["where"] == "tt_27" and ci_time.largest(rows)["row"] == "pulse_peak_vddh"


@pytest.mark.parametrize("before, after, unit, flagged", [
    (1.0, 1.0101, "ns", True), (1.0, 1.0099, "ns", False),
    (1.0, 0.9899, "uA", True), (1.0, 0.9901, "uA", False),
    (4.0, 4.0051, "V", True), (4.0, 4.0049, "V", False),
    (4.0, 3.9949, "V", True), (0.0, 0.0, "uA", False), (0.0, 1e-9, "uA", True)])
def test_marks_just_past_each_bound(before, after, unit, flagged):
    row, = ci_time.changes({("row", "tt_27"): (before, unit)}, {("row", "tt_27"): (after, unit)})
    assert row["flagged"] is flagged


@pytest.mark.parametrize("order", [0, 1])
def test_largest_in_either_order(order):
    rows = [{"row": "a", "relative": 0.002}, {"row": "b", "relative": 0.03}]
    assert ci_time.largest(rows[::1 if order else -1])["row"] == "b"


def test_figure_in_one_run_only_fails():
    with pytest.raises(ci_time.CiTimeError, match="only one run"):
        ci_time.changes({("a", "tt_27"): (1.0, "V"), ("b", "tt_27"): (1.0, "V")}, {("a", "tt_27"): (1.0, "V")})


@pytest.mark.parametrize("name, says", [("values_garbled.csv", "has no number"), ("nothing.csv", "does not exist")])
def test_bad_values_fail(name, says):
    with pytest.raises(ci_time.CiTimeError, match=says):
        ci_time.read_values(LOGS / name)


def test_duplicate_and_headless_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nx,tt_27,1,V\nx,tt_27,2,V\n")
    with pytest.raises(ci_time.CiTimeError, match="twice"):
        ci_time.read_values(path)
    path.write_text("x,tt_27,1,V\n")
    with pytest.raises(ci_time.CiTimeError, match="columns"):
        ci_time.read_values(path)


def test_command_line_fails_on_an_empty_run(tmp_path, capsys):
    (tmp_path / "build" / "signoff").mkdir(parents=True)
    assert ci_time.main(["cost", str(tmp_path), "--label", "x", "--out", str(tmp_path / "out.rst")]) == 1
    assert "holds no block" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()
