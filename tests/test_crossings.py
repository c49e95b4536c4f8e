# ==============================================================================
# test_crossings.py                  Crossings report from sign-off runs
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def make_run(runs, name, case, values=None):
    """Lay out one case as make crossings leaves it, from the files of tests/cases."""
    spec = runs / name / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / f"crossings_{case}.log", runs / f"{name}.log")
    shutil.copy(CASES / f"crossings_{case}.table.md", spec / "table.md")
    shutil.copy(CASES / f"crossings_{values or case}.values.csv", spec / "values.csv")
    return spec


def reversed_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_table(tmp_path):
    make_run(tmp_path, "shifter-slow_cold", "shifter")
    case = crossings.read_case(tmp_path, "shifter-slow_cold")
    assert case.failures == []
    assert case.corner.conditions == "ss, -40 C, VIN 3 V, res and cap high, vcore 1.62 V"
    header, rows = crossings.results_table([case], "shifter")
    assert header == ["Corner", "Row", "Figure", "Value", "Limit", "Verdict"]
    assert rows == [
        ["slow_cold", "delay", "shifter.delay_ns", "3.4721 ns", "at most 100", "met"],
        ["slow_cold", "swing", "shifter.swing_v", "2.998 V", "at least 2.9", "met"],
    ]
    text = crossings.render([case], "``abc1234``", "2000-01-01 00:00 UTC")
    assert "1 of 1 cases passed." in text
    assert "commit ``abc1234`` on 2000-01-01 00:00 UTC" in text
    assert "No run failed, and every row was met." in text


def test_crossing_corners():
    config = crossings.Configuration.load(ROOT, "benches/crossings.toml")
    conditions = {name: config.corner(name).conditions for name in (
        "ff_hot_3v0_low", "ss_hot_3v0_high", "ss_cold_3v0_low", "ff_cold_5v5_high", "ss_cold_5v5_high_1v62")}
    assert conditions == {
        "ff_hot_3v0_low": "ff, 125 C, VIN 3 V, res and cap low, vcore 1.8 V",
        "ss_hot_3v0_high": "ss, 125 C, VIN 3 V, res and cap high, vcore 1.8 V",
        "ss_cold_3v0_low": "ss, -40 C, VIN 3 V, res and cap low, vcore 1.8 V",
        "ff_cold_5v5_high": "ff, -40 C, VIN 5.5 V, res and cap high, vcore 1.8 V",
        "ss_cold_5v5_high_1v62": "ss, -40 C, VIN 5.5 V, res and cap high, vcore 1.62 V",
    }


# ------------------------------------------------------------------------------
# Worst case in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("backwards", [False, True])
def test_worst_point(tmp_path, backwards):
    spec = make_run(tmp_path, "shifter-slow_cold", "shifter", values="two_points")
    if backwards:
        reversed_rows(spec / "values.csv")
    case = crossings.read_case(tmp_path, "shifter-slow_cold")
    delay, swing = case.results
    assert (delay.worst.value, delay.worst.where) == (7.25, "slow_cold vdd=5.5")
    assert (swing.worst.value, swing.worst.where) == (2.95, "slow_cold vdd=3.0")


@pytest.mark.parametrize("backwards", [False, True])
def test_worst_sample_and_spread(tmp_path, backwards):
    spec = make_run(tmp_path, "trim-slow_cold-mismatch", "mismatch")
    if backwards:
        reversed_rows(spec / "values.csv")
    case = crossings.read_case(tmp_path, "trim-slow_cold-mismatch")
    assert case.failures == []
    header, rows = crossings.mismatch_table([case])
    assert rows == [
        ["accuracy_mismatch", "slow_cold", "4", "0.62 %", 3, "0.1 %", "0.62 %", "0.21525 %", "at most 1", "met"],
    ]


# ------------------------------------------------------------------------------
# Failures, missing and garbled output
# ------------------------------------------------------------------------------
def test_missing_values_fail(tmp_path):
    spec = make_run(tmp_path, "shifter-slow_cold", "shifter")
    (spec / "values.csv").unlink()
    with pytest.raises(crossings.ReadError, match="missing"):
        crossings.read_values(spec / "values.csv")
    case = crossings.read_case(tmp_path, "shifter-slow_cold")
    assert not case.passed
    assert [result.verdict for result in case.results] == ["missing", "missing"]
    text = crossings.render([case], "``abc1234``", "2000-01-01 00:00 UTC")
    assert "0 of 1 cases passed." in text
    assert "values.csv is missing" in text


def test_garbled_number_fails(tmp_path):
    spec = make_run(tmp_path, "shifter-slow_cold", "shifter")
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("3.4721", "3.4x21"))
    with pytest.raises(crossings.ReadError, match="line 2: '3.4x21' is not a number"):
        crossings.read_values(path)
    assert not crossings.read_case(tmp_path, "shifter-slow_cold").passed


def test_cut_short_run_fails(tmp_path):
    make_run(tmp_path, "shifter-slow_cold", "shifter")
    log = tmp_path / "shifter-slow_cold.log"
    log.write_text(log.read_text().split("exit: ")[0])
    case = crossings.read_case(tmp_path, "shifter-slow_cold")
    assert ("run", "the log has no exit status, so the run was cut short") in case.failures
    assert crossings.read_case(tmp_path, "never-run").failures[0][1].endswith("so the run did not take place")


def test_deck_message_fails(tmp_path):
    spec = make_run(tmp_path, "shifter-slow_cold", "shifter")
    point = spec / "shifter" / "slow_cold_vdd_3.0"
    point.mkdir(parents=True)
    text = (CASES / "crossings_shifter.run.log").read_text()
    (point / "run.log").write_text(text + "output stuck low\nno edge after 1.5e-06 s\n")
    case = crossings.read_case(tmp_path, "shifter-slow_cold")
    assert case.messages == ["output stuck low", "no edge after 1.5e-06 s"]
    assert not case.passed


def test_failed_samples_listed(tmp_path):
    spec = make_run(tmp_path, "trim-slow_cold-mismatch", "not_measured")
    for sample, log in ((1, "good"), (2, "bad"), (3, "good"), (4, "good")):
        point = spec / "trim" / f"slow_cold_sample_{sample}"
        point.mkdir(parents=True)
        shutil.copy(CASES / f"crossings_sample_{log}.log", point / "command.log")
    case = crossings.read_case(tmp_path, "trim-slow_cold-mismatch")
    plain, mismatch = case.results
    assert plain.verdict == "met"
    assert mismatch.verdict == "not measured"
    assert [value.sample for value in mismatch.values] == [1, 3, 4]
    reason = (CASES / "crossings_sample_bad.log").read_text().strip()
    assert mismatch.failed_samples == [(2, reason)]
    assert [item for item, _ in case.failures] == ["accuracy_mismatch"]
    assert crossings.mismatch_table([case])[1][0][2] == "3 of 4"


def test_no_runs_folder_fails(tmp_path, capsys):
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--runs", str(tmp_path / "nothing"), "--out", str(out), "top-tt"]) != 0
    assert not out.exists()
    assert "not a folder" in capsys.readouterr().err
