#!/usr/bin/env python3
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

import adc_ramp
import pipeline
import spectrum

# Warm-up conversions before each chunk's first sample. The ramp's four leave
# the residue common modes of stages 1 to 3 up to 95 mV off while a chunk
# records its first samples, which a sine at full swing turns into errors of
# up to 4 LSB; they settle in about ten conversions.
WARMUPS = (12, 12)

CONVERSIONS = adc_ramp.CONVERSIONS
STAGES = adc_ramp.STAGES
BIN = 61                  # of 128, 19.0625 MHz at 40 MS/s
FREQUENCY_HZ = BIN / CONVERSIONS / (adc_ramp.PERIOD_NS * 1e-9)
LEVEL_DBFS = -1.0
AMPLITUDE = 0.4 * 10 ** (LEVEL_DBFS / 20)       # differential peak, V
FULL_SCALE_WORDS = 2 ** (pipeline.DOUT_BITS - 1)
# The record's sample phases sit half a step off zero, so that no sample is
# exactly zero, where every residue is zero and the flash's middle comparator
# decides on no signal. Both chunks then also start within 9 mV of
# mid-scale, as the ramp's chunks do.
PHASE = math.pi / CONVERSIONS
IDEAL = [{"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}] * STAGES

RAMP_SOURCES = r"^VINP INPS 0 pwl\(.*\)\nVINN INNS 0 pwl\(.*\)$"
RAMP_TITLE = r"^\* whole converter, ramp conversions \d+ to \d+$"


def sine_value(sample):
    """Differential input of one sample of the record, in V."""
    return AMPLITUDE * math.sin(2 * math.pi * BIN * sample / CONVERSIONS + PHASE)


def sample_time_ns(warmup, index):
    """Nominal instant of a chunk's index-th recorded sample: the fall of P1
    in its period. The converter samples at a fixed delay after it, the same
    in every chunk."""
    return adc_ramp.fall(warmup + index)


def sine_sources(first, warmup):
    """Input sources of a chunk whose first recorded sample is sample first of
    the record. Each side is one SIN source, so the input is one smooth sine
    through the warm-up and the chunk, and the chunks' samples join into one
    coherent record."""
    start = sample_time_ns(warmup, 0) - first * adc_ramp.PERIOD_NS
    degrees = math.degrees(PHASE - 2 * math.pi * FREQUENCY_HZ * start * 1e-9) % 360
    return "\n".join(f"V{node[:3]} {node} 0 sin({adc_ramp.VCM} {sign * AMPLITUDE / 2:.7f} "
                     f"{FREQUENCY_HZ:.9g} 0 0 {degrees:.7f})" for node, sign in (("INPS", 1), ("INNS", -1)))


def sine_deck(env, first, count, warmup, state):
    """The ramp's deck for one chunk with the sine in place of the ramp. Only
    the sources and the title change, so that both decks hold the same
    circuit, controls, saves and measures."""
    text, outputs, saves = adc_ramp.ramp_deck(env, list(range(first, first + count)), warmup, state)
    text, sources = re.subn(RAMP_SOURCES, lambda _: sine_sources(first, warmup), text, flags=re.M)
    text, titles = re.subn(RAMP_TITLE, f"* whole converter, sine samples {first} to {first + count - 1}",
                           text, flags=re.M)
    if sources != 1 or titles != 1:
        raise adc_ramp.BenchError(f"ramp deck: found {sources} pair(s) of input sources and {titles} title(s), "
                                  "expected one of each")
    return text, outputs, saves


# WHOLE CONVERTER

def convert(env, folder, state):
    """Both chunks at once, joined into one record in sample order."""
    decks, layout, first = {}, {}, 0
    for index, (count, warmup) in enumerate(zip(adc_ramp.CHUNKS, WARMUPS)):
        name = f"sine_{index}"
        decks[name], outputs, saves = sine_deck(env, first, count, warmup, state)
        layout[name] = (count, warmup, outputs, saves)
        first += count
    if first != CONVERSIONS:
        raise adc_ramp.BenchError(f"chunks hold {first} samples, not {CONVERSIONS}")
    runs, cpu = adc_ramp.run_ngspice(folder, decks, 3 * 3600)
    power = np.mean([adc_ramp.figures(runs[name], ["power_w"])["power_w"] for name in decks])
    parts = [adc_ramp.read_chunk(env, folder, name, *layout[name]) for name in decks]
    joined = {key: np.concatenate([part[key] for part in parts]) for key in ("vin", "vref")}
    for key in ("codes", "flash"):
        joined[key] = np.vstack([part[key] for part in parts])
    for key in ("residues", "modes"):
        joined[key] = [np.concatenate([part[key][k] for part in parts]) for k in range(STAGES)]
    joined["power"] = power
    joined["cpu"] = cpu
    return joined


def stage_errors(result, per_stage, vref):
    """Each stage against its own coefficients, referred to the input, in LSB,
    and the delay of stage 1's sampled input behind v(INP) in ps. Stage 1 is
    held to the best sine through the input that its residue and coefficients
    give, not to v(INP) at the sampling instant, because its sampling network
    delays a 19 MHz input by enough to put tens of LSB between the two."""
    first = per_stage[0]
    residue, code = result["residues"][0], result["codes"][:, 0]
    rebuilt = (residue + first["alpha3"] * residue**3 + first["alpha1"] * code) / first["g"]
    held = spectrum.fit_sine(rebuilt, BIN, CONVERSIONS)
    taken = spectrum.fit_sine(result["vin"] / vref, BIN, CONVERSIONS)
    lag = (taken["phase"] - held["phase"] + math.pi) % (2 * math.pi) - math.pi

    gain, errors = 1.0, []
    inputs = [held["fitted"]] + result["residues"][:-1]
    for k in range(STAGES):
        error = pipeline.stage_error_lsb(inputs[k], result["residues"][k], result["codes"][:, k], per_stage[k], gain)
        errors.append(float(np.max(np.abs(error))))
        gain *= per_stage[k]["g"]
    return errors, lag / (2 * math.pi * FREQUENCY_HZ) * 1e12


def save(folder, result, words, raw):
    columns = np.column_stack([np.arange(CONVERSIONS), result["vin"], result["codes"], result["flash"], words, raw]
                              + result["residues"] + result["modes"])
    header = ("sample vin d1 d2 d3 d4 d5 d6 d7 f0 f1 f2 word raw_word "
              + " ".join(f"r{k}" for k in range(1, STAGES + 1)) + " "
              + " ".join(f"cm{k}" for k in range(1, STAGES + 1)))
    np.savetxt(folder / "sine_result.txt", columns, fmt="%.7g", header=header)


def run():
    env = adc_ramp.environment()
    if os.environ.get(adc_ramp.SEED_VARIABLE):
        raise adc_ramp.BenchError(f"the sine runs without a mismatch draw; unset {adc_ramp.SEED_VARIABLE}")
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")

    fitted, per_stage, state, fit_vref, largest, fit_cpu = adc_ramp.fit_stages(env, folder)
    for cell, fit in fitted.items():
        for key in ("g", "alpha1", "alpha3"):
            print(f"{cell}_{key} = {fit[key]:.6f}")
    print(f"fit_residue_max_vref = {largest:.4f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}", flush=True)

    result = convert(env, folder, state)
    vref = float(np.mean(result["vref"]))
    last = pipeline.flash_residue(result["flash"])
    words = pipeline.dout(pipeline.correct(result["codes"], last, per_stage))
    raw = pipeline.dout(pipeline.correct(result["codes"], last, IDEAL))
    save(folder, result, words, raw)

    corrected = spectrum.analyse(words, BIN, CONVERSIONS, FULL_SCALE_WORDS)
    uncorrected = spectrum.analyse(raw, BIN, CONVERSIONS, FULL_SCALE_WORDS)
    sampled = spectrum.analyse(result["vin"] / vref * FULL_SCALE_WORDS, BIN, CONVERSIONS, FULL_SCALE_WORDS)
    errors, lag_ps = stage_errors(result, per_stage, vref)

    print(f"sine_frequency_mhz = {FREQUENCY_HZ / 1e6:.4f}")
    print(f"sine_input_dbfs = {sampled['dbfs']:.3f}")
    print(f"sine_input_sndr_db = {sampled['sndr_db']:.2f}")
    print(f"sine_level_dbfs = {corrected['dbfs']:.3f}")
    print(f"sine_sndr_db = {corrected['sndr_db']:.2f}")
    print(f"sine_sfdr_db = {corrected['sfdr_db']:.2f}")
    print(f"sine_spur_bin = {corrected['spur_bin']}")
    print(f"sine_snr_db = {corrected['snr_db']:.2f}")
    print(f"sine_thd_db = {corrected['thd_db']:.2f}")
    print(f"sine_sndr_raw_db = {uncorrected['sndr_db']:.2f}")
    print(f"sine_sfdr_raw_db = {uncorrected['sfdr_db']:.2f}")
    print(f"sine_spur_raw_bin = {uncorrected['spur_bin']}")
    print(f"sine_stage1_lag_ps = {lag_ps:.0f}")
    for k, value in enumerate(errors, start=1):
        print(f"sine_stage{k}_error_lsb = {value:.3f}")
    for k, mode in enumerate(result["modes"], start=1):
        print(f"sine_cm_r{k}_mv = {1e3 * np.mean(mode):.1f}")
    print(f"vref_shift_mv = {1e3 * (vref - fit_vref):.3f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"sine_cpu_s = {result['cpu']:.1f}")
    print(f"cpu_s = {fit_cpu + result['cpu']:.1f}")


def main():
    try:
        run()
    except (adc_ramp.BenchError, pipeline.InputError) as error:
        print(f"adc_sine: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
