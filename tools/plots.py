#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import pipeline  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def self_measurement(run, out):
    data = np.loadtxt(run / "fit_stage1_points.txt")
    level, residue, zero, taken = data[:, 0], data[:, 1], data[:, 2] > 0.5, data[:, 3]
    fit = pipeline.fit_stage(level[zero], residue[zero], level[~zero], residue[~zero], cubic=True,
                             input_dac=taken[zero], input_both=taken[~zero])
    grid = np.linspace(-1, 1, 101)
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.plot(level[zero], residue[zero], "o", label="zero input, level on the sub-DAC")
    axis.plot(level[~zero], residue[~zero], "s", label="level on both paths")
    axis.plot(grid, -fit["alpha1"] * grid, "-", lw=0.8, color="grey")
    axis.plot(grid, (fit["g"] - fit["alpha1"]) * grid, "-", lw=0.8, color="grey")
    axis.set_xlabel("level D_cal (Vref)")
    axis.set_ylabel("stage-1 residue D_res (Vref)")
    axis.set_title(f"Stage 1: g = {fit['g']:.4f}, alpha1 = {fit['alpha1']:.4f}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "self_measurement_stage1.png")


def ramp_error(run, out):
    with open(run / "ramp_result.txt") as handle:
        names = handle.readline().lstrip("# ").split()
    data = np.loadtxt(run / "ramp_result.txt")
    vin, error = data[:, names.index("vin")], data[:, names.index("error_lsb")]
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.plot(vin * 1e3, error, ".-", lw=0.6)
    axis.axhline(3, color="red", lw=0.8)
    axis.axhline(-3, color="red", lw=0.8)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("error of the corrected word (LSB)")
    axis.set_title("Whole transistor converter, 128-step ramp", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "ramp_error.png")


if __name__ == "__main__":
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_dir():
        sys.exit("usage: plots.py RUN_FOLDER (the adc_ramp run folder of signoff sim)")
    run = Path(sys.argv[1])
    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    self_measurement(run, out)
    ramp_error(run, out)
