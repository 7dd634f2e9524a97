import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_sim  # noqa: E402
import pipeline  # noqa: E402

IDEAL = [{"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}] * 7


def ideal_value(codes, count, shift):
    """The ideal pipeline's estimate of its input, in Vref."""
    value = (8 * count - 12 + shift) / 16
    for k in reversed(range(7)):
        value = (value + codes[k]) / 2
    return value


# ARITHMETIC OF THE ENGINE

def test_ideal_coefficients_give_the_ideal_word():
    rng = np.random.default_rng(1)
    codes = rng.integers(-1, 2, (200, 7))
    counts = rng.integers(0, 4, 200)
    shifts = rng.integers(-4, 4, 200)
    words = pipeline.engine_words(codes, counts, shifts, IDEAL)
    expected = [np.clip(np.floor(ideal_value(c, n, s) * 1024 + 0.5), -1024, 1023)
                for c, n, s in zip(codes, counts, shifts)]
    assert np.array_equal(words, expected)


def test_weights_of_the_ideal_pipeline():
    derived = pipeline.engine_weights(IDEAL)
    assert derived["h"] == [32768] * 7
    assert derived["w"][3:] == [32768, 16384, 8192, 4096, 2048]
    assert derived["wf"] == 2048
    assert derived["ws"] == [32768, 32768]


def test_a_stage_gain_of_one_is_seen():
    codes = np.array([[1, 0, 0, 0, 0, 0, 0]])
    halved = [dict(IDEAL[0], g=1.0)] + IDEAL[1:]
    ideal = pipeline.engine_words(codes, [2], [0], IDEAL)[0]
    assert ideal == 514                        # (1 + (4/16)/64)/2 of 1024
    assert pipeline.engine_words(codes, [2], [0], halved)[0] == 1023    # twice as large, saturated


def test_a_swapped_decision_sign_moves_the_word_by_half_scale():
    plus = pipeline.engine_words([[1, 0, 0, 0, 0, 0, 0]], [2], [0], IDEAL)[0]
    minus = pipeline.engine_words([[-1, 0, 0, 0, 0, 0, 0]], [2], [0], IDEAL)[0]
    assert plus - minus == 1024


def test_the_cubic_term_raises_a_large_residue_more():
    codes = np.array([[0, 1, 1, 1, 1, 1, 1], [0, -1, -1, -1, -1, -1, -1]])
    cubic = [dict(IDEAL[0], alpha3=0.05), dict(IDEAL[1], alpha3=0.0)] + IDEAL[2:]
    linear = pipeline.engine_words(codes, [3, 0], [0, 0], IDEAL)
    bent = pipeline.engine_words(codes, [3, 0], [0, 0], cubic)
    # stage 1's residue is near +1 and -1: the cubic moves both outward
    assert bent[0] > linear[0] and bent[1] < linear[1]


@pytest.mark.parametrize("codes, counts, shifts", [
    ([[2, 0, 0, 0, 0, 0, 0]], [0], [0]),
    ([[0, 0, 0, 0, 0, 0]], [0], [0]),
    ([[0] * 7], [4], [0]),
    ([[0] * 7], [0], [4]),
    ([[0] * 7], [0, 1], [0]),
])
def test_garbled_decisions_are_refused(codes, counts, shifts):
    with pytest.raises(pipeline.InputError):
        pipeline.engine_words(codes, counts, shifts, IDEAL)


def test_coefficients_that_cannot_be_divided_are_refused():
    with pytest.raises(pipeline.InputError):
        pipeline.engine_words([[0] * 7], [0], [0], [dict(IDEAL[0], g=0.1)] + IDEAL[1:])
    with pytest.raises(pipeline.InputError):
        pipeline.engine_words([[0] * 7], [0], [0], IDEAL[:6])
    with pytest.raises(pipeline.InputError):
        pipeline.engine_words([[0] * 7], [0], [0], [dict(IDEAL[0], alpha1=float("nan"))] + IDEAL[1:])


# THE RTL AGAINST IT

CASE = Path(__file__).resolve().parent / "cases" / "ramp_codes.txt"


def case_codes():
    data = np.loadtxt(CASE, dtype=float, ndmin=2)
    coefficients = []
    with open(CASE) as handle:
        for line in handle:
            if line.startswith("# stage"):
                name, g, alpha1, alpha3 = line[2:].split()
                coefficients.append({"g": float(g), "alpha1": float(alpha1), "alpha3": float(alpha3)})
    return data[:, :7].astype(int), data[:, 7:10].astype(int), coefficients


def test_rtl_gives_the_same_words_as_tools(tmp_path):
    codes, flash, coefficients = case_codes()
    assert len(coefficients) == 7 and codes.shape[0] >= 100
    words = model_sim.rtl_words(tmp_path, codes, flash, coefficients)
    expected = pipeline.engine_words(codes, flash.sum(axis=1), np.zeros(len(words), dtype=int), coefficients)
    assert np.array_equal(words, expected)


def test_rtl_refuses_garbled_decisions(tmp_path):
    with pytest.raises(pipeline.InputError):
        model_sim.rtl_words(tmp_path, [[0] * 6], [[0, 0, 0]], IDEAL)
