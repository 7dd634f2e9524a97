import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pipeline  # noqa: E402
import spectrum  # noqa: E402

FULL_SCALE = 1024.0                     # output words at the peak of a full-scale sine
LEVEL = FULL_SCALE * 10 ** (-1 / 20)    # -1 dBFS, 912.6 words

# 2nd to 9th harmonics, folded into the first Nyquist zone
HARMONICS_1949 = [198, 1751, 396, 1553, 594, 1355, 792, 1157]     # of 4096
HARMONICS_61 = [6, 55, 12, 49, 18, 43, 24, 37]                     # of 128


def tone(length, bin, amplitude, phase=0.3):
    n = np.arange(length)
    return amplitude * np.cos(2 * np.pi * bin * n / length + phase)


def white(length, rms, avoid, seed=5):
    """Seeded white noise with nothing at DC and in the avoided bins, scaled
    to exactly the given rms."""
    rng = np.random.default_rng(seed)
    content = np.fft.rfft(rng.normal(size=length))
    content[[0, *avoid]] = 0
    noise = np.fft.irfft(content, length)
    return noise * rms / np.sqrt(np.mean(noise**2))


def db(ratio):
    return 10 * math.log10(ratio)


# KNOWN ANSWERS

def test_sine_tone_and_noise_of_a_long_record():
    # the spur is the 3rd harmonic, and the noise has nothing at the harmonics
    amplitude, spur, rms = LEVEL, 0.5, 1.2
    record = (tone(4096, 1949, amplitude) + tone(4096, 1751, spur, phase=1.1)
              + white(4096, rms, [1949] + HARMONICS_1949) + 3.0)
    result = spectrum.analyse(record, 1949, 4096, FULL_SCALE)
    assert result["amplitude"] == pytest.approx(amplitude, rel=1e-9)
    assert result["dbfs"] == pytest.approx(-1.0, abs=1e-6)
    # signal 416,457 words^2, spur 0.125, noise 1.44: SNDR 54.25 dB, SFDR 65.23 dB
    assert result["sndr_db"] == pytest.approx(db(amplitude**2 / 2 / (spur**2 / 2 + rms**2)), abs=0.01)
    assert result["sndr_db"] == pytest.approx(54.25, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(amplitude / spur), abs=0.01)
    assert result["sfdr_db"] == pytest.approx(65.23, abs=0.1)
    assert result["spur_bin"] == 1751
    assert result["snr_db"] == pytest.approx(db(amplitude**2 / 2 / rms**2), abs=0.01)
    assert result["thd_db"] == pytest.approx(20 * math.log10(spur / amplitude), abs=0.01)


