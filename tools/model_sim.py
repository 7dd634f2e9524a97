import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import pipeline

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["model/crest_params.sv", "model/crest_ladder.sv", "model/crest_stage.sv",
         "model/crest_flash.sv", "model/crest_adc_model.sv"]
RTL = ["rtl/crest_lines.sv", "rtl/crest_correct.sv", "rtl/crest_sequencer.sv",
       "rtl/crest_estimator.sv", "rtl/crest_cal.sv"]
BENCH = ["tb/engine_tb.sv"]
STAGES = 7
POINTS, BIN = 4096, 1949         # 19.03 MHz at 40 MS/s
LATENCY = 7                      # aligned word to DOUT, in periods, as the testbench records them
INPUT_LAG = LATENCY + 5          # sampled input to DOUT
FULL_SCALE = 1024                # DOUT of a full-scale peak
# Inputs of the transfer that the model's stages are matched on: 0.9 of full
# scale each way, with decisions at the design thresholds
TRANSFER_INPUTS = np.linspace(-0.9, 0.9, 41)
MATCH_TURNS = 30


class SimulationError(RuntimeError):
    pass


# STAGE PARAMETERS

def stage_residue(stage_input, decision, gamma1, gamma3, eps, vr_offset):
    """Equation (1) of "A Calibration Technique for Pipelined ADCs Using
    Self-Measurement and Histogram-Based Test Methods", section II, in units
    of Vref, with an offset of Vr."""
    vr = (2 + eps) * stage_input - (1 + eps) * decision + vr_offset
    return gamma1 * vr + gamma3 * vr**3


def equation1(g, alpha1, alpha3, c):
    """gamma1, gamma3, eps and the offset of Vr of a stage whose transfer,
    fitted to equation (4) as the block fit does it, gives g, alpha1, alpha3
    and c. Equation (3) is the first guess; the inverse that it assumes drops
    the fifth order, which moves a fitted alpha3 by about 3%, so the guess is
    corrected until the fit returns the block's figures."""
    target = np.array([g, alpha1, alpha3, c], dtype=float)
    if not np.all(np.isfinite(target)) or not g > alpha1 > 0:
        raise pipeline.InputError(f"stage coefficients g {g}, alpha1 {alpha1} cannot make a stage")
    decisions = (TRANSFER_INPUTS > 0.25).astype(float) + (TRANSFER_INPUTS > -0.25) - 1
    aim = target.copy()
    for _ in range(MATCH_TURNS):
        gamma1 = aim[0] - aim[1]
        eps = aim[1] / gamma1 - 1
        gamma3 = -aim[2] * gamma1**3
        vr_offset = -aim[3] / gamma1
        residue = stage_residue(TRANSFER_INPUTS, decisions, gamma1, gamma3, eps, vr_offset)
        fit = pipeline.fit_transfer(TRANSFER_INPUTS, residue, decisions, cubic=True)
        miss = target - np.array([fit["g"], fit["alpha1"], fit["alpha3"], fit["c"]])
        if np.max(np.abs(miss)) < 1e-10:
            return {"gamma1": gamma1, "gamma3": gamma3, "eps": eps, "vr_offset": vr_offset}
        aim = aim + miss
    raise pipeline.InputError(f"no equation (1) stage matches g {g}, alpha1 {alpha1}, alpha3 {alpha3}")


def parameter_text(vref, stages, thresholds, flash, sigma, ladder, offsets=None, seed=1):
    """The model's parameter file. stages: seven dicts of g, alpha1, alpha3
    and c; thresholds: seven (low, high) pairs; flash: three thresholds; sigma:
    seven input-referred noise figures and the flash's, in Vref; ladder: gain,
    offset and hold. offsets: seven (input, residue) pairs, planted."""
    lines = [f"vref {vref:.6f}", "clip 1.25",
             f"ladder.gain {ladder['gain']:.7f}", f"ladder.offset {ladder['offset']:.7f}",
             f"ladder.hold {ladder['hold']:.6g}", f"flash.sigma {sigma[STAGES]:.6g}",
             f"flash.seed {1000 * seed + 8}"]
    lines += [f"flash.t{i} {value:.6f}" for i, value in enumerate(flash)]
    for k in range(STAGES):
        stage = stages[k]
        shape = equation1(stage["g"], stage["alpha1"], stage["alpha3"], stage.get("c", 0.0))
        inner, outer = offsets[k] if offsets else (0.0, 0.0)
        name = f"stage{k + 1}"
        lines += [f"{name}.g {stage['g']:.7f}", f"{name}.alpha1 {stage['alpha1']:.7f}",
                  f"{name}.alpha3 {stage['alpha3']:.7f}"]
        lines += [f"{name}.{key} {value:.9g}" for key, value in shape.items()]
        lines += [f"{name}.th_low {thresholds[k][0]:.6f}", f"{name}.th_high {thresholds[k][1]:.6f}",
                  f"{name}.in_offset {inner:.6f}", f"{name}.res_offset {outer:.6f}",
                  f"{name}.sigma {sigma[k]:.6g}", f"{name}.seed {1000 * seed + k + 1}"]
    return "\n".join(lines) + "\n"


