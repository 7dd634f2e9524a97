import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pipeline  # noqa: E402

LEVELS = np.array([1, 4, 8, 12, 15, -1, -4, -8, -12, -15]) / 16


def residue(vin, vdac, gamma1, gamma3, epsilon):
    """Equation (1) of "A Calibration Technique for Pipelined ADCs Using Self-Measurement and Histogram-Based Test Methods",
    section II, in units of Vref."""
    vr = (2 + epsilon) * vin - (1 + epsilon) * vdac
    return gamma1 * vr + gamma3 * vr**3


def convert(vin, stages, rng=None):
    """A behavioural pipeline: seven 1.5-bit stages and a 2-bit flash."""
    codes = np.zeros((vin.size, len(stages)), dtype=int)
    value = vin.copy()
    for index, (gamma1, gamma3, epsilon) in enumerate(stages):
        code = (value > 0.25).astype(int) + (value > -0.25).astype(int) - 1
        codes[:, index] = code
        value = residue(value, code, gamma1, gamma3, epsilon)
    flash = np.column_stack([value > -0.5, value > 0, value > 0.5]).astype(int)
    return codes, flash


def coefficients(stages):
    return [{"g": g1 * (2 + e), "alpha1": g1 * (1 + e), "alpha3": -g3 / g1**3}
            for g1, g3, e in stages]


# FIT

def test_fit_recovers_linear_stage_exactly():
    gamma1, epsilon = 0.947, 0.121
    dac = residue(0 * LEVELS, LEVELS, gamma1, 0, epsilon)
    both = residue(LEVELS, LEVELS, gamma1, 0, epsilon)
    fit = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=False)
    assert fit["alpha1"] == pytest.approx(gamma1 * (1 + epsilon), abs=1e-12)
    assert fit["g"] == pytest.approx(gamma1 * (2 + epsilon), abs=1e-12)
    assert fit["alpha3"] == 0


def test_fit_separates_offsets_of_both_steps():
    gamma1, epsilon = 0.95, 0.1
    dac = residue(0 * LEVELS, LEVELS, gamma1, 0, epsilon) + 0.0125
    both = residue(LEVELS, LEVELS, gamma1, 0, epsilon) + 0.0125
    fit = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=False)
    assert fit["g"] == pytest.approx(gamma1 * (2 + epsilon), abs=1e-12)
    assert fit["c1"] == pytest.approx(-0.0125, abs=1e-12)
    # equation (9) carries the offset with the opposite sign to equation (6)
    assert fit["c2"] == pytest.approx(0.0125, abs=1e-12)


def test_fit_cubic_stage():
    gamma1, gamma3, epsilon = 0.96, -0.02, 0.12
    dac = residue(0 * LEVELS, LEVELS, gamma1, gamma3, epsilon)
    both = residue(LEVELS, LEVELS, gamma1, gamma3, epsilon)
    fit = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=True)
    assert fit["alpha1"] == pytest.approx(gamma1 * (1 + epsilon), rel=2e-3)
    assert fit["g"] == pytest.approx(gamma1 * (2 + epsilon), rel=2e-3)
    assert fit["alpha3"] == pytest.approx(-gamma3 / gamma1**3, rel=0.1)
    assert fit["alpha3"] > 0


def test_fit_takes_different_levels_in_each_step():
    gamma1, epsilon = 0.93, 0.1
    both_levels = np.concatenate([LEVELS, LEVELS[::-1] * 0.5])
    dac = residue(0 * LEVELS, LEVELS, gamma1, 0, epsilon)
    both = residue(both_levels, both_levels, gamma1, 0, epsilon)
    fit = pipeline.fit_stage(LEVELS, dac, both_levels, both, cubic=False)
    assert fit["alpha1"] == pytest.approx(gamma1 * (1 + epsilon), abs=1e-12)
    assert fit["g"] == pytest.approx(gamma1 * (2 + epsilon), abs=1e-12)


def test_fit_catches_swapped_residue_sign():
    gamma1, epsilon = 0.95, 0.12
    dac = residue(0 * LEVELS, LEVELS, gamma1, 0, epsilon)
    both = residue(LEVELS, LEVELS, gamma1, 0, epsilon)
    fit = pipeline.fit_stage(LEVELS, -dac, LEVELS, both, cubic=False)
    assert fit["alpha1"] == pytest.approx(-gamma1 * (1 + epsilon))


# The level source keeps part of the last level when the next conversion
# samples its zero, so each zero-input conversion sampled a little of the
# level before it.
HELD = 0.004 * np.roll(LEVELS, 1) + 0.002


