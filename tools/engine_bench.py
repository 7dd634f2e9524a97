#!/usr/bin/env python3
import json
import os
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_sim
import pipeline
import spectrum

ROOT = Path(__file__).resolve().parents[1]
STAGES = model_sim.STAGES
BASE = ROOT / "tests/cases/model_tt.json"
CONVERSION_LIMIT = 16384
# Comparator offset sigma drawn into every threshold: the comparator_offset
# figure at tt, 6.44 mV, in units of Vref
OFFSET_SIGMA = 6.44e-3 / 0.4
# Capacitor matching drawn into each of stages 3 to 7, so that the five
# copies of the stage-3 cell differ (about 0.3% on g and alpha1)
CELL_SPREAD = 0.003
SNDR_LOSS_DB = 0.5           # calibrated against the true coefficients, at most
SANE_PCT = 2.0               # alpha1 and g of stages 1 to 4, failure beyond
SANE_LATE_PCT = 10.0         # stages 5 to 7
R5_SHIFT = 0.2               # 80 mV of stage-1 threshold, in Vref
R5_EXTRA_LSB = 0.25
SEEDS = 20                   # noise, offset and capacitor draws judged by the rows


class BenchError(RuntimeError):
    pass


class Case:
    def __init__(self, name, seed, judged=True, dither=1, fine=1, noise=True, offsets=False, mode="cal",
                 threshold_shift=0.0, stimulus="sine"):
        self.name, self.seed, self.judged = name, seed, judged
        self.dither, self.fine, self.noise, self.offsets = dither, fine, noise, offsets
        self.mode, self.threshold_shift, self.stimulus = mode, threshold_shift, stimulus


# The rows judge twenty noise and offset draws and the planted stage offsets,
# whose SNDR and coefficients are also checked for gross failure. The other
# cases show what the shift dither, the fine gear and the model's noise each
# bring, and the redundancy against stage-1 thresholds 80 mV off; every case
# is checked for unknown outputs and for its words against tools/.
CASES = [Case(f"seed{seed}", seed) for seed in range(1, SEEDS + 1)] + [
    Case("offsets", 1, offsets=True),
    Case("no_shift", 1, judged=False, dither=0),
    Case("coarse_only", 1, judged=False, fine=0),
    Case("no_noise", 1, judged=False, noise=False),
    Case("thresholds_nominal", 1, judged=False, mode="truth", stimulus="ramp"),
    Case("thresholds_early", 1, judged=False, mode="truth", stimulus="ramp", threshold_shift=-R5_SHIFT),
    Case("thresholds_late", 1, judged=False, mode="truth", stimulus="ramp", threshold_shift=R5_SHIFT),
]


