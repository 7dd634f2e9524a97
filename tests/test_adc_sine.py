import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import adc_ramp  # noqa: E402
import adc_sine  # noqa: E402
import pipeline  # noqa: E402
import spectrum  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
       "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}
SOURCE = re.compile(r"^VIN([PN]) IN[PN]S 0 sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)$", re.M)


def source_value(line, time_ns):
    """ngspice's SIN source with no delay or damping: VO + VA sin(2 pi f t + phase)."""
    _, offset, amplitude, frequency, degrees = SOURCE.match(line).groups()
    phase = 2 * math.pi * float(frequency) * time_ns * 1e-9 + math.radians(float(degrees))
    return float(offset) + float(amplitude) * math.sin(phase)


def chunk_inputs(first, count, warmup):
    """Differential input of each recorded sample of a chunk, from its own sources."""
    positive, negative = adc_sine.sine_sources(first, warmup).splitlines()
    times = [adc_sine.sample_time_ns(warmup, index) for index in range(count)]
    return np.array([source_value(positive, t) - source_value(negative, t) for t in times])


# THE RECORD

def test_chunks_join_into_one_coherent_record():
    parts, first = [], 0
    for count, warmup in zip(adc_ramp.CHUNKS, adc_ramp.WARMUPS):
        parts.append(chunk_inputs(first, count, warmup))
        first += count
    record = np.concatenate(parts)
    expected = [adc_sine.sine_value(n) for n in range(adc_sine.CONVERSIONS)]
    assert record == pytest.approx(expected, abs=1e-6)
    # -1 dBFS at bin 61, and nothing else above the rounding of the phase
    result = spectrum.analyse(record / 0.4 * 1024, 61, 128, 1024)
    assert result["dbfs"] == pytest.approx(-1.0, abs=0.001)
    assert result["sndr_db"] > 100


def test_a_chunk_started_one_sample_late_breaks_the_record():
    # the phase jumps by 61/128 of a turn at sample 64, which moves the largest bin off 61
    record = np.concatenate([chunk_inputs(0, 64, 4), chunk_inputs(65, 64, 4)])
    with pytest.raises(pipeline.InputError):
        spectrum.analyse(record / 0.4 * 1024, 61, 128, 1024)


def test_the_sides_swing_against_each_other_about_the_common_mode():
    positive, negative = adc_sine.sine_sources(64, 4).splitlines()
    for time_ns in (3.0, 117.5, 500.0):
        assert source_value(positive, time_ns) + source_value(negative, time_ns) == pytest.approx(1.2, abs=1e-9)
    assert adc_sine.AMPLITUDE == pytest.approx(0.891 * 0.4, rel=1e-3)
    assert adc_sine.FREQUENCY_HZ == pytest.approx(19.0625e6)


def test_no_sample_is_zero_and_both_chunks_start_near_mid_scale():
    values = np.array([adc_sine.sine_value(n) for n in range(adc_sine.CONVERSIONS)])
    assert np.min(np.abs(values)) > 0.008
    assert abs(values[0]) < 0.01 and abs(values[64]) < 0.01


# THE DECK

def test_sine_deck_is_the_ramp_deck_with_other_sources():
    ramp, _, ramp_saves = adc_ramp.ramp_deck(ENV, list(range(64, 128)), 4, {})
    sine, _, sine_saves = adc_sine.sine_deck(ENV, 64, 64, 4, {})
    assert sine_saves == ramp_saves
    changed = [(a, b) for a, b in zip(ramp.splitlines(), sine.splitlines()) if a != b]
    assert len(ramp.splitlines()) == len(sine.splitlines())
    assert [a.split()[0] for a, _ in changed] == ["*", "VINP", "VINN"]
    assert changed[0][1] == "* whole converter, sine samples 64 to 127"
    assert [b for _, b in changed[1:]] == adc_sine.sine_sources(64, 4).splitlines()


def test_sine_deck_refuses_a_ramp_deck_without_its_sources(monkeypatch):
    def changed_deck(*args):
        text, outputs, saves = original(*args)
        return text.replace("VINN INNS 0 pwl", "VINN INNS 0 dc 0.6 pwl"), outputs, saves

    original = adc_ramp.ramp_deck
    monkeypatch.setattr(adc_ramp, "ramp_deck", changed_deck)
    with pytest.raises(adc_ramp.BenchError):
        adc_sine.sine_deck(ENV, 0, 64, 4, {})


# THE HOOK

@pytest.mark.parametrize("value", ["sin", "Sine", "ramp sine"])
def test_bench_refuses_an_unknown_input(monkeypatch, value):
    monkeypatch.setenv(adc_ramp.INPUT_VARIABLE, value)
    with pytest.raises(adc_ramp.BenchError):
        adc_ramp.main()


def test_sine_refuses_a_mismatch_seed(monkeypatch, tmp_path, capsys):
    for name, value in dict(ENV, SIGNOFF_DIR=str(tmp_path)).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv(adc_ramp.SEED_VARIABLE, "11")
    assert adc_sine.main() == 1
    assert adc_ramp.SEED_VARIABLE in capsys.readouterr().err


# STAGE FIGURES

def behavioural_record(lag_ps):
    """Seven ideal 1.5-bit stages, with stage 1 holding the input lag_ps
    later than v(INP) is read."""
    n = np.arange(adc_sine.CONVERSIONS)
    vin = np.array([adc_sine.sine_value(k) for k in n])
    held = adc_sine.AMPLITUDE * np.sin(2 * np.pi * 61 * n / 128 + adc_sine.PHASE
                                       - 2 * np.pi * adc_sine.FREQUENCY_HZ * lag_ps * 1e-12) / 0.4
    codes, residues, value = [], [], held
    for _ in range(adc_sine.STAGES):
        code = (value > 0.25).astype(int) + (value > -0.25).astype(int) - 1
        value = 2 * value - code
        codes.append(code)
        residues.append(value)
    return {"vin": vin, "codes": np.column_stack(codes), "residues": residues}


@pytest.mark.parametrize("lag_ps", [600.0, -250.0])
def test_stage_figures_take_the_lag_of_stage_one(lag_ps):
    ideal = [{"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}] * adc_sine.STAGES
    errors, lag = adc_sine.stage_errors(behavioural_record(lag_ps), ideal, 0.4)
    assert lag == pytest.approx(lag_ps, abs=0.01)
    assert max(errors) < 1e-6


def test_stage_figures_name_the_stage_with_a_wrong_coefficient():
    coefficients = [{"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}] * adc_sine.STAGES
    coefficients[1] = {"g": 2.0, "alpha1": 1.02, "alpha3": 0.0}
    errors, _ = adc_sine.stage_errors(behavioural_record(600.0), coefficients, 0.4)
    assert errors[1] > 1 and max(errors[:1] + errors[2:]) < 1e-6