def test_fit_takes_the_sampled_zero_input():
    gamma1, epsilon = 0.951, 0.117
    dac = residue(HELD, LEVELS, gamma1, 0, epsilon)
    both = residue(LEVELS, LEVELS, gamma1, 0, epsilon)
    fit = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=False, input_dac=HELD)
    assert fit["alpha1"] == pytest.approx(gamma1 * (1 + epsilon), abs=1e-9)
    assert fit["g"] == pytest.approx(gamma1 * (2 + epsilon), abs=1e-9)
    # read as zero, the held level moves alpha1 by far more than the fit's accuracy
    plain = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=False)
    assert abs(plain["alpha1"] - gamma1 * (1 + epsilon)) > 1e-3
    # with its sign swapped it is worse than read as zero
    swapped = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=False, input_dac=-HELD)
    assert abs(swapped["alpha1"] - fit["alpha1"]) > abs(plain["alpha1"] - fit["alpha1"])


def test_fit_takes_the_sampled_level_of_both_paths():
    gamma1, gamma3, epsilon = 0.96, -0.02, 0.12
    sampled = LEVELS * 1.01 - 0.003
    dac = residue(0 * LEVELS, LEVELS, gamma1, gamma3, epsilon)
    both = residue(sampled, LEVELS, gamma1, gamma3, epsilon)
    fit = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=True, input_both=sampled)
    assert fit["g"] == pytest.approx(gamma1 * (2 + epsilon), rel=2e-3)
    # taken as equal to the level, the 1% larger input shows up in g
    plain = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=True)
    assert plain["g"] - fit["g"] == pytest.approx(0.01 * gamma1 * (2 + epsilon), rel=0.1)


def test_fit_without_sampled_inputs_is_unchanged():
    gamma1, gamma3, epsilon = 0.96, -0.02, 0.12
    dac = residue(0 * LEVELS, LEVELS, gamma1, gamma3, epsilon)
    both = residue(LEVELS, LEVELS, gamma1, gamma3, epsilon)
    plain = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=True)
    given = pipeline.fit_stage(LEVELS, dac, LEVELS, both, cubic=True, input_dac=0 * LEVELS, input_both=LEVELS)
    assert given == pytest.approx(plain, abs=1e-12)


@pytest.mark.parametrize("inputs", [{"input_dac": HELD[:-1]}, {"input_both": np.append(LEVELS[:-1], np.nan)}])
def test_fit_refuses_short_or_garbled_sampled_inputs(inputs):
    with pytest.raises(pipeline.InputError):
        pipeline.fit_stage(LEVELS, -LEVELS, LEVELS, LEVELS, cubic=False, **inputs)


@pytest.mark.parametrize("levels", [LEVELS[:5], np.array([0.5, 0.5, -0.5, -0.5])])
def test_fit_refuses_too_few_or_one_signed_levels(levels):
    with pytest.raises(pipeline.InputError):
        pipeline.fit_stage(levels, -levels, LEVELS, LEVELS, cubic=True)


def test_fit_refuses_nan_and_short_input():
    dac = -LEVELS.copy()
    dac[3] = np.nan
    with pytest.raises(pipeline.InputError):
        pipeline.fit_stage(LEVELS, dac, LEVELS, LEVELS, cubic=False)
    with pytest.raises(pipeline.InputError):
        pipeline.fit_stage(LEVELS, -LEVELS[:-1], LEVELS, LEVELS, cubic=False)
    with pytest.raises(pipeline.InputError):
        pipeline.fit_stage(LEVELS, -LEVELS, LEVELS, LEVELS[:-1], cubic=False)


# CORRECTION

STAGES = [(0.953, -0.01, 0.12), (0.95, -0.02, 0.11), (0.948, 0, 0.118), (0.951, 0, 0.125),
          (0.949, 0, 0.12), (0.952, 0, 0.121), (0.95, 0, 0.119)]


def test_correction_of_a_known_pipeline_is_within_a_lsb():
    vin = np.linspace(-0.9, 0.9, 401)
    codes, flash = convert(vin, STAGES)
    value = pipeline.correct(codes, pipeline.flash_residue(flash), coefficients(STAGES))
    error = pipeline.error_lsb(pipeline.dout(value), vin * 0.4, 0.4)
    assert np.max(np.abs(error)) < 1.0


def test_correction_with_half_g_is_far_off():
    vin = np.linspace(-0.9, 0.9, 101)
    codes, flash = convert(vin, STAGES)
    wrong = coefficients(STAGES)
    wrong[0]["g"] /= 2
    value = pipeline.correct(codes, pipeline.flash_residue(flash), wrong)
    error = pipeline.error_lsb(pipeline.dout(value), vin * 0.4, 0.4)
    assert np.max(np.abs(error)) > 50


