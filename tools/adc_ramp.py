#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import model_sim
import pipeline

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 25.0
HALF_NS = PERIOD_NS / 2
FIRST_RISE_NS = 2.0       # first rise of CLK; P1 is high while CLK is high
CONVERSIONS = 128
CHUNKS = (64, 64)         # ramp conversions in each parallel run
# Conversions before each chunk's first ramp sample. The slow nodes start
# from the fit run's state, and the CMFB of stages 3 to 7 needs about four
# conversions to reach the common mode that the chain gives them.
WARMUPS = (4, 4)
RAMP_SPAN = 0.9           # of full scale, each way
VCM = 0.6
STAGES = 7
# digital outputs of the converter, each loaded by an inverter
OUTPUTS = [f"D{k}{side}" for k in range(1, STAGES + 1) for side in "HL"] + ["F2", "F1", "F0"]

# calibration levels in Vref/16, in the order the fit applies them
LEVELS = (15, -1, 8, -12, 4, -15, 1, -8, 12, -4)
FIT_WARMUP = 2            # periods before the first level
# Calibration lines change this long after the clock edge that starts a
# sampling phase, once the amplify phase before it has ended.
LINE_DELAY_NS = 1.0

# fitted cells: stage cell, instance in the fit deck, cubic correction
FITS = (("stage1", "xs1", True), ("stage2", "xs2", True), ("stage3", "xs3", False))
# each fitted cell's ladder in the fit deck: code bus prefix and level node
LADDERS = {"stage1": "LA", "stage2": "LB", "stage3": "LC"}
CAL_NODES = {"stage1": "vcala", "stage2": "vcalb", "stage3": "vcalc"}

# slow nodes of each OTA, carried from the fit run into the ramp
OTA_STATE = ("cmc", "vbn", "rb", "ap", "an")
SHARED_STATE = ("vcmi", "vrefp", "vrefn", "vcm", "t20", "t12", "t16", "t24", "t08")

# ramp stage k takes the state of the fit instance at the same clock phase
STATE_SOURCE = {1: "xs1", 2: "xs2", 3: "xs3", 4: "xs4", 5: "xs3", 6: "xs4", 7: "xs3"}
# converter nodes that the fit's shared nodes stand for
SHARED_IN_CONVERTER = {"vcmi": "xadc.vcmi", "vrefp": "vrefp", "vrefn": "vrefn", "vcm": "vcm",
                       "t20": "xadc.t20", "t12": "xadc.t12", "t16": "xadc.t16", "t24": "xadc.t24",
                       "t08": "xadc.t08"}

# With a mismatch seed, every stage is fitted in the converter itself, one
# run a stage, so that the fit and the ramp see the same draw.
SEED_VARIABLE = "ADC_RAMP_SEED"
# a device late in the netlist whose draw every run prints, to show that the
# runs drew alike
DRAW_PROBE = "@n.xadc.xs7.x1.xa.xmnr.nsg13_lv_nmos[delvto]"
# Under a draw, ngspice's steps of 0.4 ns near 8 ns, while the well of an idle
# stage-1 bootstrap decays to VSS, ended the converter's fit runs with
# "timestep too small" in the well's diode. Shorter steps run through.
MISMATCH_MAX_STEP = "100p"

