#!/usr/bin/env python3
import argparse
import json
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_sim
import pipeline
import spectrum

STAGES = model_sim.STAGES
DESIGN_THRESHOLDS = [(-0.25, 0.25)] * STAGES
DESIGN_FLASH = (-0.5, 0.0, 0.5)
SEED = 1


class BenchError(RuntimeError):
    pass


# MODEL FROM THE BLOCK FIGURES

def stage_coefficients(blocks):
    """g, alpha1, alpha3 and c of stages 1 to 7 from the block fit; stages 3
    to 7 take their own fit where the blocks give one, the stage-3 cell's
    otherwise."""
    stages = []
    for k in range(1, STAGES + 1):
        name = f"stage{k}" if f"stage{k}" in blocks["stages"] else "stage3"
        try:
            cell = blocks["stages"][name]
            stages.append({key: float(cell[key]) for key in ("g", "alpha1", "alpha3", "c")})
        except KeyError as error:
            raise BenchError(f"block figures: {name} has no {error}") from None
    return stages


def noise_sigmas(blocks, on=True):
    """Input-referred noise of every stage and the flash, in Vref. Stage 1's
    is the estimate from .noise and kT/C; the half-scale stage 2 and the
    quarter-scale cells carry kT/C on half and a quarter of its capacitance."""
    if not on:
        return [0.0] * (STAGES + 1)
    first = float(blocks["noise_in_uv"]) * 1e-6 / float(blocks["vref_v"])
    return [first, first * math.sqrt(2)] + [2 * first] * (STAGES - 1)


def model_parameters(blocks, thresholds=True, noise=True, cubic=True):
    """The model's parameter file at this corner. The switches remove the
    measured thresholds, the noise or the cubic terms, for the budget runs."""
    stages = stage_coefficients(blocks)
    if not cubic:
        stages = [dict(stage, alpha3=0.0) for stage in stages]
    if thresholds:
        try:
            steps = [tuple(blocks["thresholds"][f"stage{k}"]) for k in range(1, STAGES + 1)]
            flash = tuple(blocks["thresholds"]["flash"])
        except KeyError as error:
            raise BenchError(f"block figures: no threshold {error}") from None
    else:
        steps, flash = DESIGN_THRESHOLDS, DESIGN_FLASH
    ladder = {"gain": float(blocks["level_gain"]), "offset": float(blocks["level_offset_vref"]),
              "hold": float(blocks["level_hold"])}
    text = model_sim.parameter_text(float(blocks["vref_v"]), stages, steps, flash,
                                    noise_sigmas(blocks, noise), ladder, seed=SEED)
    return text, stages


# RUNS OF THE MODEL

# name: model switches (thresholds, noise, cubic) and the testbench mode.
# 'cal' runs the engine's calibration, 'truth' loads the block coefficients,
# 'none' keeps the engine's ideal reset values.
RUNS = {
    "calibrated": ((True, True, True), "cal"),
    "uncalibrated": ((True, True, True), "none"),
    "static": ((True, True, True), "truth"),
    "quantisation": ((False, False, False), "truth"),
    "noise": ((False, True, False), "truth"),
    "distortion": ((False, True, True), "truth"),
}


