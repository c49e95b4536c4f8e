# ==============================================================================
# test_model_extract.py              Model parameter extraction
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(0, np.log10(30e6), 150)
S = 2j * np.pi * FREQUENCY


def network_impedance(resistance, capacitance, lead):
    admittance = 1 / resistance + S * capacitance
    for rz, cz in lead:
        admittance = admittance + S * cz / (1 + S * rz * cz)
    return 1 / admittance


def block_values():
    names = [f"{label}_{name}" for label in ("light", "heavy")
             for name in ("vout", "fb", "vea", "gate", "vin", "supply")]
    names += [f"code_{code:02d}_vout" for code in model.CHECKED_CODES]
    return names


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_network_recovers_its_elements():
    lead = [(900e3, 8.6e-12), (320e3, 1.1e-12)]
    result = model.fit_network(FREQUENCY, network_impedance(1.8e6, 160e-15, lead))
    assert result["resistance"] == pytest.approx(1.8e6, rel=1e-3)
    assert result["capacitance"] == pytest.approx(160e-15, rel=1e-2)
    for (rz, cz), (expected_rz, expected_cz) in zip(result["lead"], lead):
        assert rz == pytest.approx(expected_rz, rel=1e-2)
        assert cz == pytest.approx(expected_cz, rel=1e-2)
    assert result["error"] < 1e-3


def test_network_orders_sections_by_pole():
    # the slower section comes first, whichever order the data implies
    lead = [(320e3, 1.1e-12), (900e3, 8.6e-12)]
    result = model.fit_network(FREQUENCY, network_impedance(1.8e6, 160e-15, lead))
    assert result["lead"][0][0] == pytest.approx(900e3, rel=1e-2)
    assert result["lead"][1][1] == pytest.approx(1.1e-12, rel=1e-2)


def test_lowpass_gain_and_pole():
    response = 133e-6 / (1 + S / (2 * np.pi * 18e6))
    gain, pole, error = model.fit_lowpass(FREQUENCY, response)
    assert gain == pytest.approx(133e-6, rel=1e-4)
    assert pole == pytest.approx(18e6, rel=1e-3)
    assert error < 1e-4


def test_pair_frequency_and_damping():
    frequency = np.logspace(5, np.log10(60e6), 80)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * 25e6
    response = 0.98 * omega**2 / (s * s + 2 * 0.8 * omega * s + omega**2)
    gain, pair_hz, damping, error = model.fit_pair(frequency, response)
    assert gain == pytest.approx(0.98, rel=1e-4)
    assert pair_hz == pytest.approx(25e6, rel=1e-3)
    assert damping == pytest.approx(0.8, rel=1e-3)
    assert error < 1e-4


def test_pass_device_transconductance():
    vsg = np.arange(0.5, 2.0, 0.005)
    truth = {"threshold": 0.98, "slope": 0.037, "exponent": 1.46, "scale": 11.3e-3}
    current = model.pass_saturation(vsg, **truth)
    fit, error = model.fit_pass(vsg, current, 0.2e-3, 100e-3)
    assert error < 1e-4
    for load in (1e-3, 50e-3):
        point = float(np.interp(load, current, vsg))
        step = 1e-4
        expected = (model.pass_saturation(point + step, **truth)
                    - model.pass_saturation(point - step, **truth)) / (2 * step)
        fitted = (model.pass_saturation(point + step, **fit)
                  - model.pass_saturation(point - step, **fit)) / (2 * step)
        assert fitted == pytest.approx(expected, rel=1e-3)


def test_drain_modulation_and_edge():
    vsd = np.arange(0.01, 4.0, 0.01)
    current = 50e-3 * (1 + 0.17 * (vsd - 3.2)) * model.pass_triode(vsd, 0.5 * 0.25 + 4 * 0.037)
    result = model.fit_drain(vsd, current, 3.2, 0.25, 0.037)
    assert result["modulation"] == pytest.approx(0.17, rel=1e-3)
    assert result["ratio"] == pytest.approx(0.5, rel=1e-3)


def test_ea_sink_limit():
    fb = np.arange(0.9, 1.5, 0.002)
    gm, sink = 133e-6, 12.3e-6

    def ea(x):
        return np.where(x < 0, sink * np.tanh(gm * x / sink), 46e-6 * np.tanh(gm * x / 46e-6))

    # the held output adds a standing current, which the fit removes
    current = ea(fb - 1.2) + 3e-6
    limits = model.fit_ea_limits(fb, current, 1.2044, 1.2, gm)
    assert limits["sink"] == pytest.approx(sink, rel=1e-3)
    assert limits["source"] == pytest.approx(float(np.max(ea(fb - 1.2) - ea(0.0044))), rel=1e-6)


# ------------------------------------------------------------------------------
# Swapped signs
# ------------------------------------------------------------------------------
def test_pass_device_current_of_wrong_sign():
    vsg = np.arange(0.5, 2.0, 0.005)
    current = model.pass_saturation(vsg, 0.98, 0.037, 1.46, 11.3e-3)
    with pytest.raises(model.ExtractError):
        model.fit_pass(vsg, -current, 0.2e-3, 100e-3)