# SIMULATION

def compile_bench(folder, sources=MODEL + RTL + BENCH, name="engine_tb"):
    """Icarus build of the testbench, the engine and the model."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not installed")
    binary = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    # Icarus says 'sorry' for every constant part-select in an always_comb
    # and widens the sensitivity; that is no error.
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if line.strip() and "constant selects" not in line]
    if result.returncode != 0 or any("error" in line.lower() for line in lines):
        raise SimulationError("iverilog failed:\n" + "\n".join(lines))
    return binary


def run_case(binary, folder, name, parameters, options):
    """One run of the testbench in its own folder. Returns what it printed
    as figures and its record."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "params.txt").write_text(parameters)
    command = ["vvp", "-n", str(binary), "+params=params.txt", "+record=record.txt"] + options
    result = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=3600)
    text = result.stdout + result.stderr
    (run / "run.log").write_text(text)
    if result.returncode != 0 or "$finish" not in text or "FATAL" in text:
        raise SimulationError(f"{name}: the testbench failed, see {run / 'run.log'}")
    return read_log(run / "run.log"), read_record(run / "record.txt")


def read_log(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}: cannot read '{line.strip()}'") from None
    return values


def read_record(path):
    """Columns of the testbench's record: input in volts, aligned codes, flash
    count and shift, and DOUT of the word LATENCY lines earlier."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 11 or data.shape[0] < POINTS + INPUT_LAG:
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return {"vin": data[:, 0], "codes": data[:, 1:8].astype(int), "count": data[:, 8].astype(int),
            "shift": data[:, 9].astype(int), "dout": data[:, 10].astype(int)}


def coefficients_of(log):
    """The engine's coefficients as the testbench read them from its registers."""
    try:
        return [{"g": log[f"stage{k}_g"], "alpha1": log[f"stage{k}_alpha1"],
                 "alpha3": log.get(f"stage{k}_alpha3", 0.0)} for k in range(1, STAGES + 1)]
    except KeyError as error:
        raise SimulationError(f"the testbench printed no {error}") from None


def words_of(record):
    """The POINTS output words, each paired with the aligned word it came from."""
    return record["dout"][LATENCY:LATENCY + POINTS]


def word_mismatches(record, coefficients):
    """Words of the RTL that differ from the same correction in tools/pipeline.py."""
    expected = pipeline.engine_words(record["codes"][:POINTS], record["count"][:POINTS],
                                     record["shift"][:POINTS], coefficients)
    return int(np.sum(expected != words_of(record)))


def ramp_error_lsb(record, vref):
    """Largest error of the words against the input, in 9-bit LSB."""
    ideal = record["vin"][:POINTS] / vref * FULL_SCALE
    return float(np.max(np.abs(record["dout"][INPUT_LAG:INPUT_LAG + POINTS] - ideal))) / 4


def error_mv(sndr_db, vref, dbfs=-1.0):
    """RMS error at the input that a sine at dbfs with this SNDR carries."""
    signal = vref * 10 ** (dbfs / 20) / math.sqrt(2)
    return 1e3 * signal / 10 ** (sndr_db / 20)


# THE ENGINE'S CORRECTION ALONE

def rtl_words(folder, codes, flash_bits, coefficients):
    """Output words of the engine's RTL in Icarus, for decisions fed to its
    inputs with the macro's timing and coefficients loaded through its
    registers."""
    codes = np.asarray(codes, dtype=int)
    flash_bits = np.asarray(flash_bits, dtype=int)
    if codes.ndim != 2 or codes.shape[1] != STAGES or flash_bits.shape != (codes.shape[0], 3):
        raise pipeline.InputError("one row of seven codes and three flash bits a conversion")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(folder, ["model/crest_params.sv"] + RTL + ["tb/correct_tb.sv"], "correct_tb")
    np.savetxt(folder / "codes.txt", np.column_stack([codes, flash_bits]), fmt="%d")
    lines = []
    for k, c in enumerate(coefficients, start=1):
        lines += [f"stage{k}.g {c['g']:.9f}", f"stage{k}.alpha1 {c['alpha1']:.9f}",
                  f"stage{k}.alpha3 {c.get('alpha3', 0.0):.9f}"]
    (folder / "coefficients.txt").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), "+codes=codes.txt", "+params=coefficients.txt",
                             "+words=words.txt"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise SimulationError(f"the correction testbench failed, see {folder / 'run.log'}")
    words = np.loadtxt(folder / "words.txt", dtype=int, ndmin=1)
    if words.size != codes.shape[0]:
        raise SimulationError(f"the correction testbench gave {words.size} words for {codes.shape[0]} conversions")
    return words