def test_uncorrected_low_gain_pipeline_misses():
    vin = np.linspace(-0.9, 0.9, 101)
    codes, flash = convert(vin, STAGES)
    ideal = [{"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}] * 7
    value = pipeline.correct(codes, pipeline.flash_residue(flash), ideal)
    error = pipeline.error_lsb(pipeline.dout(value), vin * 0.4, 0.4)
    assert np.max(np.abs(error)) > 3


def test_stage_code_signs():
    assert list(pipeline.stage_code([1, 0, 0], [1, 1, 0])) == [1, 0, -1]
    with pytest.raises(pipeline.InputError):
        pipeline.stage_code([2], [1])


def test_flash_residue_mid_bins():
    bits = [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]
    assert list(pipeline.flash_residue(bits)) == [-0.75, -0.25, 0.25, 0.75]
    with pytest.raises(pipeline.InputError):
        pipeline.flash_residue([[1, 0]])


def test_correction_refuses_missing_coefficient():
    with pytest.raises(pipeline.InputError):
        pipeline.correct(np.zeros((2, 1)), [0, 0], [{"g": 2.0, "alpha1": 1.0}])


# OUTPUT WORD AND ERROR

def test_dout_scale_and_saturation():
    assert list(pipeline.dout([0, 1 / 1024, -0.5, 1.2, -1.2])) == [0, 1, -512, 1023, -1024]


def test_error_is_in_nine_bit_lsb():
    # one 9-bit LSB is Vref/256, four output words
    assert pipeline.error_lsb([4], [0.0], 0.4)[0] == pytest.approx(1.0)
    assert pipeline.error_lsb([0], [0.4 / 256], 0.4)[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("values", [[2.0, -3.0], [-3.0, 2.0]])
def test_worst_keeps_sign_in_either_order(values):
    assert pipeline.worst(values) == -3.0


def test_worst_of_unequal_positive_values():
    assert pipeline.worst([1.0, 2.5]) == 2.5
    assert pipeline.worst([2.5, 1.0]) == 2.5


# WAVEFORMS

def test_crossings_falling_and_rising_edges():
    time = np.arange(0, 10.0, 0.5)
    clock = np.where((time % 4) < 2, 1.0, 0.0)
    falls = pipeline.crossings(time, clock, 0.5, falling=True)
    rises = pipeline.crossings(time, clock, 0.5, falling=False)
    assert np.allclose(falls, [1.75, 5.75])
    assert np.allclose(rises, [3.75, 7.75])


def test_sample_refuses_instants_outside_record():
    with pytest.raises(pipeline.InputError):
        pipeline.sample([0, 1, 2], [0, 1, 2], [2.5])
    assert pipeline.sample([0, 1, 2], [0, 10, 20], [0.5])[0] == pytest.approx(5)


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = pipeline.read_table(path, ["time", "v(a)"])
    assert list(table["v(a)"]) == [1, 3]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1 x\n", "time v(a)\n0 1 2\n", "time v(a)\n",
                                  "time v(a)\n0 nan\n"])
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(pipeline.InputError):
        pipeline.read_table(path, ["time", "v(a)"])


def test_read_table_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(pipeline.InputError):
        pipeline.read_table(tmp_path / "absent.txt", ["time"])
    path = tmp_path / "table.txt"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(pipeline.InputError):
        pipeline.read_table(path, ["time", "v(b)"])


# STAGE CONSISTENCY

def test_stage_error_of_a_consistent_stage_is_zero():
    gamma1, gamma3, epsilon = 0.95, -0.02, 0.12
    vin = np.linspace(-0.9, 0.9, 37)
    code = (vin > 0.25).astype(int) + (vin > -0.25).astype(int) - 1
    out = residue(vin, code, gamma1, gamma3, epsilon)
    (c,) = coefficients([(gamma1, gamma3, epsilon)])
    error = pipeline.stage_error_lsb(vin, out, code, c, 1.0)
    assert np.max(np.abs(error)) < 0.05


def test_stage_error_refers_to_the_input_and_keeps_the_sign():
    gamma1, epsilon = 0.95, 0.12
    vin = np.array([-0.5, 0.0, 0.1, 0.5])
    code = np.array([-1, 0, 0, 1])
    out = residue(vin, code, gamma1, 0, epsilon)
    out[2] += 0.01 * gamma1 * (2 + epsilon)           # one residue 0.01 Vref high at the input
    (c,) = coefficients([(gamma1, 0, epsilon)])
    first = pipeline.stage_error_lsb(vin, out, code, c, 1.0)
    behind = pipeline.stage_error_lsb(vin, out, code, c, 4.0)
    assert first[2] == pytest.approx(0.75 * 0.01 * 256, rel=1e-6)
    assert first[0] == pytest.approx(-0.25 * 0.01 * 256, rel=1e-6)
    assert behind[2] == pytest.approx(first[2] / 4, rel=1e-6)


def test_stage_error_catches_a_swapped_decision():
    gamma1, epsilon = 0.95, 0.12
    vin = np.array([-0.5, 0.5])
    code = np.array([-1, 1])
    out = residue(vin, code, gamma1, 0, epsilon)
    (c,) = coefficients([(gamma1, 0, epsilon)])
    error = pipeline.stage_error_lsb(vin, out, -code, c, 1.0)
    assert np.max(np.abs(error)) > 100


def test_stage_error_refuses_bad_input():
    c = {"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}
    with pytest.raises(pipeline.InputError):
        pipeline.stage_error_lsb([0.1, 0.2], [0.1], [0, 0], c, 1.0)
    with pytest.raises(pipeline.InputError):
        pipeline.stage_error_lsb([0.1], [0.1], [2], c, 1.0)
    with pytest.raises(pipeline.InputError):
        pipeline.stage_error_lsb([0.1], [np.nan], [0], c, 1.0)
    with pytest.raises(pipeline.InputError):
        pipeline.stage_error_lsb([0.1], [0.1], [0], {"g": 2.0, "alpha1": 1.0}, 1.0)
    with pytest.raises(pipeline.InputError):
        pipeline.stage_error_lsb([0.1], [0.1], [0], c, 0.0)


# STATIC TRANSFER

TRANSFER_INPUTS = np.array([0.04, -0.87, 0.58, -0.34, 0.85, -0.16, 0.37, -0.71, 0.22, -0.53])


def static_stage(vin, gamma1, gamma3, epsilon):
    decisions = (vin > 0.25).astype(int) - (vin < -0.25).astype(int)
    return decisions, residue(vin, decisions, gamma1, gamma3, epsilon)


def test_transfer_fit_recovers_equation_four_exactly():
    g, alpha1, alpha3, c = 1.94, 0.968, 0.021, -0.004
    decisions = np.array([1, -1, 0, 1, -1, 0, 1, -1, 0, 1])
    res = np.array([-0.6, 0.4, 0.45, 0.8, -0.75, -0.2, 0.1, -0.05, 0.3, -0.35])
    vin = (res + alpha3 * res**3 + alpha1 * decisions + c) / g
    fit = pipeline.fit_transfer(vin, res, decisions)
    for key, value in (("g", g), ("alpha1", alpha1), ("alpha3", alpha3), ("c", c)):
        assert fit[key] == pytest.approx(value, abs=1e-9)
    assert fit["max_error"] < 1e-12


def test_transfer_fit_of_equation_one_stage():
    gamma1, gamma3, epsilon = 0.96, -0.02, 0.12
    decisions, res = static_stage(TRANSFER_INPUTS, gamma1, gamma3, epsilon)
    fit = pipeline.fit_transfer(TRANSFER_INPUTS, res, decisions)
    assert fit["g"] == pytest.approx(gamma1 * (2 + epsilon), rel=2e-3)
    assert fit["alpha1"] == pytest.approx(gamma1 * (1 + epsilon), rel=2e-3)
    assert fit["alpha3"] == pytest.approx(-gamma3 / gamma1**3, rel=0.1)
    assert fit["alpha3"] > 0
    assert abs(fit["c"]) < 1e-3


def test_transfer_fit_catches_a_swapped_decision_sign():
    decisions, res = static_stage(TRANSFER_INPUTS, 0.97, 0, 0.0)
    fit = pipeline.fit_transfer(TRANSFER_INPUTS, res, -decisions)
    assert fit["alpha1"] == pytest.approx(-0.97, abs=1e-9)


def test_transfer_fit_without_cubic():
    decisions, res = static_stage(TRANSFER_INPUTS, 0.95, 0, 0.05)
    fit = pipeline.fit_transfer(TRANSFER_INPUTS, res, decisions, cubic=False)
    assert fit["g"] == pytest.approx(0.95 * 2.05, abs=1e-12)
    assert fit["alpha3"] == 0


@pytest.mark.parametrize("change", ["short", "nan", "length", "decision", "one_side"])
def test_transfer_fit_refuses_bad_input(change):
    decisions, res = static_stage(TRANSFER_INPUTS, 0.97, 0, 0.0)
    vin = TRANSFER_INPUTS.copy()
    if change == "short":
        vin, res, decisions = vin[:5], res[:5], decisions[:5]
    elif change == "nan":
        res[3] = np.nan
    elif change == "length":
        res = res[:-1]
    elif change == "decision":
        decisions = decisions * 2
    elif change == "one_side":
        decisions = np.where(decisions < 0, 0, decisions)
    with pytest.raises(pipeline.InputError):
        pipeline.fit_transfer(vin, res, decisions)


# LADDER LEVELS

def test_level_hold_reads_the_held_fraction_past_the_idle_offset():
    previous = np.array([15, -4, 8, -15, 4]) / 16
    sampled = 0.0021 * previous - 0.0003
    assert pipeline.level_hold(previous, sampled) == pytest.approx(0.0021, abs=1e-12)
    assert pipeline.level_hold(previous, -sampled) == pytest.approx(-0.0021, abs=1e-12)


@pytest.mark.parametrize("previous, sampled", [([0.9, -0.25], [0.001, -0.001]),
                                               ([0.9, 0.25, 0.5], [0.001, 0.0, 0.0]),
                                               ([0.9, -0.25, np.nan], [0.001, 0.0, 0.0]),
                                               ([0.9, -0.25, 0.5], [0.001, 0.0])])
def test_level_hold_refuses_short_one_signed_or_garbled_input(previous, sampled):
    with pytest.raises(pipeline.InputError):
        pipeline.level_hold(previous, sampled)


def test_level_gain_is_the_mean_ratio():
    nominal = np.array([15, -4, 8, -15, 4, -8]) / 16
    assert pipeline.level_gain(0.9962 * nominal, nominal) == pytest.approx(0.9962, abs=1e-12)
    # an idle offset cancels between the signs
    assert pipeline.level_gain(0.9962 * nominal + 0.001, nominal) == pytest.approx(0.9962, abs=1e-12)


@pytest.mark.parametrize("measured, nominal", [([0.5, -0.25, 0.001], [0.5, -0.25, 0.0]),
                                               ([0.5, 0.25, 0.75], [0.5, 0.25, 0.75]),
                                               ([0.5, np.nan], [0.5, -0.25]),
                                               ([0.5, -0.25], [0.5, -0.25, 0.75])])
def test_level_gain_refuses_zero_one_signed_or_garbled_levels(measured, nominal):
    with pytest.raises(pipeline.InputError):
        pipeline.level_gain(measured, nominal)


# THRESHOLD SEARCH

def test_bracketed_threshold_takes_the_midpoint():
    assert pipeline.bracketed_threshold(0.1002, 0.1007, -0.02, 0.26, 1e-3) == pytest.approx(0.10045)
    assert pipeline.bracketed_threshold(-0.1007, -0.1002, -0.26, 0.02, 1e-3) == pytest.approx(-0.10045)


@pytest.mark.parametrize("low, high", [(-0.02, -0.0195), (0.2595, 0.26), (0.1007, 0.1002), (0.10, 0.102)])
def test_bracketed_threshold_refuses_an_edge_an_inverted_or_a_wide_bracket(low, high):
    with pytest.raises(pipeline.InputError):
        pipeline.bracketed_threshold(low, high, -0.02, 0.26, 1e-3)


# NOISE

def test_ktc_noise_of_the_stage_one_capacitors():
    # 2kT/C with C = 1.02 pF at 27 C, 0.09 mV in the noise budget
    assert pipeline.ktc_noise_uv(1.02e-12, 27) == pytest.approx(90.14, abs=0.01)
    assert pipeline.ktc_noise_uv(0.51e-12, 27) == pytest.approx(90.14 * np.sqrt(2), abs=0.01)
    assert pipeline.ktc_noise_uv(1.02e-12, 105) == pytest.approx(90.14 * np.sqrt(378.15 / 300.15), abs=0.01)


@pytest.mark.parametrize("capacitance, temperature", [(0, 27), (-1e-12, 27), (1e-12, -300), (np.nan, 27)])
def test_ktc_noise_refuses_bad_input(capacitance, temperature):
    with pytest.raises(pipeline.InputError):
        pipeline.ktc_noise_uv(capacitance, temperature)


def test_bracketed_threshold_refuses_an_end_printed_back_at_the_window():
    # 1.55 * 0.4 is 0.6200000000000001, and ngspice prints 0.62
    with pytest.raises(pipeline.InputError):
        pipeline.bracketed_threshold(0.6195, 0.62, 0.06, 1.55 * 0.4, 1e-3)