def test_ea_current_falling_with_fb():
    fb = np.arange(0.9, 1.5, 0.002)
    current = -12e-6 * np.tanh(133e-6 * (fb - 1.2) / 12e-6)
    with pytest.raises(model.ExtractError, match="does not rise"):
        model.fit_ea_limits(fb, current, 1.2044, 1.2, 133e-6)


# ------------------------------------------------------------------------------
# Figures, worst cases in both orders
# ------------------------------------------------------------------------------
def figures_for(model_low, code_offsets):
    values = model.parse_values((CASES / "model_blocks_good.log").read_text(), block_values())
    codes = [1.8 * (1 + 0.004 * (code - 16)) for code in range(model.CODES)]
    for code, offset in code_offsets.items():
        codes[code] += offset
        values[f"code_{code:02d}_vout"] = codes[code] - offset
    model_values = {"model_before": 1.8, "model_low": model_low,
                    "model_vout_light": 1.8067, "model_vout_heavy": 1.8047}
    step = {"step_before": 1.8, "step_undershoot_mv": 10.0}
    return model.figures(values, model_values, codes, step)


@pytest.mark.parametrize("model_low, error", [(1.7885, 15.0), (1.7915, 15.0), (1.79, 0.0)])
def test_undershoot_error_either_side(model_low, error):
    result = figures_for(model_low, {0: 0.0, 16: 0.0, 31: 0.0})
    assert result["transistor_undershoot_mv"] == pytest.approx(10.0)
    assert result["undershoot_error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("offsets, worst", [({0: 2e-3, 31: -1e-3}, 2.0), ({0: 1e-3, 31: -3e-3}, 3.0)])
def test_code_error_takes_the_largest(offsets, worst):
    result = figures_for(1.79, {**offsets, 16: 0.0})
    assert result["code_vout_error_max_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("code", [3, 27])
def test_model_step_extremes(code):
    # one tap moved up raises the step below it and lowers the one above
    result = figures_for(1.79, {code: 1.8e-3})
    assert result["model_step_max_pct"] == pytest.approx(0.5, rel=1e-6)
    assert result["model_step_min_pct"] == pytest.approx(0.3, rel=1e-6)


def test_no_transistor_undershoot_is_refused():
    values = model.parse_values((CASES / "model_blocks_good.log").read_text(), block_values())
    model_values = {"model_before": 1.8, "model_low": 1.79, "model_vout_light": 1.8, "model_vout_heavy": 1.8}
    step = {"step_before": 1.79, "step_undershoot_mv": 0.0}
    with pytest.raises(model.ExtractError, match="no undershoot"):
        model.figures(values, model_values, [1.8] * model.CODES, step)


# ------------------------------------------------------------------------------
# Missing or garbled output
# ------------------------------------------------------------------------------
def test_block_log_is_read():
    values = model.parse_values((CASES / "model_blocks_good.log").read_text(), block_values())
    assert values["heavy_vea"] == pytest.approx(2.97211)
    assert values["code_31_vout"] == pytest.approx(1.91406)


def test_missing_value():
    with pytest.raises(model.ExtractError, match="heavy_vea"):
        model.parse_values((CASES / "model_blocks_short.log").read_text(), block_values())


def test_garbled_value():
    with pytest.raises(model.ExtractError, match="not a number"):
        model.parse_values((CASES / "model_blocks_garbled.log").read_text(), block_values())


def test_value_printed_twice():
    text = (CASES / "model_blocks_good.log").read_text() + "heavy_vea = 2.9\n"
    with pytest.raises(model.ExtractError, match="twice"):
        model.parse_values(text, block_values())


def test_transient_fallback_is_refused():
    with pytest.raises(model.ExtractError, match="not solved as DC"):
        model.check_log((CASES / "model_blocks_fallback.log").read_text())


def test_truncated_table():
    with pytest.raises(model.ExtractError, match="columns"):
        model.read_table(CASES / "model_table_truncated.txt", 3)


def test_missing_table(tmp_path):
    with pytest.raises(model.ExtractError, match="no output file"):
        model.read_table(tmp_path / "light_open.txt", 11)


def test_short_ladder_sweep():
    table = np.array([[code + 0.5, 1.2, 1.2, 1.8, -5e-6] for code in range(20)])
    with pytest.raises(model.ExtractError, match="20 of 32"):
        model.ladder_taps(table)


def test_model_output_missing_a_code():
    lines = ["model_before = 1.8", "model_low = 1.79", "model_vout_light = 1.8", "model_vout_heavy = 1.79"]
    lines += [f"model_code {code} vout = 1.8" for code in range(model.CODES) if code != 7]
    with pytest.raises(model.ExtractError, match="31 of 32"):
        model.parse_model("\n".join(lines))


def test_model_output_garbled_code():
    lines = ["model_before = 1.8", "model_low = 1.79", "model_vout_light = 1.8", "model_vout_heavy = 1.79"]
    lines += [f"model_code {code} vout = 1.8" for code in range(model.CODES)]
    lines[10] = "model_code 6 vout 1.8"
    with pytest.raises(model.ExtractError, match="garbled"):
        model.parse_model("\n".join(lines))
