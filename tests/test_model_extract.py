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
    return model.block_names()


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


# ------------------------------------------------------------------------------
# Soft-start, power-up and current limit
# ------------------------------------------------------------------------------
def sweep_table(current, ready_level=2.0, vout_gain=1.5):
    """ss held from 5 V down to 0 V, as the blocks deck sweeps it."""
    ss = np.arange(5.0, -0.01, -0.02)
    return np.column_stack([ss, current(ss), np.where(ss >= ready_level, 1.8, 0.0),
                            np.minimum(ss, 1.2) * vout_gain])


def test_crossing_interpolates():
    time = np.linspace(0, 10e-6, 11)
    assert model.rising_crossing(time, time * 1e5, 0.35) == pytest.approx(3.5e-6)


def test_crossing_searches_after_a_point():
    time = np.linspace(0, 10e-6, 101)
    value = np.where((time > 1e-6) & (time < 2e-6), 1.0, 0.0) + np.clip((time - 6e-6) / 1e-6, 0, 1)
    assert model.rising_crossing(time, value, 0.5, after=4e-6) == pytest.approx(6.5e-6)


@pytest.mark.parametrize("value, message", [
    (np.zeros(11), "never reaches"),
    (np.ones(11), "already at"),
])
def test_crossing_refused(value, message):
    with pytest.raises(model.ExtractError, match=message):
        model.rising_crossing(np.linspace(0, 1e-5, 11), value, 0.5)


def test_crossing_refuses_a_falling_scale():
    with pytest.raises(model.ExtractError, match="does not rise"):
        model.rising_crossing(np.array([0.0, 2.0, 1.0]), np.array([0.0, 0.5, 1.0]), 0.4)


def test_power_up_known_answer():
    # VIN ramps over 10 us to 5 V, ok rises 18 us after VIN passes 2.5 V,
    # VOUT rises linearly from 30 to 70 us, READY comes at 90 us
    time = np.arange(0, 100e-6, 20e-9)
    vin = np.minimum(time / 10e-6, 1.0) * 5.0
    ok = (time >= 5e-6 + 18e-6).astype(float)
    vout = np.clip((time - 30e-6) / 40e-6, 0, 1) * 1.8
    ready = (time >= 90e-6).astype(float)
    result = model.power_up(time, vin, vout, ok, ready)
    assert result["rise"] == pytest.approx(0.8 * 40e-6, rel=1e-6)
    assert result["ok_delay"] == pytest.approx(18e-6, abs=20e-9)
    assert result["ready"] == pytest.approx(90e-6, abs=20e-9)


def test_power_up_without_ready_is_refused():
    time = np.arange(0, 100e-6, 20e-9)
    vin = np.minimum(time / 10e-6, 1.0) * 5.0
    vout = np.clip((time - 30e-6) / 40e-6, 0, 1) * 1.8
    with pytest.raises(model.ExtractError, match="never reaches"):
        model.power_up(time, vin, vout, (time > 20e-6).astype(float), np.zeros_like(time))


def test_power_up_stopping_short_of_90_percent_is_refused():
    time = np.arange(0, 100e-6, 20e-9)
    vin = np.minimum(time / 10e-6, 1.0) * 5.0
    vout = np.clip((time - 30e-6) / 40e-6, 0, 0.85) * 1.8
    with pytest.raises(model.ExtractError, match="never reaches 1.62"):
        model.power_up(time, vin, vout, (time > 20e-6).astype(float), (time > 90e-6).astype(float))


def test_held_mean_on_uneven_samples():
    # a current that falls linearly from 200 to 100 mA over the window
    time = np.concatenate([np.linspace(0, 35e-6, 7), np.geomspace(35.1e-6, 45e-6, 40)])
    current = np.interp(time, [35e-6, 45e-6], [0.2, 0.1])
    assert model.held_mean(time, current, 35e-6, 45e-6) == pytest.approx(0.15, rel=1e-9)


def test_held_current_of_a_limit_that_settles():
    # a hand-made short with a limit inside the plan's window: a peak, then 150 mA
    held = model.read_table(CASES / "model_short_limited.txt", 3)
    current = model.held_mean(held[:, 0], held[:, 2], model.SHORT_STOP - model.SHORT_HELD, model.SHORT_STOP)
    assert current == pytest.approx(0.150, rel=1e-3)
    assert np.max(held[:, 2]) > 1.0


def test_held_current_of_a_run_that_ended_early():
    held = model.read_table(CASES / "model_short_ended_early.txt", 3)
    with pytest.raises(model.ExtractError, match="does not cover"):
        model.held_mean(held[:, 0], held[:, 2], model.SHORT_STOP - model.SHORT_HELD, model.SHORT_STOP)