def run_model(blocks, folder):
    binary = model_sim.compile_bench(folder)
    vref = float(blocks["vref_v"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for name, ((thresholds, noise, cubic), mode) in RUNS.items():
            text, _ = model_parameters(blocks, thresholds, noise, cubic)
            jobs[name] = pool.submit(model_sim.run_case, binary, folder, name, text,
                                     [f"+mode={mode}", "+input=sine", "+limit=20000"])
        results = {name: job.result() for name, job in jobs.items()}
    spectra = {}
    for name, (log, record) in results.items():
        if log.get("unknown_outputs", 1) != 0:
            raise BenchError(f"{name}: the engine had unknown outputs")
        spectra[name] = spectrum.analyse(model_sim.words_of(record), model_sim.BIN, model_sim.POINTS,
                                         model_sim.FULL_SCALE)
    log, record = results["calibrated"]
    if log.get("calibration_unfinished") or not log.get("conversions", 0) > 0:
        raise BenchError("the engine did not finish its calibration")
    engine = model_sim.coefficients_of(log)
    mismatches = model_sim.word_mismatches(record, engine)
    if mismatches:
        raise BenchError(f"{mismatches} words of the engine differ from tools/pipeline.py")
    return spectra, engine, log, vref


def budget(spectra, vref):
    """Each error term as rms mV at the input: the difference in error power
    between runs that add one effect at a time."""
    power = {name: model_sim.error_mv(result["sndr_db"], vref) ** 2 for name, result in spectra.items()}

    def term(more, less):
        difference = power[more] - power[less]
        return math.copysign(math.sqrt(abs(difference)), difference)

    return {"quantisation_mv": math.sqrt(power["quantisation"]),
            "noise_mv": term("noise", "quantisation"),
            "distortion_mv": term("distortion", "noise"),
            "thresholds_mv": term("static", "distortion"),
            "calibration_mv": term("calibrated", "static"),
            "total_mv": math.sqrt(power["calibrated"])}


# BENCH

def print_blocks(blocks):
    for k, stage in enumerate(stage_coefficients(blocks), start=1):
        for key in ("g", "alpha1", "alpha3", "c"):
            print(f"block_stage{k}_{key} = {stage[key]:.6f}")
    for k in range(1, STAGES + 1):
        low, high = blocks["thresholds"][f"stage{k}"]
        print(f"threshold_stage{k}_low_vref = {low:.4f}")
        print(f"threshold_stage{k}_high_vref = {high:.4f}")
    for i, value in enumerate(blocks["thresholds"]["flash"]):
        print(f"threshold_flash{i}_vref = {value:.4f}")
    for k, value in enumerate(blocks["cm_mv"], start=1):
        print(f"cm_r{k}_mv = {value:.1f}")
    for key in ("noise_amp_uv", "noise_ktc_uv", "noise_in_uv"):
        print(f"{key} = {float(blocks[key]):.1f}")
    print(f"level_hold = {float(blocks['level_hold']):.6f}")
    print(f"g_selfmeasured = {float(blocks['g_selfmeasured']):.6f}")
    simulated = blocks.get("simulated_ns", {})
    for name, value in simulated.items():
        print(f"block_simulated_ns_{name} = {float(value):.1f}")
    print(f"block_simulated_ns = {sum(float(value) for value in simulated.values()):.1f}")


def main():
    parser = argparse.ArgumentParser(description="the model bench: block simulations, then the model with the engine")
    parser.add_argument("--blocks", help="block figures saved by an earlier run (model_blocks.json), "
                                         "in place of the block simulations")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    if args.blocks:
        try:
            blocks = json.loads(Path(args.blocks).read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"{args.blocks}: {error}") from None
    else:
        import adc_ramp
        import model_blocks
        blocks = model_blocks.measure(adc_ramp.environment(), folder)
        (folder / "model_blocks.json").write_text(json.dumps(blocks, indent=1))
    # model_blocks keeps each group's CPU seconds and their total
    cpu = blocks.get("cpu_s", 0.0)
    blocks_cpu = float(cpu["total"]) if isinstance(cpu, dict) else float(cpu)
    print_blocks(blocks)
    print("noise: an estimate from .noise of the stage-1 amplifier and kT/C; ngspice has no periodic noise analysis")

    spectra, engine, log, vref = run_model(blocks, folder)
    for k, coefficient in enumerate(engine, start=1):
        print(f"engine_stage{k}_g = {coefficient['g']:.6f}")
        print(f"engine_stage{k}_alpha1 = {coefficient['alpha1']:.6f}")
    for k in (1, 2):
        print(f"engine_stage{k}_alpha3 = {engine[k - 1]['alpha3']:.6f}")
    print(f"engine_conversions = {log['conversions']:.0f}")
    for name, key in (("calibrated", "cal"), ("uncalibrated", "uncal")):
        print(f"sndr_{key}_db = {spectra[name]['sndr_db']:.2f}")
        print(f"sfdr_{key}_db = {spectra[name]['sfdr_db']:.2f}")
    print(f"sfdr_cal_spur_bin = {spectra['calibrated']['spur_bin']}")
    print(f"signal_dbfs = {spectra['calibrated']['dbfs']:.2f}")
    print(f"sndr_static_db = {spectra['static']['sndr_db']:.2f}")
    print(f"sndr_quant_db = {spectra['quantisation']['sndr_db']:.2f}")
    for name, value in budget(spectra, vref).items():
        print(f"{name} = {value:.4f}")

    g_model = stage_coefficients(blocks)[0]["g"]
    g_transistors = float(blocks["g_selfmeasured"])
    print(f"g_model = {g_model:.6f}")
    print(f"g_err_pct = {100 * abs(g_model - g_transistors) / g_transistors:.4f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"block_cpu_s = {blocks_cpu:.1f}")
    print(f"cpu_s = {model_cpu if args.blocks else max(model_cpu, blocks_cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_sim.SimulationError, pipeline.InputError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
