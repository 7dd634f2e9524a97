import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402
import model_sim  # noqa: E402
import pipeline  # noqa: E402


# STAGE OF EQUATION (1)

@pytest.mark.parametrize("g, alpha1, alpha3, c", [(1.9588, 0.9792, 0.0132, 0.0), (1.90, 0.96, 0.045, 0.01),
                                                   (2.02, 1.01, -0.004, -0.02)])
def test_equation1_stage_fits_back_to_its_coefficients(g, alpha1, alpha3, c):
    shape = model_sim.equation1(g, alpha1, alpha3, c)
    inputs = model_sim.TRANSFER_INPUTS
    decisions = (inputs > 0.25).astype(float) + (inputs > -0.25) - 1
    residue = model_sim.stage_residue(inputs, decisions, **shape)
    fit = pipeline.fit_transfer(inputs, residue, decisions)
    for key, value in (("g", g), ("alpha1", alpha1), ("alpha3", alpha3), ("c", c)):
        assert fit[key] == pytest.approx(value, abs=1e-8)


def test_equation1_is_near_equation3():
    shape = model_sim.equation1(1.9588, 0.9792, 0.0132, 0.0)
    gamma1 = 1.9588 - 0.9792
    assert shape["gamma1"] == pytest.approx(gamma1, rel=1e-3)
    assert shape["eps"] == pytest.approx(0.9792 / gamma1 - 1, abs=1e-3)
    # equation (3) drops the fifth order; the match moves gamma3 by a few percent, never its sign
    assert -0.0132 * gamma1**3 * 1.1 < shape["gamma3"] < -0.0132 * gamma1**3 * 0.9


@pytest.mark.parametrize("g, alpha1", [(0.9, 0.95), (1.9, -0.1), (float("nan"), 0.97)])
def test_equation1_refuses_a_stage_that_cannot_be(g, alpha1):
    with pytest.raises(pipeline.InputError):
        model_sim.equation1(g, alpha1, 0.0, 0.0)


# FIGURES

def test_error_of_a_known_sndr():
    # a -1 dBFS sine of 0.4 V peak at 50 dB SNDR carries 0.891 mV rms of error
    assert model_sim.error_mv(50.0, 0.4) == pytest.approx(0.4 * 10 ** (-1 / 20) / math.sqrt(2) * 1e3 / 10 ** 2.5,
                                                          rel=1e-9)
    assert model_sim.error_mv(56.02, 0.4) == pytest.approx(model_sim.error_mv(50.0, 0.4) / 2, rel=1e-3)


def test_budget_splits_the_error_power():
    def spectrum_at(error):
        signal = 0.4 * 10 ** (-1 / 20) / math.sqrt(2) * 1e3
        return {"sndr_db": 20 * math.log10(signal / error)}

    spectra = {"quantisation": spectrum_at(0.5), "noise": spectrum_at(0.5 * math.sqrt(2)),
               "distortion": spectrum_at(math.sqrt(0.5 + 0.04)), "static": spectrum_at(math.sqrt(0.54 + 0.09)),
               "calibrated": spectrum_at(math.sqrt(0.63 + 0.01))}
    terms = model_bench.budget(spectra, 0.4)
    assert terms["quantisation_mv"] == pytest.approx(0.5)
    assert terms["noise_mv"] == pytest.approx(0.5)
    assert terms["distortion_mv"] == pytest.approx(0.2)
    assert terms["thresholds_mv"] == pytest.approx(0.3)
    assert terms["calibration_mv"] == pytest.approx(0.1)
    # an effect that lowers the error shows with a negative sign
    spectra["static"] = spectrum_at(math.sqrt(0.54 - 0.09))
    assert model_bench.budget(spectra, 0.4)["thresholds_mv"] == pytest.approx(-0.3)


# RECORDS

def test_record_of_the_wrong_shape_is_refused(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0.1 0 0 0 0 0 0 0 2 0 5\n" * 10)
    with pytest.raises(model_sim.SimulationError):
        model_sim.read_record(path)
    path.write_text("0.1 0 0 0 0 0 0 0 2 0\n" * (model_sim.POINTS + 20))
    with pytest.raises(model_sim.SimulationError):
        model_sim.read_record(path)
    with pytest.raises(model_sim.SimulationError):
        model_sim.read_record(tmp_path / "absent.txt")


def test_log_figures_and_garbled_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("stage1_g = 1.9500000\nsome words\nconversions = 16262\n")
    assert model_sim.read_log(path) == {"stage1_g": 1.95, "conversions": 16262.0}
    path.write_text("stage1_g = x1.95\n")
    with pytest.raises(model_sim.SimulationError):
        model_sim.read_log(path)


def test_ramp_error_pairs_each_word_with_its_input():
    vref = 0.4
    vin = np.linspace(-0.3, 0.3, model_sim.POINTS + model_sim.INPUT_LAG)
    words = np.zeros(vin.size, dtype=int)
    words[model_sim.INPUT_LAG:] = np.round(vin[:model_sim.POINTS] / vref * 1024)
    record = {"vin": vin, "dout": words}
    assert model_sim.ramp_error_lsb(record, vref) <= 0.125 + 1e-9
    record["dout"] = np.roll(words, 1)
    assert model_sim.ramp_error_lsb(record, vref) > 0.125