@pytest.mark.parametrize("model_value, transistor_value", [(110.0, 100.0), (90.0, 100.0)])
def test_error_either_side(model_value, transistor_value):
    assert model.error_pct(model_value, transistor_value, "x") == pytest.approx(10.0)


def test_error_against_nothing_is_refused():
    with pytest.raises(model.ExtractError, match="the transistors give 0"):
        model.error_pct(1.0, 0.0, "short current")


@pytest.mark.parametrize("model_rise, model_short, rise_error, short_error", [
    (33e-6, 0.180, 10.0, 20.0),
    (27e-6, 0.120, 10.0, 20.0),
])
def test_mode_figures_either_side(model_rise, model_short, rise_error, short_error):
    time = np.linspace(0, model.SHORT_STOP, 4501)
    transistor_power = {"rise": 30e-6, "ok_delay": 18e-6, "ready": 90e-6}
    model_power = {"rise": model_rise, "ok_delay": 18e-6, "ready": 95e-6}
    result = model.mode_figures(transistor_power, model_power,
                                (time, np.full_like(time, 0.150)), (time, np.full_like(time, model_short)))
    assert result["rise_error_pct"] == pytest.approx(rise_error)
    assert result["short_error_pct"] == pytest.approx(short_error)
    assert result["transistor_short_ma"] == pytest.approx(150.0)


def test_softstart_constant_current():
    result = model.softstart(sweep_table(lambda ss: np.full_like(ss, 100e-9)), 2 / 3)
    assert result["current"] == pytest.approx(100e-9, rel=1e-9)
    assert result["follow_error"] == pytest.approx(0.0, abs=1e-12)


def test_softstart_current_is_the_harmonic_mean():
    # current falling linearly as ss rises: the charge time is the integral of 1/I
    def current(ss):
        return 200e-9 - 100e-9 * ss

    result = model.softstart(sweep_table(current), 2 / 3)
    low, high = 0.12, 1.08
    expected = (high - low) / (np.log(current(low) / current(high)) / 100e-9)
    assert result["current"] == pytest.approx(expected, rel=1e-3)


def test_ready_level_known_ramp():
    # ss rises at 10 mV/us and READY rises at 200 us, so ss is 2.0 V there
    time = np.linspace(0, 300e-6, 3001)
    ss = 1e4 * time
    ready = np.where(time >= 200e-6, 1.0, 0.0)
    assert model.ready_level(time, ss, ready) == pytest.approx(2.0, abs=0.011)


def test_ready_level_from_a_falling_ramp_differs():
    # the same READY against an ss that falls gives the falling level, not the rising one
    time = np.linspace(0, 300e-6, 3001)
    ready = np.where(time >= 200e-6, 1.0, 0.0)
    assert model.ready_level(time, 3.0 - 1e4 * time, ready) == pytest.approx(1.0, abs=0.011)


def test_ready_level_without_ready_is_refused():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(model.ExtractError, match="never reaches"):
        model.ready_level(time, 1e4 * time, np.zeros_like(time))


def test_softstart_without_charge_is_refused():
    with pytest.raises(model.ExtractError, match="not charged"):
        model.softstart(sweep_table(lambda ss: np.full_like(ss, -1e-12)), 2 / 3)


def test_softstart_sweep_of_the_first_cut():
    table = model.read_table(CASES / "model_softstart_tt.txt", 4)
    result = model.softstart(table, 2 / 3)
    assert 100e-9 < result["current"] < 250e-9


def test_softstart_sweep_garbled():
    with pytest.raises(model.ExtractError, match="not a number"):
        model.read_table(CASES / "model_softstart_garbled.txt", 4)


def test_limit_points_of_a_working_limit():
    values = model.parse_values((CASES / "model_blocks_limited.log").read_text(), block_values())
    limit = model.limit_points(values)
    assert limit["LIMIT_REGULATION_LOW"] == pytest.approx(0.0712)
    assert limit["LIMIT_REGULATION_HIGH"] == pytest.approx(0.0851)
    assert limit["LIMIT_SHORT_LOW"] == pytest.approx(0.0964)
    assert limit["LIMIT_SHORT_HIGH"] == pytest.approx(0.1482)
    assert limit["LIMIT_VOUT"] == pytest.approx(1.62)


def test_limit_with_no_short_current_is_refused():
    values = model.parse_values((CASES / "model_blocks_no_current.log").read_text(), block_values())
    with pytest.raises(model.ExtractError, match="short at 5.5 V"):
        model.limit_points(values)


