#!/usr/bin/env python3
import os
import shutil
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import pipeline

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 25.0
HALF_NS = PERIOD_NS / 2
CONVERSIONS = 128
CHUNK = 16                # conversions of the ramp in each parallel run
WARMUP = 5                # conversions before a chunk's first ramp sample
LATENCY = 4               # conversions after its last, for the flash to decide
RAMP_SPAN = 0.9           # of full scale, each way
LEVELS = (1, 4, 8, 12, 15)
VCM = 0.6

# stage cell, its position, its load, cubic correction; odd stages sample in P1
FITS = (("stage1", 1, "stage2", True), ("stage2", 2, "stage3", True), ("stage3", 3, "stage3", False))


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def run_ngspice(folder, decks, limit_s):
    """Runs each deck in its own single-threaded ngspice, all at once.
    Returns the output of each and the CPU seconds of all of them."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    running = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    deadline = time.monotonic() + limit_s
    for name, (process, log) in running.items():
        try:
            process.wait(timeout=max(1, deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            for other, _ in running.values():
                other.kill()
            raise BenchError(f"{name}: ngspice ran past {limit_s} s") from None
        finally:
            log.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    outputs = {}
    for name, (process, _) in running.items():
        text = (folder / f"{name}.log").read_text()
        failed = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if process.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit {process.returncode}"
            raise BenchError(f"{name}: ngspice failed ({reason}), see {name}.log")
        outputs[name] = text
    return outputs, cpu


def figures(stdout, names):
    found = {}
    for line in stdout.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        if key in names:
            try:
                found[key] = float(value.split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"figure {key}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


# DECK PIECES

def preamble(env, title, reltol):
    return f"""* {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/crest_adc.spice
.options method=gear reltol={reltol}
.param vdd={env['SIGNOFF_VDD']} vddd={env['SIGNOFF_VDDD']}

* SUPPLIES AND REFERENCES
VDD VDD 0 {{vdd}}
VDDD VDDD 0 {{vddd}}
VRP VRPS 0 0.8
RRP VRPS VREFP 10
VRN VRNS 0 0.4
RRN VRNS VREFN 10
VCM VCMS 0 {VCM}
RCM VCMS VCM 10
IBIAS 0 IBIAS 20u

* CLOCK
* 40 MHz, 100 ps edges through 50 ohm; its first rise is at 2 ns
VCK CKS 0 pulse(0 {{vddd}} 2n 100p 100p 12.4n 25n)
RCK CKS CLK 50
"""


def logic_source(name, node, changes):
    """A control line from a PWL source through 50 ohm, 100 ps edges.
    changes: list of (time_ns, level 0 or 1) in order, starting at 0 ns."""
    points = []
    level = changes[0][1]
    points.append(f"0 {{{level}*vddd}}")
    for time_ns, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time_ns:.3f}n {{{level}*vddd}}")
        points.append(f"{time_ns + 0.1:.3f}n {{{new}*vddd}}")
        level = new
    return f"V{name} {name}S 0 pwl({' '.join(points)})\nR{name} {name}S {node} 50\n"


def level_bits(index, negative):
    return [(index >> bit) & 1 for bit in range(3)] + [int(negative)]


# SELF-MEASUREMENT FITS

def fit_deck(env, cell, position, load):
    odd = position % 2 == 1
    phases = ("P1 P1E P2 LC1 G1 G2", "P2 P2E P1 LC2 G2 G1")
    own, other = phases if odd else phases[::-1]
    ps = own.split()[0]
    # Conversion n samples in the phase that ends at 2 + 12.5 (2n + 1) ns for an
    # odd stage (P1 is high while CLK is high) and half a period later for an
    # even one. Each level gets a zero-input conversion and a both-paths one.
    first = 4
    offset = 0.0 if odd else HALF_NS
    plan = []
    for negative in (False, True):
        for index in range(len(LEVELS)):
            plan.append((index, negative, "zero"))
            plan.append((index, negative, "both"))
    lines = [preamble(env, f"self-measurement of {cell}", "1e-4")]
    lines.append(f"XCK VDDD 0 CLK P1 P1E P2 P2E LC1 LC2 clkgen\n")
    lines.append("XBI VDD 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 P1 P2 VCM G1 G2 bias\n")
    lines.append(f"XLD VDD 0 VREFP VREFN P1 P2 {ps} ENL L0 L1 L2 LS SH0 SH1 SH2 T20 T12 T16 T24 T08 "
                 "VCALP VCALN FHP FHN FMP FMN FLP FLN ladder\n")
    lines.append("VINP INPS 0 0.6\nRINP INPS INP 50\nVINN INNS 0 0.6\nRINN INNS INN 50\n")
    lines.append(f"XDUT VDD VDDD 0 INP INN RP RN VREFP VREFN VCM VCMI IB{position} T20 T12 VCALP VCALN "
                 f"{own} CIN CZ CDAC DH DL {cell}\n")
    lines.append(f"XLOAD VDD VDDD 0 RP RN LP LN VREFP VREFN VCM VCMI IB{position + 1} T20 T12 VCALP VCALN "
                 f"{other} 0 0 0 LDH LDL {load}\n")
    lines.append("XDL1 DHL DH VDDD 0 sg13g2_inv_1\nXDL2 DLL DL VDDD 0 sg13g2_inv_1\n")
    for node in ("SH0", "SH1", "SH2"):
        lines.append(logic_source(node, node, [(0, 0)]))
    lines.append(logic_source("ENL", "ENL", [(0, 1)]))
    lines.append(logic_source("CDAC", "CDAC", [(0, 1)]))

    # Controls change in the middle of the amplify phase, where the input
    # selection is idle; the ladder registers the level when sampling starts.
    zero, both, bits = [(0, 0)], [(0, 0)], [[(0, 0)] for _ in range(4)]
    samples = []
    for n, (index, negative, step) in enumerate(plan):
        conversion = first + n
        start = 2 + offset + PERIOD_NS * conversion
        change = start - HALF_NS / 2
        zero.append((change, int(step == "zero")))
        both.append((change, int(step == "both")))
        for bit, value in enumerate(level_bits(index, negative)):
            bits[bit].append((change, value))
        samples.append((start + PERIOD_NS - 0.3, index, negative, step))
    lines.append(logic_source("CZ", "CZ", zero))
    lines.append(logic_source("CIN", "CIN", both))
    for bit, name in enumerate(("L0", "L1", "L2", "LS")):
        lines.append(logic_source(name, name, bits[bit]))
    stop = samples[-1][0] + 2
    preset = {"vcmi": 0.549, "vrefp": 0.8, "vrefn": 0.4, "vcm": VCM, "rp": VCM, "rn": VCM, "lp": VCM, "ln": VCM}
    for instance in ("xdut", "xload"):
        ota = f"{instance}.x1.xa"
        preset.update({f"{ota}.cmc": 0.635, f"{ota}.vbn": 0.635, f"{ota}.rb": 0.635,
                       f"{ota}.ap": VCM, f"{ota}.an": VCM})
    lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in preset.items()) + "\n")
    lines.append(f"""
.control
set num_threads=1
save v(rp) v(rn) v(vcalp) v(vcaln) v(vrefp) v(vrefn)
tran 100p {stop:.1f}n uic
linearize
set wr_singlescale
set wr_vecnames
wrdata fit_{cell}.txt v(rp) v(rn) v(vcalp) v(vcaln) v(vrefp) v(vrefn)
.endc
.end
""")
    return "".join(lines), samples


def fit_points(env, folder, cell, position, load):
    """Level and residue of each fit conversion, in units of Vref, read from
    the fit deck's table; saved beside it for the plots."""
    _, samples = fit_deck(env, cell, position, load)
    table = pipeline.read_table(folder / f"fit_{cell}.txt",
                                ["time", "v(rp)", "v(rn)", "v(vcalp)", "v(vcaln)", "v(vrefp)", "v(vrefn)"])
    instants = np.array([sample[0] for sample in samples]) * 1e-9
    at = {name: pipeline.sample(table["time"], table[name], instants) for name in table if name != "time"}
    vref = at["v(vrefp)"] - at["v(vrefn)"]
    level = (at["v(vcalp)"] - at["v(vcaln)"]) / vref
    residue = (at["v(rp)"] - at["v(rn)"]) / vref
    zero = np.array([sample[3] == "zero" for sample in samples])
    np.savetxt(folder / f"fit_{cell}_points.txt", np.column_stack([level, residue, zero]), fmt="%.7g",
               header="level residue zero_input")
    return level, residue, zero


def fit_stages(env, folder):
    decks = {f"fit_{cell}": fit_deck(env, cell, position, load)[0] for cell, position, load, _ in FITS}
    _, cpu = run_ngspice(folder, decks, 3600)
    fits = {}
    for cell, position, load, cubic in FITS:
        level, residue, zero = fit_points(env, folder, cell, position, load)
        fits[cell] = pipeline.fit_stage(level[zero], residue[zero], residue[~zero], cubic)
    return fits, cpu


# WHOLE CONVERTER

def initial_state():
    """Slow nodes preset to their running values, so that the converter is
    settled after a few conversions: each OTA's CMFB control and reference at
    VBN, its refresh plates and outputs at VCM, and VCMI. The operating point
    itself has no unique solution with the latches and the switched CMFB."""
    nodes = {"xadc.vcmi": 0.549, "vrefp": 0.8, "vrefn": 0.4, "vcm": VCM}
    for k in range(1, 8):
        ota = f"xadc.xs{k}.x1.xa"
        nodes.update({f"{ota}.cmc": 0.635, f"{ota}.vbn": 0.635, f"{ota}.rb": 0.635,
                      f"{ota}.ap": VCM, f"{ota}.an": VCM, f"xadc.r{k}p": VCM, f"xadc.r{k}n": VCM})
    return nodes


def ramp_value(index):
    return RAMP_SPAN * 0.4 * (2 * index / (CONVERSIONS - 1) - 1)


def ramp_deck(env, chunk):
    first = chunk * CHUNK
    t_drop = 2 + PERIOD_NS * 2 - HALF_NS / 2
    t_start = 2 + PERIOD_NS * WARMUP
    t_end = t_start + PERIOD_NS * CHUNK
    t_stop = t_end + PERIOD_NS * LATENCY
    # The default tolerance halves the cost of the largest run
    lines = [preamble(env, f"whole converter, ramp conversions {first} to {first + CHUNK - 1}", "1e-3")]
    # the chunk's part of one linear ramp, from its first to its last sampling
    # instant (P1E falls about 0.2 ns before the clock does), held outside
    t0 = t_start + HALF_NS - 0.2
    t1 = t0 + PERIOD_NS * (CHUNK - 1)
    low, high = ramp_value(first), ramp_value(first + CHUNK - 1)
    for node, sign in (("INPS", 1), ("INNS", -1)):
        a, b = VCM + sign * low / 2, VCM + sign * high / 2
        lines.append(f"V{node[:3]} {node} 0 pwl(0 {a:.6f} {t0:.3f}n {a:.6f} {t1:.3f}n {b:.6f} {t_stop:.1f}n {b:.6f})\n")
    lines.append("RINP INPS INP 50\nRINN INNS INN 50\n")
    outputs = " ".join(f"D{k}H D{k}L" for k in range(1, 8))
    lines.append("XADC VDD VDDD 0 INP INN VREFP VREFN VCM IBIAS CLK CEN CS2 CS1 CS0 CP1 CP0 "
                 f"CL3 CL2 CL1 CL0 CH2 CH1 CH0 {outputs} F2 F1 F0 crest_adc\n")
    for index, node in enumerate(outputs.split() + ["F2", "F1", "F0"]):
        lines.append(f"XLO{index} LO{index} {node} VDDD 0 sg13g2_inv_1\n")
    # Calibration mode with the largest level selected, then CAL_EN falls so
    # that the threshold taps are seen across the change.
    lines.append(logic_source("CEN", "CEN", [(0, 1), (t_drop, 0)]))
    for node, value in (("CS2", 0), ("CS1", 0), ("CS0", 1), ("CP1", 1), ("CP0", 1),
                        ("CL3", 0), ("CL2", 1), ("CL1", 0), ("CL0", 0),
                        ("CH2", 0), ("CH1", 0), ("CH0", 0)):
        lines.append(logic_source(node, node, [(0, value)]))
    preset = " ".join(f"v({node})={value}" for node, value in initial_state().items())
    lines.append(f".ic {preset}\n")
    saves = " ".join(f"v({n.lower()})" for n in outputs.split() + ["F2", "F1", "F0"])
    lines.append(f"""
.control
set num_threads=1
save {saves} v(xadc.p1e) v(inps) v(inns) v(vrefp) v(vrefn) v(xadc.t20) v(xadc.t12) v(xadc.t16) vdd#branch vddd#branch vrp#branch vrn#branch vcm#branch v(ibias)
tran 100p {t_stop:.1f}n uic
meas tran idd avg vdd#branch from={t_start:.1f}n to={t_end:.1f}n
meas tran iddd avg vddd#branch from={t_start:.1f}n to={t_end:.1f}n
meas tran irp avg vrp#branch from={t_start:.1f}n to={t_end:.1f}n
meas tran irn avg vrn#branch from={t_start:.1f}n to={t_end:.1f}n
meas tran icm avg vcm#branch from={t_start:.1f}n to={t_end:.1f}n
meas tran vib avg v(ibias) from={t_start:.1f}n to={t_end:.1f}n
let power = -(idd*{env['SIGNOFF_VDD']} + iddd*{env['SIGNOFF_VDDD']} + irp*0.8 + irn*0.4 + icm*{VCM}) + vib*20u
echo "power_w = $&power"
linearize
set wr_singlescale
set wr_vecnames
wrdata ramp_{chunk}.txt {saves} v(xadc.p1e) v(inps) v(inns) v(vrefp) v(vrefn) v(xadc.t20) v(xadc.t12) v(xadc.t16)
.endc
.end
""")
    return "".join(lines), t_drop, t_start


def read_chunk(env, folder, chunk, t_drop, t_start):
    names = [f"v(d{k}{side})" for k in range(1, 8) for side in "hl"] + ["v(f2)", "v(f1)", "v(f0)"]
    other = ["v(xadc.p1e)", "v(inps)", "v(inns)", "v(vrefp)", "v(vrefn)", "v(xadc.t20)", "v(xadc.t12)", "v(xadc.t16)"]
    table = pipeline.read_table(folder / f"ramp_{chunk}.txt", ["time"] + names + other)
    t = table["time"]
    vddd = float(env["SIGNOFF_VDDD"])

    # sampling instants: the falls of P1E from the chunk's first ramp conversion on
    falls = pipeline.crossings(t, table["v(xadc.p1e)"], vddd / 2, falling=True)
    falls = falls[falls > (t_start - 1) * 1e-9][:CHUNK]
    if falls.size != CHUNK:
        raise BenchError(f"chunk {chunk}: found {falls.size} sampling instants, expected {CHUNK}")

    # stage k holds its decision through half-period k after the sample; the
    # flash holds from the fall of P2E after stage 7 until its next decision
    def bits(name, at):
        return (pipeline.sample(t, table[name], at) > vddd / 2).astype(int)
    codes = np.column_stack([
        pipeline.stage_code(bits(f"v(d{k}h)", falls + ((k - 1) * HALF_NS + 7) * 1e-9),
                            bits(f"v(d{k}l)", falls + ((k - 1) * HALF_NS + 7) * 1e-9))
        for k in range(1, 8)])
    flash_at = falls + (7 * HALF_NS + 6) * 1e-9
    flash = np.column_stack([bits(name, flash_at) for name in ("v(f0)", "v(f1)", "v(f2)")])
    vin = pipeline.sample(t, table["v(inps)"], falls) - pipeline.sample(t, table["v(inns)"], falls)
    vref = pipeline.sample(t, table["v(vrefp)"], falls) - pipeline.sample(t, table["v(vrefn)"], falls)

    # threshold taps across the CAL_EN fall
    before = (t_drop - 10) * 1e-9
    window = (t > t_drop * 1e-9) & (t < (t_drop + 60) * 1e-9)
    step = max(np.max(np.abs(table[tap][window] - pipeline.sample(t, table[tap], [before])[0]))
               for tap in ("v(xadc.t20)", "v(xadc.t12)", "v(xadc.t16)"))
    return falls, codes, flash, vin, vref, step


def ramp(env, folder, coefficients):
    decks, timing = {}, {}
    for chunk in range(CONVERSIONS // CHUNK):
        decks[f"ramp_{chunk}"], t_drop, t_start = ramp_deck(env, chunk)
        timing[chunk] = (t_drop, t_start)
    outputs, cpu = run_ngspice(folder, decks, 3 * 3600)
    power = np.mean([figures(outputs[f"ramp_{chunk}"], ["power_w"])["power_w"] for chunk in timing])
    parts = [read_chunk(env, folder, chunk, *timing[chunk]) for chunk in sorted(timing)]
    falls = np.concatenate([part[0] for part in parts])
    codes = np.vstack([part[1] for part in parts])
    flash = np.vstack([part[2] for part in parts])
    vin = np.concatenate([part[3] for part in parts])
    vref = float(np.mean(np.concatenate([part[4] for part in parts])))
    step = max(part[5] for part in parts)

    last = pipeline.flash_residue(flash)
    words = pipeline.dout(pipeline.correct(codes, last, coefficients))
    error = pipeline.error_lsb(words, vin, vref)
    ideal = [{"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}] * 7
    raw = pipeline.error_lsb(pipeline.dout(pipeline.correct(codes, last, ideal)), vin, vref)
    columns = np.column_stack([vin, codes, flash, words, error])
    np.savetxt(folder / "ramp_result.txt", columns, fmt="%.6g",
               header="vin d1 d2 d3 d4 d5 d6 d7 f0 f1 f2 word error_lsb")
    return {"err": error, "raw": raw, "power": power, "tap_step": step, "cpu": cpu}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")

    fits, fit_cpu = fit_stages(env, folder)
    for cell, fit in fits.items():
        for key in ("g", "alpha1", "alpha3"):
            print(f"{cell}_{key} = {fit[key]:.6f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    per_stage = [fits["stage1"], fits["stage2"]] + [fits["stage3"]] * 5

    result = ramp(env, folder, per_stage)
    print(f"err_lsb_max = {np.max(np.abs(result['err'])):.3f}")
    print(f"err_lsb_worst = {pipeline.worst(result['err']):.3f}")
    print(f"err_lsb_uncalibrated = {np.max(np.abs(result['raw'])):.3f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"tap_step_mv = {result['tap_step'] * 1e3:.3f}")
    print(f"ramp_cpu_s = {result['cpu']:.1f}")
    print(f"cpu_s = {fit_cpu + result['cpu']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pipeline.InputError) as error:
        print(f"adc_ramp: {error}", file=sys.stderr)
        sys.exit(1)