# "sine" converts the coherent sine of tools/adc_sine.py in place of the ramp
INPUT_VARIABLE = "ADC_RAMP_INPUT"


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections of the core MOS
    and MIM models, and the given seed."""
    changes = ((r"^(\.lib \S*cornerMOSlv\.lib mos_[a-z]+)\s*$", r"\1_mismatch"),
               (r"^(\.lib \S*cornerCAP\.lib cap_[a-z]+)\s*$", r"\1_mismatch"),
               (r"^\.option seed=\S+\s*$", f".option seed={int(seed)}"))
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise BenchError(f"header: expected one line matching {pattern}, found {count}")
    return text


def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise BenchError(f"{template}: placeholders left unfilled: {', '.join(left)}")
    return text


def run_ngspice(folder, decks, limit_s, cpu_by_deck=None):
    """Runs each deck in its own single-threaded ngspice, all at once.
    Returns the output of each and the CPU seconds of all of them. A dict
    given as cpu_by_deck also receives the CPU seconds of each deck."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    running = {}
    for name, text in decks.items():
        run = folder / name
        run.mkdir(exist_ok=True)
        shutil.copy(folder / ".spiceinit", run / ".spiceinit")
        (run / "deck.sp").write_text(text)
        log = open(run / "deck.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, env=env,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    deadline = time.monotonic() + limit_s
    # Each wait reaps one child, so the children's usage grows by that run's alone.
    reaped = before
    for name, (process, log) in running.items():
        try:
            process.wait(timeout=max(1, deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            for other, _ in running.values():
                other.kill()
            raise BenchError(f"{name}: ngspice ran past {limit_s} s") from None
        finally:
            log.close()
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        if cpu_by_deck is not None:
            cpu_by_deck[name] = (now.ru_utime + now.ru_stime) - (reaped.ru_utime + reaped.ru_stime)
        reaped = now
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    outputs = {}
    for name, (process, _) in running.items():
        text = (folder / name / "deck.log").read_text()
        failed = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if process.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit {process.returncode}"
            raise BenchError(f"{name}: ngspice failed ({reason}), see {name}/deck.log")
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


def logic_source(name, changes):
    """A control line from a PWL source through 50 ohm, 100 ps edges.
    changes: list of (time_ns, level 0 or 1) in order, starting at 0 ns."""
    level = changes[0][1]
    points = [f"0 {{{level}*vddd}}"]
    for time_ns, new in changes[1:]:
        if new == level:
            continue
        time_ns += LINE_DELAY_NS
        points.append(f"{time_ns:.3f}n {{{level}*vddd}}")
        points.append(f"{time_ns + 0.1:.3f}n {{{new}*vddd}}")
        level = new
    return f"V{name} {name}S 0 pwl({' '.join(points)})\nR{name} {name}S {name} 50\n"


def level_code(level):
    """Level DAC code: VCALP - VCALN = (code - 16)/16 Vref."""
    code = 16 + level
    if not 1 <= code <= 31:
        raise BenchError(f"level {level} outside the DAC")
    return code


def bus_sources(prefix, width, changes):
    """One logic_source a bit of a code bus, bit width-1 first."""
    return "".join(logic_source(f"{prefix}{bit}", [(t, (code >> bit) & 1) for t, code in changes])
                   for bit in reversed(range(width)))


def rise(period):
    return FIRST_RISE_NS + PERIOD_NS * period


def fall(period):
    return rise(period) + HALF_NS


# SELF-MEASUREMENT FITS

def fit_plan():
    """Level codes of the fit and the conversions that each stage makes of them.
    Every fitted stage keeps its input and its sub-DAC on a ladder of its own,
    so a conversion samples the ladder's value and its sub-DAC takes the value
    of the next phase. Each level takes two periods of its stage: the idle code
    while the stage samples (zero input, level on the sub-DAC), then the level
    through the next conversion (both paths). Stage 2 runs half a period after
    the odd stages.
    Returns, for each cell, its code changes (time in ns, level) and its
    conversions (sampling-phase start in ns, level, step), and the end in ns."""
    codes, plan = {}, {}
    for cell, instance, _ in FITS:
        codes[cell], plan[cell] = level_plan(even=instance == "xs2")
    return codes, plan, rise(FIT_WARMUP) + 2 * PERIOD_NS * len(LEVELS) + HALF_NS


def level_plan(even, levels=LEVELS):
    """Code changes and conversions of one fitted stage (see fit_plan). An
    even stage samples half a period after an odd one."""
    start = rise(FIT_WARMUP) + (HALF_NS if even else 0)
    codes, plan = [], []
    for level in levels:
        codes += [(start, 0), (start + HALF_NS, level)]
        plan += [(start, level, "zero"), (start + PERIOD_NS, level, "both")]
        start += 2 * PERIOD_NS
    return codes, plan


def ota_preset(ota):
    """Usual running values of one OTA's slow nodes, for a start without a fit."""
    return {f"{ota}.cmc": 0.635, f"{ota}.vbn": 0.635, f"{ota}.rb": 0.635, f"{ota}.ap": VCM, f"{ota}.an": VCM}


def fit_deck(env):
    codes, plan, stop = fit_plan()
    controls = "".join(bus_sources(LADDERS[cell], 5, [(0, 16)] + [(t, level_code(level)) for t, level in changes])
                       for cell, changes in codes.items())
    stop += 2
    state_at = rise(int(stop // PERIOD_NS) - 1) - 2
    preset = {"vcmi": 0.549, "vrefp": 0.8, "vrefn": 0.4, "vcm": VCM}
    for k in range(1, 5):
        preset.update({f"r{k}p": VCM, f"r{k}n": VCM})
        preset.update(ota_preset(f"xs{k}.x1.xa"))
    state_nodes = list(SHARED_STATE) + [f"xs{k}.x1.xa.{node}" for k in range(1, 5) for node in OTA_STATE]
    state = state_measures(state_nodes, state_at)
    saves = " ".join(["v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(vrefp) v(vrefn) v(p1e) v(p2e)"]
                     + [f"v({node}p) v({node}n)" for node in CAL_NODES.values()])
    state_saves = " ".join(f"v({n})" for n in state_nodes if n not in ("vrefp", "vrefn"))
    text = fill("adc_fit.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
        "VDD": env["SIGNOFF_VDD"], "VDDD": env["SIGNOFF_VDDD"],
        "CONTROLS": controls, "PRESET": " ".join(f"v({n})={v}" for n, v in preset.items()),
        "SAVES": saves, "STATESAVES": state_saves, "STOP": f"{stop:.1f}", "STATE": state})
    return text, plan, state_nodes, saves


def state_measures(nodes, at_ns):
    """ngspice lines that print each node's voltage at one time as 'state NODE'."""
    lines = [f"meas tran state_{n.replace('.', '_')} find v({n}) at={at_ns:.3f}n" for n in nodes]
    return "\n".join(lines) + "\n" + "\n".join(f'echo "state {n} = $&state_{n.replace(".", "_")}"' for n in nodes)


def phase_edges(table, vddd, prefix=""):
    """Falls of P1E and P2E: the ends of the odd and the even stages' sampling
    phases."""
    t = table["time"]
    return (pipeline.crossings(t, table[f"v({prefix}p1e)"], vddd / 2, falling=True),
            pipeline.crossings(t, table[f"v({prefix}p2e)"], vddd / 2, falling=True))


def next_edge(edges, after_ns):
    later = edges[edges > after_ns * 1e-9]
    if later.size == 0:
        raise BenchError(f"no phase edge after {after_ns:.1f} ns")
    return later[0]


def stage_points(table, plan, even, residue, level, vddd, prefix=""):
    """Level and residue of each fit conversion of one stage, in units of
    Vref, both read 0.3 ns before the stage's amplify phase ends, and the
    input that it sampled, read from the level nodes where its sampling phase
    ends. residue and level name the P and N nodes. Also returns Vref at each
    reading."""
    t = table["time"]
    p1e, p2e = phase_edges(table, vddd, prefix)
    own, other = (p2e, p1e) if even else (p1e, p2e)
    sampled = np.array([next_edge(own, start) for start, _, _ in plan])
    read = np.array([next_edge(other, s * 1e9) for s in sampled]) - 0.3e-9

    def difference(nodes, at):
        return pipeline.sample(t, table[f"v({nodes[0]})"], at) - pipeline.sample(t, table[f"v({nodes[1]})"], at)

    vref = difference(("vrefp", "vrefn"), read)
    taken = difference(level, sampled) / difference(("vrefp", "vrefn"), sampled)
    zero = np.array([step == "zero" for _, _, step in plan])
    return difference(level, read) / vref, difference(residue, read) / vref, zero, taken, vref


def fit_points_of(level, residue, zero, taken, cubic):
    """One stage's coefficients from its fit conversions, with the input that
    each one sampled."""
    return pipeline.fit_stage(level[zero], residue[zero], level[~zero], residue[~zero], cubic,
                              input_dac=taken[zero], input_both=taken[~zero])


def fit_points(folder, plan, saves, vddd):
    """Level, residue and zero-input flag of each fit conversion of each cell."""
    table = pipeline.read_table(folder / "fit" / "fit.txt", ["time"] + saves.split())
    points, vrefs = {}, []
    for cell, instance, _ in FITS:
        index, cal = instance[-1], CAL_NODES[cell]
        level, residue, zero, taken, vref = stage_points(table, plan[cell], instance == "xs2",
                                                         (f"r{index}p", f"r{index}n"), (f"{cal}p", f"{cal}n"), vddd)
        np.savetxt(folder / f"fit_{cell}_points.txt", np.column_stack([level, residue, zero, taken]), fmt="%.7g",
                   header="level residue zero_input sampled_input")
        points[cell] = (level, residue, zero, taken)
        vrefs.extend(vref)
    return points, float(np.mean(vrefs))


def fit_stages(env, folder):
    text, plan, state_nodes, saves = fit_deck(env)
    outputs, cpu = run_ngspice(folder, {"fit": text}, 3600)
    found = figures(outputs["fit"], [f"state {n}" for n in state_nodes])
    state = {n: found[f"state {n}"] for n in state_nodes}
    points, vref = fit_points(folder, plan, saves, float(env["SIGNOFF_VDDD"]))
    fits, largest = {}, 0.0
    for cell, _, cubic in FITS:
        level, residue, zero, taken = points[cell]
        fits[cell] = fit_points_of(level, residue, zero, taken, cubic)
        largest = max(largest, float(np.max(np.abs(residue))))
    per_stage = [fits["stage1"], fits["stage2"]] + [fits["stage3"]] * 5
    return fits, per_stage, converter_state(state), vref, largest, cpu


def converter_state(state):
    """The fit run's end state, on the converter's nodes."""
    converted = {SHARED_IN_CONVERTER[n]: state[n] for n in SHARED_STATE}
    for k in range(1, STAGES + 1):
        for node in OTA_STATE:
            converted[f"xadc.xs{k}.x1.xa.{node}"] = state[f"{STATE_SOURCE[k]}.x1.xa.{node}"]
    return converted


# SELF-MEASUREMENT IN THE CONVERTER

def converter_fit_deck(env, stage):
    """One stage's self-measurement in the whole converter, with the input at
    zero and that stage's input and sub-DAC on the ladder. Every such deck
    and every ramp deck hold the same circuit in the same order, so they draw
    the same mismatch from one seed."""
    codes, plan = level_plan(even=stage % 2 == 0)
    stop = rise(FIT_WARMUP) + 2 * PERIOD_NS * len(LEVELS) + HALF_NS + 2
    controls = [logic_source(f"{name}{k}", [(0, int(k == stage))]) for name in ("CI", "CD")
                for k in range(1, STAGES + 1)]
    controls.append(logic_source("CF", [(0, 0)]))
    controls.append(bus_sources("CL", 5, [(0, 16)] + [(t, level_code(level)) for t, level in codes]))
    controls.append(bus_sources("CH", 3, [(0, 0)]))
    preset = {"xadc.vcmi": 0.549, "vrefp": 0.8, "vrefn": 0.4, "vcm": VCM}
    for k in range(1, STAGES + 1):
        preset.update(ota_preset(f"xadc.xs{k}.x1.xa"))
    state_nodes = list(SHARED_IN_CONVERTER.values()) + [f"xadc.xs{k}.x1.xa.{node}"
                                                        for k in range(1, STAGES + 1) for node in OTA_STATE]
    saves = (f"v(xadc.r{stage}p) v(xadc.r{stage}n) v(vrefp) v(vrefn) v(xadc.p1e) v(xadc.p2e) "
             "v(xadc.vcalp) v(xadc.vcaln)")
    text = converter_deck(env, f"self-measurement of stage {stage}", f"VINP INPS 0 {VCM}\nVINN INNS 0 {VCM}",
                          "".join(controls), preset, saves,
                          " ".join(f"v({n})" for n in state_nodes if n not in ("vrefp", "vrefn")),
                          stop, state_measures(state_nodes, rise(int(stop // PERIOD_NS) - 1) - 2), "fit.txt")
    return text, plan, state_nodes, saves


def same_draw(folder, runs):
    """Raises unless every run printed the same draw of DRAW_PROBE."""
    draws = {}
    for name in runs:
        for line in (folder / name / "deck.log").read_text().splitlines():
            if line.strip().lower().startswith(DRAW_PROBE.lower()):
                draws[name] = line.partition("=")[2].strip()
    if len(draws) != len(runs) or len(set(draws.values())) != 1:
        raise BenchError(f"the runs drew different mismatch: {draws}")
    try:
        return float(next(iter(draws.values())))
    except ValueError:
        raise BenchError(f"cannot read the draw of {DRAW_PROBE}: {draws}") from None


def converter_fits(env, folder):
    """Every stage fitted on its own in the converter, all runs at once.
    Returns the fits, the end state of stage 1's run, the mean Vref and the
    largest residue."""
    decks, layout = {}, {}
    for stage in range(1, STAGES + 1):
        decks[f"fit_{stage}"], *layout[stage] = converter_fit_deck(env, stage)
    outputs, cpu = run_ngspice(folder, decks, 3 * 3600)
    vddd = float(env["SIGNOFF_VDDD"])
    per_stage, vrefs, largest, state = [], [], 0.0, None
    for stage in range(1, STAGES + 1):
        plan, state_nodes, saves = layout[stage]
        if state is None:
            found = figures(outputs[f"fit_{stage}"], [f"state {n}" for n in state_nodes])
            state = {n: found[f"state {n}"] for n in state_nodes}
        table = pipeline.read_table(folder / f"fit_{stage}" / "fit.txt", ["time"] + saves.split())
        level, residue, zero, taken, vref = stage_points(table, plan, stage % 2 == 0,
                                                         (f"xadc.r{stage}p", f"xadc.r{stage}n"),
                                                         ("xadc.vcalp", "xadc.vcaln"), vddd, prefix="xadc.")
        np.savetxt(folder / f"fit_stage{stage}_points.txt", np.column_stack([level, residue, zero, taken]),
                   fmt="%.7g", header="level residue zero_input sampled_input")
        per_stage.append(fit_points_of(level, residue, zero, taken, stage <= 2))
        vrefs.extend(vref)
        largest = max(largest, float(np.max(np.abs(residue))))
    return per_stage, state, float(np.mean(vrefs)), largest, cpu


# WHOLE CONVERTER

def write_codes(path, codes, flash, coefficients, origin):
    """Decisions and flash bits of each conversion with the coefficients that
    correct them, the form that tests/cases/ramp_codes.txt keeps."""
    lines = [f"decisions D1 to D7 and flash bits F0 F1 F2 of each conversion, {origin}"]
    lines += [f"stage{k} {c['g']:.6f} {c['alpha1']:.6f} {c['alpha3']:.6f}"
              for k, c in enumerate(coefficients, start=1)]
    np.savetxt(path, np.column_stack([codes, flash]), fmt="%d", header="\n".join(lines))


def ramp_value(index):
    return RAMP_SPAN * 0.4 * (2 * index / (CONVERSIONS - 1) - 1)


def converter_deck(env, title, inputs, controls, preset, saves, extra_saves, stop, measures, data):
    """A deck of the whole converter from benches/adc_ramp.sp. preset maps
    converter nodes to their start values; every residue starts at VCM."""
    preset = dict(preset)
    for k in range(1, STAGES + 1):
        preset.update({f"xadc.r{k}p": VCM, f"xadc.r{k}n": VCM})
    limit = ""
    if os.environ.get(SEED_VARIABLE):
        measures += f"\nprint {DRAW_PROBE}"
        limit = f" 0 {MISMATCH_MAX_STEP}"
    return fill("adc_ramp.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
        "VDD": env["SIGNOFF_VDD"], "VDDD": env["SIGNOFF_VDDD"], "TITLE": title, "INPUT": inputs,
        "LOADS": "\n".join(f"XLO{i} LO{i} {node} VDDD 0 sg13g2_inv_1" for i, node in enumerate(OUTPUTS)),
        "CONTROLS": controls, "PRESET": " ".join(f"v({node})={value:.5f}" for node, value in preset.items()),
        "SAVES": saves, "EXTRASAVES": extra_saves, "STOP": f"{stop:.1f}", "MAXSTEP": limit, "MEASURES": measures,
        "DATA": data})


def chunk_order(first, count):
    """The ramp conversions of one chunk in the order that it makes them. A
    chunk starts at its end nearer mid-scale, because what is left of the
    start-up after the warm-up costs most at a large residue: at ss_hot the
    first conversion at the negative end of the ramp erred by 9 LSB and the
    fifth by 1 LSB."""
    order = list(range(first, first + count))
    if abs(ramp_value(order[0])) > abs(ramp_value(order[-1])):
        order.reverse()
    return order


def ramp_deck(env, order, warmup, state):
    count = len(order)
    t0 = fall(warmup) - 0.2            # first sampling instant, near the fall of P1E
    t1 = t0 + PERIOD_NS * (count - 1)
    stop = t1 + 7 * HALF_NS + 4
    low, high = ramp_value(order[0]), ramp_value(order[-1])
    # this chunk's part of one linear ramp, held outside its sampling instants
    source = []
    for node, sign in (("INPS", 1), ("INNS", -1)):
        a, b = VCM + sign * low / 2, VCM + sign * high / 2
        source.append(f"V{node[:3]} {node} 0 pwl(0 {a:.6f} {t0:.3f}n {a:.6f} {t1:.3f}n {b:.6f} "
                      f"{stop:.1f}n {b:.6f})")

    # Calibration ends in the first conversion: the last level (+15, code 31)
    # and shift (3) fall back to idle at the start of the second sampling
    # phase, so the threshold taps are seen across the change.
    drop = rise(1)
    controls = [logic_source(f"{name}{k}", [(0, 0)]) for name in ("CI", "CD") for k in range(1, 8)]
    controls.append(logic_source("CF", [(0, 0)]))
    controls.append(bus_sources("CL", 5, [(0, 31), (drop, 16)]))
    controls.append(bus_sources("CH", 3, [(0, 3), (drop, 0)]))
    saves = " ".join([f"v({n.lower()})" for n in OUTPUTS]
                     + [f"v(xadc.r{k}{side})" for k in range(1, STAGES + 1) for side in "pn"]
                     + ["v(xadc.p1e)", "v(xadc.p2e)", "v(inp)", "v(inn)", "v(vrefp)", "v(vrefn)",
                        "v(xadc.t20)", "v(xadc.t12)", "v(xadc.t16)"])
    power = "\n".join([f"meas tran {name} avg {node} from={t0:.1f}n to={t1:.1f}n" for name, node in
                        (("idd", "vdd#branch"), ("iddd", "vddd#branch"), ("irp", "vrp#branch"),
                         ("irn", "vrn#branch"), ("icm", "vcm#branch"), ("vib", "v(ibias)"))]
                       + [f"let power = -(idd*{env['SIGNOFF_VDD']} + iddd*{env['SIGNOFF_VDDD']} + irp*0.8 "
                          "+ irn*0.4 + icm*0.6) + vib*20u",
                          'echo "power_w = $&power"'])
    text = converter_deck(env, f"ramp conversions {order[0]} to {order[-1]}", "\n".join(source),
                          "".join(controls), state, saves,
                          "v(ibias) vdd#branch vddd#branch vrp#branch vrn#branch vcm#branch",
                          stop, power, "ramp.txt")
    return text, OUTPUTS, saves


def read_chunk(env, folder, name, count, warmup, outputs, saves):
    names = ["time"] + saves.split()
    table = pipeline.read_table(folder / name / "ramp.txt", names)
    t = table["time"]
    vddd = float(env["SIGNOFF_VDDD"])

    # sampling instants: falls of P1E from the chunk's first ramp conversion on
    p1e = pipeline.crossings(t, table["v(xadc.p1e)"], vddd / 2, falling=True)
    p2e = pipeline.crossings(t, table["v(xadc.p2e)"], vddd / 2, falling=True)
    falls = p1e[p1e > (fall(warmup) - 2) * 1e-9][:count]
    if falls.size != count:
        raise BenchError(f"{name}: found {falls.size} sampling instants, expected {count}")

    # stage k samples its input at the k-th phase end after the converter's
    # sampling instant and holds its decision for the next period
    instants = [falls]
    for k in range(2, STAGES + 2):
        edges = p2e if k % 2 == 0 else p1e
        instants.append(np.array([next_edge(edges, s * 1e9 + 1) for s in instants[-1]]))

    def bits(node, at):
        return (pipeline.sample(t, table[f"v({node})"], at) > vddd / 2).astype(int)

    codes = np.column_stack([pipeline.stage_code(bits(f"d{k}h", instants[k - 1] + 7e-9),
                                                 bits(f"d{k}l", instants[k - 1] + 7e-9))
                             for k in range(1, STAGES + 1)])
    flash = np.column_stack([bits(node, instants[STAGES] + 1.5e-9) for node in ("f0", "f1", "f2")])
    vref = pipeline.sample(t, table["v(vrefp)"], falls) - pipeline.sample(t, table["v(vrefn)"], falls)
    vin = pipeline.sample(t, table["v(inp)"], falls) - pipeline.sample(t, table["v(inn)"], falls)

    # each residue where the next stage samples it, as a difference and a common mode
    residues, modes = [], []
    for k in range(1, STAGES + 1):
        at = instants[k] - 0.02e-9
        p = pipeline.sample(t, table[f"v(xadc.r{k}p)"], at)
        n = pipeline.sample(t, table[f"v(xadc.r{k}n)"], at)
        residues.append((p - n) / np.mean(vref))
        modes.append((p + n) / 2)

    # threshold taps at the decisions after calibration ended, against the last
    taps = []
    for node in ("v(xadc.t20)", "v(xadc.t12)", "v(xadc.t16)"):
        values = pipeline.sample(t, table[node], instants[0] - 0.4e-9)
        taps.append(np.max(np.abs(values - values[-1])))
    return {"vin": vin, "vref": vref, "codes": codes, "flash": flash, "residues": residues,
            "modes": modes, "tap_step": max(taps)}


def ramp(env, folder, state):
    decks, layout, orders, first = {}, {}, {}, 0
    for index, (count, warmup) in enumerate(zip(CHUNKS, WARMUPS)):
        name = f"ramp_{index}"
        orders[name] = chunk_order(first, count)
        decks[name], outputs, saves = ramp_deck(env, orders[name], warmup, state)
        layout[name] = (count, warmup, outputs, saves)
        first += count
    if first != CONVERSIONS:
        raise BenchError(f"chunks hold {first} conversions, not {CONVERSIONS}")
    runs, cpu = run_ngspice(folder, decks, 3 * 3600)
    power = np.mean([figures(runs[name], ["power_w"])["power_w"] for name in decks])
    parts = []
    for name in decks:
        part = read_chunk(env, folder, name, *layout[name])
        # back into the ramp's order
        flip = slice(None, None, -1) if orders[name][0] > orders[name][-1] else slice(None)
        for key in ("vin", "vref", "codes", "flash"):
            part[key] = part[key][flip]
        for key in ("residues", "modes"):
            part[key] = [values[flip] for values in part[key]]
        parts.append(part)
    joined = {key: np.concatenate([part[key] for part in parts]) for key in ("vin", "vref")}
    joined["codes"] = np.vstack([part["codes"] for part in parts])
    joined["flash"] = np.vstack([part["flash"] for part in parts])
    joined["residues"] = [np.concatenate([part["residues"][k] for part in parts]) for k in range(STAGES)]
    joined["modes"] = [np.concatenate([part["modes"][k] for part in parts]) for k in range(STAGES)]
    joined["tap_step"] = max(part["tap_step"] for part in parts)
    joined["power"] = power
    joined["cpu"] = cpu
    return joined


def main():
    stimulus = os.environ.get(INPUT_VARIABLE) or "ramp"
    if stimulus == "sine":
        import adc_sine
        sys.exit(adc_sine.main())
    if stimulus != "ramp":
        raise BenchError(f"{INPUT_VARIABLE} must be ramp or sine, not '{stimulus}'")

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")

    seed = os.environ.get(SEED_VARIABLE)
    if seed is not None and not seed.isdigit():
        raise BenchError(f"{SEED_VARIABLE} must be a whole number, not '{seed}'")
    if seed:
        header = folder / "header_mismatch.spice"
        header.write_text(mismatch_header(Path(env["SIGNOFF_HEADER"]).read_text(), seed))
        env["SIGNOFF_HEADER"] = str(header)
        per_stage, state, fit_vref, largest, fit_cpu = converter_fits(env, folder)
        fitted = {f"stage{k}": fit for k, fit in enumerate(per_stage, start=1)}
        print(f"mismatch_seed = {int(seed)}")
    else:
        fitted, per_stage, state, fit_vref, largest, fit_cpu = fit_stages(env, folder)
    for cell, fit in fitted.items():
        for key in ("g", "alpha1", "alpha3"):
            print(f"{cell}_{key} = {fit[key]:.6f}")
    print(f"fit_residue_max_vref = {largest:.4f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")

    result = ramp(env, folder, state)
    if seed:
        runs = [f"fit_{k}" for k in range(1, STAGES + 1)] + [f"ramp_{i}" for i in range(len(CHUNKS))]
        print(f"probe_delvto_mv = {1e3 * same_draw(folder, runs):.4f}")
    vref = float(np.mean(result["vref"]))
    vin = result["vin"]
    last = pipeline.flash_residue(result["flash"])
    words = pipeline.dout(pipeline.correct(result["codes"], last, per_stage))
    error = pipeline.error_lsb(words, vin, vref)
    ideal = [{"g": 2.0, "alpha1": 1.0, "alpha3": 0.0}] * STAGES

    # the same conversions through the engine's RTL, against its arithmetic in tools/
    engine = model_sim.rtl_words(folder / "rtl", result["codes"], result["flash"], per_stage)
    fixed = pipeline.engine_words(result["codes"], result["flash"].sum(axis=1),
                                  np.zeros(len(engine), dtype=int), per_stage)
    engine_error = pipeline.error_lsb(engine, vin, vref)
    raw = pipeline.error_lsb(pipeline.dout(pipeline.correct(result["codes"], last, ideal)), vin, vref)

    # each stage against its own coefficients, referred to the input
    gain, stage_errors = 1.0, []
    inputs = [vin / vref] + result["residues"][:-1]
    for k in range(STAGES):
        errors = pipeline.stage_error_lsb(inputs[k], result["residues"][k], result["codes"][:, k],
                                          per_stage[k], gain)
        stage_errors.append(float(np.max(np.abs(errors))))
        gain *= per_stage[k]["g"]
    columns = np.column_stack([vin, result["codes"], result["flash"], words, error]
                              + result["residues"] + result["modes"])
    header = ("vin d1 d2 d3 d4 d5 d6 d7 f0 f1 f2 word error_lsb "
              + " ".join(f"r{k}" for k in range(1, 8)) + " " + " ".join(f"cm{k}" for k in range(1, 8)))
    np.savetxt(folder / "ramp_result.txt", columns, fmt="%.6g", header=header)
    write_codes(folder / "ramp_codes.txt", result["codes"], result["flash"], per_stage,
                f"written by adc_ramp at {os.environ.get('SIGNOFF_CORNER', 'its corner')}")

    print(f"err_lsb_max = {np.max(np.abs(error)):.3f}")
    print(f"err_lsb_worst = {pipeline.worst(error):.3f}")
    print(f"err_lsb_uncalibrated = {np.max(np.abs(raw)):.3f}")
    print(f"rtl_err_lsb_max = {np.max(np.abs(engine_error)):.3f}")
    print(f"rtl_word_mismatches = {int(np.sum(engine != fixed))}")
    for k, value in enumerate(stage_errors, start=1):
        print(f"stage{k}_error_lsb = {value:.3f}")
    print(f"stage_error_lsb = {max(stage_errors):.3f}")
    for k, mode in enumerate(result["modes"], start=1):
        print(f"cm_r{k}_mv = {1e3 * np.mean(mode):.1f}")
    print(f"cm_err_mv = {max(abs(1e3 * (np.mean(m) - VCM)) for m in result['modes']):.1f}")
    print(f"vref_shift_mv = {1e3 * (vref - fit_vref):.3f}")
    print(f"tap_step_mv = {1e3 * result['tap_step']:.3f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"ramp_cpu_s = {result['cpu']:.1f}")
    print(f"cpu_s = {fit_cpu + result['cpu']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pipeline.InputError, model_sim.SimulationError) as error:
        print(f"adc_ramp: {error}", file=sys.stderr)
        sys.exit(1)