def test_model_clips_a_short_at_its_limit(tmp_path):
    # The limit points of the hand-edited block log, at 5.0 V four fifths of
    # the way up from 3.0 V. The short holds VOUT at I*50 mOhm, where the limit
    # has moved that share of the way from its short point to its regulation
    # point at 1.62 V.
    values = model.parse_values((CASES / "model_blocks_limited.log").read_text(), block_values())
    parameters = model.limit_points(values)
    ratios = [(2 / 3) / (1 + 0.004 * (code - 16)) for code in range(model.CODES)]
    power, held = model.run_modes(ROOT, tmp_path, parameters, ratios, 5.0)
    current = model.held_mean(*held, model.SHORT_STOP - model.SHORT_HELD, model.SHORT_STOP)
    into_short = 0.0964 + 0.8 * (0.1482 - 0.0964)
    regulation = 0.0712 + 0.8 * (0.0851 - 0.0712)
    expected = into_short / (1 - 0.05 / 1.62 * (regulation - into_short))
    assert current == pytest.approx(expected, rel=1e-4)
    assert model.power_up(*power)["rise"] > 0


# ------------------------------------------------------------------------------
# Power-good thresholds and standing current
# ------------------------------------------------------------------------------
def good_sweep(start, stop, threshold, vcore=1.8):
    vout = np.linspace(start, stop, 201)
    ready = np.where(vout >= threshold, vcore, 0.0)
    return np.column_stack([vout, ready])


def test_good_thresholds_known_answer():
    fall = good_sweep(1.8, 1.4, 1.59)
    rise = good_sweep(1.4, 1.8, 1.63)
    good = model.good_thresholds(fall, rise, 1.8)
    assert good["GOOD_FALL"] == pytest.approx(1.59, abs=0.002)
    assert good["GOOD_RISE"] == pytest.approx(1.63, abs=0.002)


def test_good_thresholds_each_from_its_own_sweep():
    fall = good_sweep(1.8, 1.4, 1.55)
    rise = good_sweep(1.4, 1.8, 1.70)
    good = model.good_thresholds(fall, rise, 1.8)
    assert good["GOOD_FALL"] < 1.56 < 1.69 < good["GOOD_RISE"]


def test_good_thresholds_with_swapped_sweeps_are_refused():
    fall = good_sweep(1.8, 1.4, 1.59)
    rise = good_sweep(1.4, 1.8, 1.63)
    with pytest.raises(model.ExtractError, match="expected way"):
        model.good_thresholds(rise, fall, 1.8)


def test_good_thresholds_of_a_ready_that_never_falls_are_refused():
    fall = good_sweep(1.8, 1.4, 1.3)
    rise = good_sweep(1.4, 1.8, 1.63)
    with pytest.raises(model.ExtractError, match="does not change"):
        model.good_thresholds(fall, rise, 1.8)


def test_good_rising_below_its_fall_is_refused():
    fall = good_sweep(1.8, 1.4, 1.63)
    rise = good_sweep(1.4, 1.8, 1.59)
    with pytest.raises(model.ExtractError, match="below its fall"):
        model.good_thresholds(fall, rise, 1.8)


def standing_values(light_extra, heavy_extra):
    # 360 kOhm ladder, 1.8 V out, standing currents given apart from load and ladder
    ladder = 1.8 / 360e3
    return {"light_vout": 1.8, "heavy_vout": 1.8,
            "light_supply": model.LIGHT + ladder + light_extra,
            "heavy_supply": model.HEAVY + ladder + heavy_extra}


def test_standing_current_known_answer():
    # 30 uA at no load and 400 ppm of the pass current on top
    ladder = 1.8 / 360e3
    light = 30e-6 + 400e-6 * (model.LIGHT + ladder)
    heavy = 30e-6 + 400e-6 * (model.HEAVY + ladder)
    result = model.standing_current(standing_values(light, heavy), 360e3)
    assert result["QUIESCENT_CURRENT"] == pytest.approx(30e-6, rel=1e-6)
    assert result["FOLLOWER_LOAD_SHARE"] == pytest.approx(400e-6, rel=1e-6)


def test_standing_current_of_a_flat_follower():
    result = model.standing_current(standing_values(40e-6, 40e-6), 360e3)
    assert result["QUIESCENT_CURRENT"] == pytest.approx(40e-6)
    assert result["FOLLOWER_LOAD_SHARE"] == pytest.approx(0.0, abs=1e-12)


def test_standing_current_below_zero_is_refused():
    with pytest.raises(model.ExtractError, match="standing current"):
        model.standing_current(standing_values(-1e-6, 20e-6), 360e3)