def base_parameters(path):
    """Stage coefficients, noise and ladder of the model at the typical
    corner, as the model bench's block simulations gave them."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    for key in ("stages", "noise_in_uv", "vref_v", "level_gain", "level_offset_vref", "level_hold"):
        if key not in data:
            raise BenchError(f"{path}: no {key}")
    return data


def case_parameters(base, case):
    """Parameter file and true coefficients of one case: the block fit's
    coefficients, stages 3 to 7 each drawn about the stage-3 cell's, and the
    design thresholds with drawn offsets."""
    rng = np.random.default_rng(case.seed)
    vref = base["vref_v"]
    sigma1 = base["noise_in_uv"] * 1e-6 / vref if case.noise else 0.0
    flash = [nominal + rng.normal(0, OFFSET_SIGMA) for nominal in (-0.5, 0.0, 0.5)]
    stages, thresholds = [], []
    for k in range(1, STAGES + 1):
        cell = dict(base["stages"][f"stage{min(k, 3)}"])
        if k >= 3:
            spread = rng.normal(0, CELL_SPREAD, 2)
            cell["alpha1"] *= 1 + spread[0]
            cell["g"] *= (1 + spread[0]) * (1 + spread[1])
        stages.append(cell)
        low, high = -0.25 + rng.normal(0, OFFSET_SIGMA), 0.25 + rng.normal(0, OFFSET_SIGMA)
        if k == 1:
            low, high = low - case.threshold_shift, high + case.threshold_shift
        thresholds.append((low, high))
    # kT/C sets the input-referred noise of the half and quarter stages
    sigma = [sigma1, sigma1 * np.sqrt(2)] + [2 * sigma1] * 6
    offsets = None
    if case.offsets:
        offsets = [(3e-3 / vref, 5e-3 / vref)] * 2 + [(0.0, 0.0)] * 5
    ladder = {"gain": base["level_gain"], "offset": base["level_offset_vref"], "hold": base["level_hold"]}
    text = model_sim.parameter_text(vref, stages, thresholds, flash, sigma, ladder, offsets, case.seed)
    return text, stages


def error_pct(value, truth):
    return 100.0 * abs(value - truth) / abs(truth)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="engine_"))
    folder.mkdir(parents=True, exist_ok=True)
    base = base_parameters(BASE)
    binary = model_sim.compile_bench(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for case in CASES:
            parameters, truth = case_parameters(base, case)
            options = [f"+mode={case.mode}", f"+input={case.stimulus}", f"+dither={case.dither}",
                       f"+fine={case.fine}", f"+limit={CONVERSION_LIMIT + 1000}", "+trace=trace.txt"]
            jobs[case.name] = (truth, pool.submit(model_sim.run_case, binary, folder, case.name, parameters, options))
            if case.mode == "cal":
                jobs[case.name + "_truth"] = (truth, pool.submit(
                    model_sim.run_case, binary, folder, case.name + "_truth", parameters,
                    ["+mode=truth", f"+input={case.stimulus}"]))
        results = {name: (truth, job.result()) for name, (truth, job) in jobs.items()}

    failures, figures = [], {}
    worst = {"alpha1": 0.0, "g": 0.0, "alpha3": 0.0, "conversions": 0}
    for case in CASES:
        truth, (log, record) = results[case.name]
        if log.get("unknown_outputs", 1) != 0:
            failures.append(f"{case.name}: {log.get('unknown_outputs')} unknown outputs")
        if case.mode != "cal":
            continue
        engine = model_sim.coefficients_of(log)
        conversions = int(log.get("conversions", 0))
        if log.get("calibration_unfinished") or not 0 < conversions <= CONVERSION_LIMIT:
            failures.append(f"{case.name}: calibration took {conversions} conversions")
        try:
            mismatches = model_sim.word_mismatches(record, engine)
            if mismatches:
                failures.append(f"{case.name}: {mismatches} words differ from tools/pipeline.py")
        except pipeline.InputError as error:
            failures.append(f"{case.name}: the engine's coefficients cannot correct a word ({error})")
        cal = spectrum.analyse(model_sim.words_of(record), model_sim.BIN, model_sim.POINTS, model_sim.FULL_SCALE)
        best_record = results[case.name + "_truth"][1][1]
        best = spectrum.analyse(model_sim.words_of(best_record), model_sim.BIN, model_sim.POINTS,
                                model_sim.FULL_SCALE)
        if case.judged and cal["sndr_db"] < best["sndr_db"] - SNDR_LOSS_DB:
            failures.append(f"{case.name}: SNDR {cal['sndr_db']:.2f} dB against {best['sndr_db']:.2f} dB "
                            "with the true coefficients")
        errors = {key: [error_pct(engine[k][key], truth[k][key]) for k in range(STAGES)]
                  for key in ("alpha1", "g")}
        errors["alpha3"] = [error_pct(engine[k]["alpha3"], truth[k]["alpha3"]) for k in range(2)]
        # alpha3 has no bound of its own here: the SNDR against the true coefficients shows a gross one
        sane = (max(max(errors[key][:4]) for key in ("alpha1", "g")) <= SANE_PCT
                and max(max(errors[key][4:]) for key in ("alpha1", "g")) <= SANE_LATE_PCT)
        if case.judged and not sane:
            failures.append(f"{case.name}: a coefficient is off by more than its sanity bound")
        for k in range(STAGES):
            line = f"{case.name} stage{k + 1}: alpha1 {errors['alpha1'][k]:.3f}%, g {errors['g'][k]:.3f}%"
            if k < 2:
                line += f", alpha3 {errors['alpha3'][k]:.2f}%"
            print(line)
        print(f"{case.name}: SNDR {cal['sndr_db']:.2f} dB calibrated, {best['sndr_db']:.2f} dB with the "
              f"true coefficients, {conversions} conversions")
        figures[f"{case.name}_sndr_db"] = cal["sndr_db"]
        figures[f"{case.name}_sndr_truth_db"] = best["sndr_db"]
        for key in ("alpha1", "g", "alpha3"):
            figures[f"{case.name}_{key}_err_pct"] = max(errors[key])
        if case.judged:
            for key in ("alpha1", "g", "alpha3"):
                worst[key] = max(worst[key], max(errors[key]))
            for k in range(STAGES):
                for key in ("alpha1", "g"):
                    name = f"stage{k + 1}_{key}_err_pct"
                    figures[name] = max(figures.get(name, 0.0), errors[key][k])
            for k in range(2):
                name = f"stage{k + 1}_alpha3_err_pct"
                figures[name] = max(figures.get(name, 0.0), errors["alpha3"][k])
            worst["conversions"] = max(worst["conversions"], conversions)

    # stage-1 thresholds 80 mV early and late, against nominal ones
    nominal = model_sim.ramp_error_lsb(results["thresholds_nominal"][1][1], base["vref_v"])
    figures["thresholds_nominal_err_lsb"] = nominal
    for name in ("thresholds_early", "thresholds_late"):
        log, record = results[name][1]
        largest = log.get("residue_max", float("inf"))
        figures[f"{name}_residue_max_vref"] = largest
        if not largest < 1.0:
            failures.append(f"{name}: a residue reached {largest} Vref")
        extra = model_sim.ramp_error_lsb(record, base["vref_v"]) - nominal
        figures[f"{name}_extra_lsb"] = extra
        if extra > R5_EXTRA_LSB:
            failures.append(f"{name}: the ramp errs {extra:.2f} LSB more than with nominal thresholds")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in failures:
        print(f"failure: {line}")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.4f}")
    print(f"failures = {len(failures)}")
    print(f"conversions = {worst['conversions']}")
    print(f"alpha1_err_pct = {worst['alpha1']:.4f}")
    print(f"g_err_pct = {worst['g']:.4f}")
    print(f"alpha3_err_pct = {worst['alpha3']:.3f}")
    print(f"cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_sim.SimulationError, pipeline.InputError, subprocess.TimeoutExpired) as error:
        print(f"engine: {error}", file=sys.stderr)
        sys.exit(1)