def test_sine_of_the_transistor_record():
    amplitude, spur, rms = LEVEL, 4.0, 2.0
    record = tone(128, 61, amplitude) + tone(128, 55, spur) + white(128, rms, [61] + HARMONICS_61)
    result = spectrum.analyse(record, 61, 128, FULL_SCALE)
    assert result["sndr_db"] == pytest.approx(db(amplitude**2 / 2 / (spur**2 / 2 + rms**2)), abs=0.01)
    # signal 416,457 words^2, spur 8, noise 4: SNDR 45.40 dB, SFDR 47.16 dB
    assert result["sndr_db"] == pytest.approx(45.40, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(47.16, abs=0.1)
    assert result["spur_bin"] == 55
    assert result["thd_db"] == pytest.approx(-47.16, abs=0.1)


@pytest.mark.parametrize("length, bin", [(1000, 7), (999, 100)])
def test_lengths_that_are_not_powers_of_two(length, bin):
    record = tone(length, bin, 300.0) + white(length, 0.3, [bin])
    result = spectrum.analyse(record, bin, length, FULL_SCALE)
    assert result["amplitude"] == pytest.approx(300.0, rel=1e-9)
    assert result["sndr_db"] == pytest.approx(db(300.0**2 / 2 / 0.3**2), abs=0.01)


def test_dc_is_neither_noise_nor_a_spur():
    record = tone(128, 61, LEVEL) + tone(128, 20, 1.0) + white(128, 0.5, [61, 20])
    plain = spectrum.analyse(record, 61, 128, FULL_SCALE)
    offset = spectrum.analyse(record + 50.0, 61, 128, FULL_SCALE)
    assert offset["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-9)
    assert offset["spur_bin"] == 20


# FACTOR OF TWO

def test_half_the_amplitude_is_six_db_down():
    full = spectrum.analyse(tone(128, 61, FULL_SCALE) + white(128, 1.0, [61]), 61, 128, FULL_SCALE)
    half = spectrum.analyse(tone(128, 61, FULL_SCALE / 2) + white(128, 1.0, [61]), 61, 128, FULL_SCALE)
    assert full["dbfs"] == pytest.approx(0.0, abs=1e-6)
    assert half["dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.02, abs=0.01)


def test_twice_the_noise_is_six_db_down():
    quiet = spectrum.analyse(tone(4096, 1949, LEVEL) + white(4096, 1.0, [1949]), 1949, 4096, FULL_SCALE)
    loud = spectrum.analyse(tone(4096, 1949, LEVEL) + white(4096, 2.0, [1949]), 1949, 4096, FULL_SCALE)
    assert quiet["sndr_db"] - loud["sndr_db"] == pytest.approx(6.02, abs=0.01)


# SIGNAL AND SPUR BINS

def test_swapped_signal_and_spur_bins():
    record = tone(128, 61, LEVEL) + tone(128, 55, 10.0)
    assert spectrum.analyse(record, 61, 128, FULL_SCALE)["spur_bin"] == 55
    with pytest.raises(pipeline.InputError):
        spectrum.analyse(record, 55, 128, FULL_SCALE)
    swapped = tone(128, 55, LEVEL) + tone(128, 61, 10.0)
    assert spectrum.analyse(swapped, 55, 128, FULL_SCALE)["spur_bin"] == 61


@pytest.mark.parametrize("first, second", [(3.0, 1.5), (1.5, 3.0)])
def test_the_worse_of_two_unequal_spurs_either_way(first, second):
    record = tone(128, 61, LEVEL) + tone(128, 12, first) + tone(128, 40, second) + white(128, 0.2, [61, 12, 40])
    result = spectrum.analyse(record, 61, 128, FULL_SCALE)
    assert result["spur_bin"] == (12 if first > second else 40)
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(LEVEL / 3.0), abs=0.01)


# REFUSED RECORDS

GOOD = tone(128, 61, LEVEL)


@pytest.mark.parametrize("values, length", [([], 0), (GOOD[:15], 15), (np.append(GOOD[:-1], np.nan), 128),
                                            (np.append(GOOD[:-1], np.inf), 128), (GOOD, 4096), (GOOD[:-1], 128),
                                            (GOOD.reshape(2, 64), 128), (["x"] * 128, 128), (None, 128)])
def test_refuses_an_empty_short_garbled_or_mismatched_record(values, length):
    with pytest.raises(pipeline.InputError):
        spectrum.analyse(values, 61, length, FULL_SCALE)


@pytest.mark.parametrize("bin", [0, 2, 64, 66, -61, 61.0, True])
def test_refuses_a_signal_bin_that_is_not_coherent_or_in_range(bin):
    with pytest.raises(pipeline.InputError):
        spectrum.analyse(GOOD, bin, 128, FULL_SCALE)


@pytest.mark.parametrize("length, bin", [(128, 32), (128, 2), (4096, 1950)])
def test_refuses_a_bin_that_shares_a_factor_with_the_length(length, bin):
    # the sine is the largest bin, so only the repeated record can refuse it
    with pytest.raises(pipeline.InputError):
        spectrum.analyse(tone(length, bin, LEVEL) + white(length, 1.0, [bin]), bin, length, FULL_SCALE)


@pytest.mark.parametrize("full_scale", [0, -1024, math.nan, None])
def test_refuses_a_full_scale_that_is_not_positive(full_scale):
    with pytest.raises(pipeline.InputError):
        spectrum.analyse(GOOD, 61, 128, full_scale)


def test_harmonics_fold_into_the_first_nyquist_zone():
    assert spectrum.harmonic_bins(61, 128) == HARMONICS_61
    assert spectrum.harmonic_bins(1949, 4096) == HARMONICS_1949
    assert spectrum.harmonic_bins(61, 128, count=3) == [6, 55]


# SINE FIT

def test_fit_sine_recovers_amplitude_phase_and_offset():
    n = np.arange(128)
    record = 3.0 + 500.0 * np.sin(2 * np.pi * 61 * n / 128 + 0.7) + white(128, 0.5, [61])
    fit = spectrum.fit_sine(record, 61, 128)
    assert fit["amplitude"] == pytest.approx(500.0, rel=1e-9)
    assert fit["phase"] == pytest.approx(0.7, abs=1e-9)
    assert fit["offset"] == pytest.approx(3.0, abs=1e-9)
    assert np.std(record - fit["fitted"]) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("delay", [0.02, -0.02])
def test_fit_sine_phase_falls_with_a_delay(delay):
    # a record taken later in time, in periods of the sample clock
    n = np.arange(128)
    early = spectrum.fit_sine(np.sin(2 * np.pi * 61 * n / 128), 61, 128)
    late = spectrum.fit_sine(np.sin(2 * np.pi * 61 * (n - delay) / 128), 61, 128)
    assert early["phase"] - late["phase"] == pytest.approx(2 * np.pi * 61 * delay / 128, abs=1e-9)


@pytest.mark.parametrize("values, bin", [(GOOD[:-1], 61), (np.append(GOOD[:-1], np.nan), 61), (GOOD, 64), (GOOD, 0)])
def test_fit_sine_refuses_a_short_garbled_or_misbinned_record(values, bin):
    with pytest.raises(pipeline.InputError):
        spectrum.fit_sine(values, bin, 128)
