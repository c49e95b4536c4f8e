# ==============================================================================
# test_trim_measure.py               Trim bench measurement code
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def check(vdd, temp, load, vout):
    return {"vdd": vdd, "temp": temp, "iload": load, "vout": vout, "vea": vdd - 2.0, "gate": vdd - 1.2}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_part_with_ideal_code_11():
    decisions, checks = trim.parse_log((CASES / "trim_code11.log").read_text())
    result = trim.figures(decisions, checks)
    assert result["final_code"] == 11
    assert result["error_pct"] == pytest.approx(1.0, abs=1e-9)
    assert result["error_low_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert result["error_high_pct"] == pytest.approx(0.7, abs=1e-9)
    assert result["worst_vdd"] == 3.0
    assert result["worst_temp"] == -40
    assert result["worst_iload_ma"] == pytest.approx(50.0)
    assert result["vin_minus_vea_min"] == pytest.approx(2.0)


def test_decision_sign():
    # above the target at every trial clears every bit; below keeps every bit
    assert trim.search_code([(16, 1), (8, 1), (4, 1), (2, 1), (1, 1)]) == 0
    assert trim.search_code([(16, 0), (24, 0), (28, 0), (30, 0), (31, 0)]) == 31


def test_error_scale_and_sign():
    assert trim.error_pct(1.818) == pytest.approx(1.0)
    assert trim.error_pct(1.782) == pytest.approx(-1.0)
    assert trim.error_pct(1.8) == pytest.approx(0.0)


# ------------------------------------------------------------------------------
# Worst case in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_largest_magnitude(order):
    pair = [check(5.0, 27, 0.0, 1.8054), check(3.0, -40, 0.05, 1.7874)]
    worst = trim.worst_check([pair[index] for index in order])
    assert worst["vdd"] == 3.0
    assert trim.error_pct(worst["vout"]) == pytest.approx(-0.7)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_positive_over_negative(order):
    pair = [check(5.5, 125, 0.0, 1.8144), check(3.0, -40, 0.05, 1.7946)]
    worst = trim.worst_check([pair[index] for index in order])
    assert worst["vdd"] == 5.5


# ------------------------------------------------------------------------------
# Missing or garbled output
# ------------------------------------------------------------------------------
def test_empty_output_fails():
    with pytest.raises(trim.MeasureError, match="decisions"):
        trim.parse_log("")


def test_short_output_fails():
    with pytest.raises(trim.MeasureError):
        trim.parse_log((CASES / "trim_short.log").read_text())


def test_garbled_number_fails():
    with pytest.raises(trim.MeasureError, match="not a number"):
        trim.parse_log((CASES / "trim_garbled.log").read_text())


def test_garbled_line_fails():
    text = (CASES / "trim_code11.log").read_text().replace("decision code = 12 cmp = 1", "decision code 12")
    with pytest.raises(trim.MeasureError, match="garbled"):
        trim.parse_log(text)


def test_transient_fallback_fails():
    # the same part as trim_code11.log, with one check solved by ngspice's transient fallback
    with pytest.raises(trim.MeasureError, match="not solved as DC"):
        trim.parse_log((CASES / "trim_fallback.log").read_text())


def test_failed_operating_point_fails():
    text = (CASES / "trim_code11.log").read_text().replace(
        "check vdd = 5.5 temp = 125 iload = 0.0",
        "Error: The operating point could not be simulated successfully.\ncheck vdd = 5.5 temp = 125 iload = 0.0",
    )
    with pytest.raises(trim.MeasureError, match="not solved as DC"):
        trim.parse_log(text)


def test_aborted_sweep_fails():
    # ngspice clamps an index past the end of a shortened sweep to its last point
    text = (CASES / "trim_code11.log").read_text().replace(
        "check vdd = 3.0 temp = 27 iload = 0.0 vin = 3.0", "check vdd = 3.0 temp = 27 iload = 0.0 vin = 3.25"
    )
    with pytest.raises(trim.MeasureError, match="solved at 3.25 V"):
        trim.parse_log(text)


def test_out_of_order_trial_fails():
    with pytest.raises(trim.MeasureError, match="does not follow"):
        trim.search_code([(16, 1), (24, 0), (4, 1), (2, 1), (1, 1)])


def test_failed_ngspice_fails(tmp_path):
    with pytest.raises(trim.MeasureError):
        trim.run(ROOT, tmp_path, tmp_path / "missing_header.spice", tmp_path / "missing_netlist.spice", 1.8)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_sweeps_from_neighbour(tmp_path):
    # without an event-driven instance every sweep point is a fresh operating point
    text = trim.deck(ROOT, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    assert "sweep_hold.sp" in text
    assert "d_pullup" in (ROOT / "benches" / "sweep_hold.sp").read_text()
    assert "set xtrtol=7" in text
