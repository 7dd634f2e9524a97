#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import model_sim  # noqa: E402
import pipeline  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots"


def figure():
    return plt.subplots(figsize=(5, 3.4), dpi=100)


def finish(fig, axis, name):
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)


def power_db(words, length, full_scale):
    """One-sided bin power in dBFS, DC dropped, no window."""
    values = np.fft.rfft(np.asarray(words, dtype=float)) / length
    power = 2 * np.abs(values) ** 2
    power[0] = np.nan
    return 10 * np.log10(power / (full_scale**2 / 2) + 1e-30)


# ADC_RAMP RUN

def self_measurement(run):
    data = np.loadtxt(run / "fit_stage1_points.txt")
    level, residue, zero, taken = data[:, 0], data[:, 1], data[:, 2] > 0.5, data[:, 3]
    fit = pipeline.fit_stage(level[zero], residue[zero], level[~zero], residue[~zero], cubic=True,
                             input_dac=taken[zero], input_both=taken[~zero])
    grid = np.linspace(-1, 1, 101)
    fig, axis = figure()
    axis.plot(level[zero], residue[zero], "o", label="zero input, level on the sub-DAC")
    axis.plot(level[~zero], residue[~zero], "s", label="level on both paths")
    axis.plot(grid, -fit["alpha1"] * grid, "-", lw=0.8, color="grey")
    axis.plot(grid, (fit["g"] - fit["alpha1"]) * grid, "-", lw=0.8, color="grey")
    axis.set_xlabel("level D_cal (Vref)")
    axis.set_ylabel("stage-1 residue D_res (Vref)")
    axis.set_title(f"Stage 1: g = {fit['g']:.4f}, alpha1 = {fit['alpha1']:.4f}", fontsize=9)
    axis.legend(fontsize=7)
    finish(fig, axis, "self_measurement_stage1.png")


def ramp_error(run):
    with open(run / "ramp_result.txt") as handle:
        names = handle.readline().lstrip("# ").split()
    data = np.loadtxt(run / "ramp_result.txt")
    vin, error = data[:, names.index("vin")], data[:, names.index("error_lsb")]
    fig, axis = figure()
    axis.plot(vin * 1e3, error, ".-", lw=0.6)
    axis.axhline(3, color="red", lw=0.8)
    axis.axhline(-3, color="red", lw=0.8)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("error of the corrected word (LSB)")
    axis.set_title("Whole transistor converter, 128-step ramp", fontsize=9)
    finish(fig, axis, "ramp_error.png")


# MODEL BENCH RUN

def model_spectra(run):
    fig, axis = figure()
    for name, colour in (("uncalibrated", "tab:orange"), ("calibrated", "tab:blue")):
        words = model_sim.words_of(model_sim.read_record(run / name / "record.txt"))
        result = spectrum.analyse(words, model_sim.BIN, model_sim.POINTS, model_sim.FULL_SCALE)
        frequency = np.arange(model_sim.POINTS // 2 + 1) / model_sim.POINTS * 40
        axis.plot(frequency, power_db(words, model_sim.POINTS, model_sim.FULL_SCALE), lw=0.5, color=colour,
                  label=f"{name}: SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_title("Model, 4096 points, 19.03 MHz at -1 dBFS", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    finish(fig, axis, "model_spectrum.png")


# SINE RUN OF ADC_RAMP

def transistor_sine(run):
    with open(run / "sine_result.txt") as handle:
        names = handle.readline().lstrip("# ").split()
    data = np.loadtxt(run / "sine_result.txt")
    length, signal = data.shape[0], 61
    fig, axis = figure()
    for name, colour, label in (("raw_word", "tab:orange", "uncorrected"), ("word", "tab:blue", "corrected")):
        words = data[:, names.index(name)]
        result = spectrum.analyse(words, signal, length, model_sim.FULL_SCALE)
        frequency = np.arange(length // 2 + 1) / length * 40
        axis.plot(frequency, power_db(words, length, model_sim.FULL_SCALE), ".-", lw=0.6, ms=2, color=colour,
                  label=f"{label}: SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-100, 5)
    axis.set_title(f"Transistor converter, {length} points, 19.06 MHz at -1 dBFS", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    finish(fig, axis, "transistor_sine_spectrum.png")


# ENGINE BENCH RUN

def engine_convergence(run):
    data = np.loadtxt(run / "seed1" / "trace.txt", ndmin=2)
    count, stage, step, running = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    fig, axis = figure()
    for k, colour in ((1, "tab:blue"), (2, "tab:green"), (7, "tab:red")):
        for s, marker, label in ((2, "-", "alpha1"), (3, "--", "g - 1")):
            mine = (stage == k) & (step == s)
            offset = 1.0 if s == 3 else 0.0
            axis.plot(count[mine], running[mine] - offset, marker, lw=0.8, color=colour,
                      label=f"stage {k} {label}")
    axis.set_xlabel("conversion")
    axis.set_ylabel("estimate")
    axis.set_title("Engine against the model, seed 1: running alpha1 and g", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    finish(fig, axis, "engine_convergence.png")


KINDS = {"ramp": (self_measurement, ramp_error), "model": (model_spectra,), "sine": (transistor_sine,),
         "engine": (engine_convergence,)}

if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in KINDS or not Path(sys.argv[2]).is_dir():
        sys.exit("usage: plots.py ramp|model|sine|engine RUN_FOLDER (the bench's run folder of signoff sim)")
    OUT.mkdir(parents=True, exist_ok=True)
    for draw in KINDS[sys.argv[1]]:
        draw(Path(sys.argv[2]))
