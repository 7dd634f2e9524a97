import os
import re
import shutil
from pathlib import Path

import numpy as np

import adc_ramp
import pipeline
from adc_ramp import BenchError

ROOT = Path(__file__).resolve().parents[1]
VCM = adc_ramp.VCM
STAGES = adc_ramp.STAGES
NOMINAL_VREF = 0.4
LIMIT_S = 3000            # each group of runs

# QUASI-STATIC TRANSFER
TRANSFER_WARMUP = 2               # periods at 40 MHz
TRANSFER_PERIOD_NS = 100 / 3      # 30 MHz: 16 ns amplify phases against 10 ns for 0.1 %
# Stage-1 inputs in Vref, one a conversion. Signs alternate, and the values
# were chosen so that stages 2 and 3 also see every decision at least twice.
TRANSFER_INPUTS = (0.2, -0.87, 0.56, -0.39, 0.83, -0.11, 0.48, -0.64)
TRANSFER_STAGES = (1, 2, 3)       # stage1, stage2 and the stage3 cell
READ_BEFORE_NS = 0.3              # a residue is read this long before the next stage samples it

# SELF-MEASUREMENT AT FULL SPEED
# Three magnitudes in both signs, alternating, largest first as in the ramp's fit
SELF_LEVELS = (15, -4, 8, -15, 4, -8)

# COMMON MODE AT FULL SPEED
CM_PERIODS = 12                   # conversions of the whole converter
CM_READ = 4                       # the last ones, once the later stages' CMFB has settled
CM_INPUTS = TRANSFER_INPUTS

# THRESHOLD SEARCH
STAGE_STEPS = 9                   # 0.9 Vref of window halved 9 times is 0.70 mV
FLASH_STEPS = 10                  # 1.85 Vref of window, 0.72 mV
SEARCH_RESOLUTION_V = 1e-3
STAGE_WINDOWS = {"high": (-0.05, 0.85), "low": (-0.85, 0.05)}
# The falling residue common mode moves the flash's outer thresholds far out
FLASH_WINDOWS = {"f0": (-2.0, -0.15), "f1": (-0.35, 0.35), "f2": (0.15, 2.0)}
# Latch events of each input node before the first read. The first read
# after a single one at ss_hot came 4 mV early in one comparator, which the
# bisection cannot undo.
PREPARE_EVENTS = 2
READ_AFTER_NS = 4.0               # a decision is read this long after its latch event
CHANGE_AFTER_NS = 5.0             # then the input moves to the next trial over 1 ns
# Nominal latch events: LC2 (even stages, flash) rises with CLK, LC1 (odd
# stages) with its fall, both within about 1 ns
EVENT_LC2_NS = 2.0
EVENT_LC1_NS = 14.5

# NOISE
NOISE_TOLERANCE = 0.1             # of kT/C, for the resistor and switch checks

# START VALUES
LADDER_RUNNING = {"t20": 0.65, "t12": 0.55, "t16": 0.6, "t24": 0.7, "t08": 0.5,
                  "fhp": 0.7, "fmp": 0.6, "flp": 0.5, "fhn": 0.5, "fmn": 0.6, "fln": 0.7}
LADDER_CAPACITORS = {"t20": "xcft20", "t12": "xcft12", "t16": "xcft16", "t24": "xcft24", "t08": "xcft08",
                     "fhp": "xcdfhp", "fmp": "xcdfmp", "flp": "xcdflp", "fhn": "xcdfhn", "fmn": "xcdfmn",
                     "fln": "xcdfln"}
AMPLIFIER_NODES = ("ib", "tail", "vbn", "cmc")
# Where each residue's common mode settles below VCM, from 30 conversions of
# the converter at tt. Each stage's input common mode sets its own, so a start
# with every output at VCM took ten conversions to come within 4 mV at stage 7.
RESIDUE_SETTLES = (-0.006, -0.011, -0.017, -0.027, -0.037, -0.049, -0.076)
HOLD_NS = 1.5
HOLD_SIEMENS = 0.01
MDAC_BOOTSTRAPS = (("xbip", "gip", "wip"), ("xbin", "gin", "win"), ("xbcp", "gcp", "wcp"),
                   ("xbcn", "gcn", "wcn"), ("xbfp", "gfp", "wfp"), ("xbfn", "gfn", "wfn"),
                   ("xbdp", "gdp", "wdp"), ("xbdn", "gdn", "wdn"))
FLASH_BOOTSTRAPS = (("xbsp", "gsp"), ("xbsn", "gsn"), ("xbcp", "gcp"), ("xbcn", "gcn"))


# START

def bootstrap_idle(state, path, gate, bottom, vdd):
    """A bootstrap with its capacitor precharged and its switch off, as every
    one is while the clock sources sit at 0 V."""
    state.update({f"{path}.clkb": vdd, f"{path}.top": vdd, f"{path}.p": vdd, f"{path}.xcb.1": vdd,
                  gate: 0.0, bottom: 0.0})


def shared_state(prefix, vdd, flash):
    """References, VCMI, the ladder's taps and flash references and the
    bootstraps outside the stages. The kit's cap_cmim puts 55 mohm in front
    of its capacitor, whose inner node would start at 0 V under uic and drag
    a preset node down with it, so each such inner node is set too."""
    state = {"vrefp": 0.8, "vrefn": 0.4, "vcm": VCM}
    for node, capacitor in (("vrefp", "xdrp"), ("vrefn", "xdrn"), ("vcm", "xdcm")):
        state[f"{prefix}{capacitor}.1"] = state[node]
    for node, value in LADDER_RUNNING.items():
        state[f"{prefix}{node}"] = value
        state[f"{prefix}xld.{LADDER_CAPACITORS[node]}.1"] = value
    if flash:
        for name, gate in FLASH_BOOTSTRAPS:
            path = f"{prefix}xf.{name}"
            bootstrap_idle(state, f"{path}.x1", f"{prefix}xf.{gate}", f"{path}.bot", vdd)
    return state


def start_values(output):
    """The start deck's operating point: IBIAS, VCMI and, for the OTAs of
    scale 1, 0.5 and 0.25, the bias mirror, tail, VBN and CMC."""
    names = ["start ibias", "start vcmi"] + [f"start {node}{index}" for index in (1, 2, 3)
                                               for node in AMPLIFIER_NODES]
    found = adc_ramp.figures(output, names)
    return {name.split()[1]: value for name, value in found.items()}


def running_state(prefix, stages, vdd, start, flash=False):
    """Start values for a run of stage cells under uic, and the nodes among
    them that the hold sources pull. Every node that is not set starts at
    0 V, and a node that jumps at the first step kicks its neighbours through
    their capacitance (an OTA's tail moved its bias mirror by 0.4 V and its
    CMC by 0.35 V), so the bias, the OTAs' nodes, the top plates and every
    bootstrap are set, from the corner's own operating point in start. Set
    from the values of another corner, the outputs sat near a rail for
    several conversions, because the output common mode moves about 25 times
    as much as CMC."""
    state = shared_state(prefix, vdd, flash)
    held = {"ibias": start["ibias"], f"{prefix}vcmi": start["vcmi"]}
    state[f"{prefix}xbi.xcv.1"] = start["vcmi"]
    for booster, gate in (("xbg1", "g1"), ("xbg2", "g2")):
        path = f"{prefix}xbi.{booster}"
        bootstrap_idle(state, path, f"{prefix}{gate}", f"{path}.bot", vdd)
    for k in range(1, stages + 1):
        stage = f"{prefix}xs{k}.x1"
        ota = f"{stage}.xa"
        scale = min(k, 3)
        ib, tail, vbn, cmc = (start[f"{node}{scale}"] for node in AMPLIFIER_NODES)
        output = VCM + RESIDUE_SETTLES[k - 1]
        # P2 is high until the first rise of CLK, so the odd stages amplify,
        # with RB on VBN, and the even ones idle, with RB on CMC
        held.update({f"{prefix}ib{k}": ib, f"{ota}.tail": tail, f"{ota}.vbn": vbn, f"{ota}.cmc": cmc,
                     f"{ota}.ap": VCM, f"{ota}.an": VCM, f"{ota}.rb": vbn if k % 2 else cmc,
                     f"{prefix}r{k}p": output, f"{prefix}r{k}n": output,
                     f"{stage}.tpp": start["vcmi"], f"{stage}.tpn": start["vcmi"]})
        # inner plates of Cc (outputs to CMC), Cr (AP and AN to RB) and VBN's capacitor
        state.update({f"{ota}.xccp.1": output, f"{ota}.xccn.1": output, f"{ota}.xcrp.1": VCM,
                      f"{ota}.xcrn.1": VCM, f"{ota}.xcbn.1": vbn})
        for name, gate, well in MDAC_BOOTSTRAPS:
            bootstrap_idle(state, f"{stage}.xm.xc.{name}", f"{stage}.xm.xc.{gate}", f"{stage}.xm.{well}", vdd)
    state.update(held)
    return state, held


def ic_line(state):
    return " ".join(f"v({node})={value:.5f}" for node, value in state.items())


def hold_sources(held):
    """Sources that pull each node to its start value and let go after
    HOLD_NS, before the clock's first edge. They stand in for an initial
    condition that the kit's MOS models do not keep."""
    return "\n".join(f"BH{index} {node} 0 I=(time < {HOLD_NS}n) ? (v({node}) - {value:.5f})*{HOLD_SIEMENS} : 0"
                     for index, (node, value) in enumerate(held.items()))


def supplies(env):
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
            "VDD": env["SIGNOFF_VDD"], "VDDD": env["SIGNOFF_VDDD"]}


# QUASI-STATIC TRANSFER

def transfer_clock():
    """Rise times of CLK in ns: the warm-up at 40 MHz, then one slow period a
    read conversion, and the rise that ends the last one."""
    periods = [adc_ramp.PERIOD_NS] * TRANSFER_WARMUP + [TRANSFER_PERIOD_NS] * len(TRANSFER_INPUTS)
    return adc_ramp.FIRST_RISE_NS + np.concatenate([[0.0], np.cumsum(periods)])


def transfer_deck(env, start):
    """Stage 1 to the stage-3 cell, one stage-1 input a conversion. The
    warm-up takes the last inputs, so the conversions that stages 2 and 3
    make in the read window take every input too. Returns the deck, the saved
    vectors, the start of the read window and the stop time, in ns."""
    rises = transfer_clock()
    halves = np.append(np.diff(rises), TRANSFER_PERIOD_NS) / 2
    points = ["0 0"]
    for rise, half in zip(rises, halves):
        points += [f"{rise:.3f}n 0", f"{rise + 0.1:.3f}n {{vddd}}", f"{rise + half:.3f}n {{vddd}}",
                   f"{rise + half + 0.1:.3f}n 0"]
    clock = "VCK CKS 0 pwl(" + " ".join(points) + ")"

    values = TRANSFER_INPUTS[len(TRANSFER_INPUTS) - TRANSFER_WARMUP:] + TRANSFER_INPUTS
    samples = rises[:-1] + halves[:-1]        # stage 1 samples at each fall of CLK
    source = []
    for node, sign in (("INPS", 1), ("INNS", -1)):
        level = VCM + sign * values[0] * NOMINAL_VREF / 2
        pwl = [f"0 {level:.6f}"]
        for index, value in enumerate(values[1:], start=1):
            change = samples[index - 1] + 1
            new = VCM + sign * value * NOMINAL_VREF / 2
            pwl.append(f"{change:.3f}n {level:.6f} {change + 1:.3f}n {new:.6f}")
            level = new
        source.append(f"V{node[:3]} {node} 0 pwl({' '.join(pwl)})")

    state, held = running_state("", 4, float(env["SIGNOFF_VDD"]), start)
    saves = " ".join(["v(inp) v(inn) v(vrefp) v(vrefn) v(p1e) v(p2e)"]
                     + [f"v(r{k}p) v(r{k}n) v(d{k}h) v(d{k}l)" for k in TRANSFER_STAGES])
    window = rises[TRANSFER_WARMUP] - 1
    stop = rises[-1] + 1
    text = adc_ramp.fill("model_transfer.sp", {
        **supplies(env), "WARMUP": TRANSFER_WARMUP, "FREQUENCY": f"{1e3 / TRANSFER_PERIOD_NS:g}", "CLOCK": clock,
        "CONTROLS": adc_ramp.bus_sources("LV", 5, [(0, 16)]), "INPUT": "\n".join(source),
        "HOLDS": hold_sources(held), "PRESET": ic_line(state), "SAVES": saves,
        "STOP": f"{stop:.1f}"})
    return text, saves, window, stop


def transfer_points(table, vddd, stage, window_ns):
    """Sampled input, decision and residue of each conversion of one stage, in
    units of Vref, for the conversions that sample after window_ns and end
    inside the record. The residue is read just before the next stage
    samples it, and the decision halfway through the amplify phase."""
    t = table["time"]
    p1e, p2e = adc_ramp.phase_edges(table, vddd)
    own, other = (p1e, p2e) if stage % 2 else (p2e, p1e)
    inputs = ("inp", "inn") if stage == 1 else (f"r{stage - 1}p", f"r{stage - 1}n")
    sampled = own[own > window_ns * 1e-9]
    ends = np.array([other[other > s][0] if np.any(other > s) else np.inf for s in sampled])
    keep = ends < t[-1]
    sampled, read = sampled[keep], ends[keep] - READ_BEFORE_NS * 1e-9

    def difference(p, n, at):
        return pipeline.sample(t, table[f"v({p})"], at) - pipeline.sample(t, table[f"v({n})"], at)

    def bit(node, at):
        return (pipeline.sample(t, table[f"v({node})"], at) > vddd / 2).astype(int)

    middle = (sampled + read) / 2
    decisions = pipeline.stage_code(bit(f"d{stage}h", middle), bit(f"d{stage}l", middle))
    stage_input = difference(*inputs, sampled) / difference("vrefp", "vrefn", sampled)
    residue = difference(f"r{stage}p", f"r{stage}n", read) / difference("vrefp", "vrefn", read)
    return stage_input, decisions, residue


def transfer_fits(folder, saves, window, vddd):
    table = pipeline.read_table(folder / "transfer" / "transfer.txt", ["time"] + saves.split())
    fits = {}
    for stage in TRANSFER_STAGES:
        stage_input, decisions, residue = transfer_points(table, vddd, stage, window)
        if stage_input.size != len(TRANSFER_INPUTS):
            raise BenchError(f"stage {stage}: {stage_input.size} conversions in the read window, "
                             f"expected {len(TRANSFER_INPUTS)}")
        np.savetxt(folder / f"transfer_stage{stage}_points.txt", np.column_stack([stage_input, decisions, residue]),
                   fmt="%.7g", header="sampled_input decision residue")
        fits[f"stage{stage}"] = pipeline.fit_transfer(stage_input, residue, decisions)
    return fits


# SELF-MEASUREMENT

def selfmeasure_deck(env, start):
    """Stage 1's self-measurement with stage 2 as its load, with fewer levels
    than the ramp's fit. Returns the deck, the fit plan, the saved vectors and
    the stop time in ns."""
    codes, plan = adc_ramp.level_plan(even=False, levels=SELF_LEVELS)
    stop = adc_ramp.rise(adc_ramp.FIT_WARMUP) + 2 * adc_ramp.PERIOD_NS * len(SELF_LEVELS) + adc_ramp.HALF_NS + 2
    controls = [adc_ramp.logic_source(name, [(0, 1)]) for name in ("CI1", "CD1")]
    controls.append(adc_ramp.bus_sources("CL", 5, [(0, 16)] + [(t, adc_ramp.level_code(level))
                                                                for t, level in codes]))
    state, held = running_state("", 2, float(env["SIGNOFF_VDD"]), start)
    saves = "v(r1p) v(r1n) v(vrefp) v(vrefn) v(p1e) v(p2e) v(vcalp) v(vcaln)"
    text = adc_ramp.fill("model_selfmeasure.sp", {
        **supplies(env), "CONTROLS": "".join(controls), "HOLDS": hold_sources(held),
        "PRESET": ic_line(state), "SAVES": saves, "STOP": f"{stop:.1f}"})
    return text, plan, saves, stop


def self_measurement(folder, plan, saves, vddd):
    """Stage 1's coefficients read exactly as the ramp's fit reads them, the
    fraction of the previous level held at each zero-input conversion, the
    level gain and the idle code's level, and the mean Vref."""
    table = pipeline.read_table(folder / "selfmeasure" / "selfmeasure.txt", ["time"] + saves.split())
    t = table["time"]
    level, residue, zero, taken, vref = adc_ramp.stage_points(table, plan, False, ("r1p", "r1n"),
                                                              ("vcalp", "vcaln"), vddd)
    np.savetxt(folder / "self_measurement_points.txt", np.column_stack([level, residue, zero, taken]),
               fmt="%.7g", header="level residue zero_input sampled_input")
    fit = adc_ramp.fit_points_of(level, residue, zero, taken, True)

    # each zero-input conversion samples what the lines keep of the level before
    hold = pipeline.level_hold(level[~zero][:-1], taken[zero][1:])
    nominal = np.array([value / 16 for _, value, _ in plan])
    gain = pipeline.level_gain(level[~zero], nominal[~zero])
    # the idle code has held since the start when the first level comes
    idle_at = np.array([adc_ramp.rise(adc_ramp.FIT_WARMUP)]) * 1e-9
    idle = ((pipeline.sample(t, table["v(vcalp)"], idle_at) - pipeline.sample(t, table["v(vcaln)"], idle_at))
            / (pipeline.sample(t, table["v(vrefp)"], idle_at) - pipeline.sample(t, table["v(vrefn)"], idle_at)))
    return fit, hold, gain, float(idle[0]), float(np.mean(vref))


# COMMON MODE

def converter_deck(env, start):
    """The whole converter in normal conversion, one input a conversion.
    Returns the deck, the saved vectors and the stop time in ns."""
    values = [CM_INPUTS[n % len(CM_INPUTS)] for n in range(CM_PERIODS + 1)]
    source = []
    for node, sign in (("INPS", 1), ("INNS", -1)):
        level = VCM + sign * values[0] * NOMINAL_VREF / 2
        pwl = [f"0 {level:.6f}"]
        for index, value in enumerate(values[1:], start=1):
            change = adc_ramp.fall(index - 1) + 1
            new = VCM + sign * value * NOMINAL_VREF / 2
            pwl.append(f"{change:.3f}n {level:.6f} {change + 1:.3f}n {new:.6f}")
            level = new
        source.append(f"V{node[:3]} {node} 0 pwl({' '.join(pwl)})")
    controls = [adc_ramp.logic_source(f"{name}{k}", [(0, 0)]) for name in ("CI", "CD")
                for k in range(1, STAGES + 1)]
    controls.append(adc_ramp.logic_source("CF", [(0, 0)]))
    controls.append(adc_ramp.bus_sources("CL", 5, [(0, 16)]))
    controls.append(adc_ramp.bus_sources("CH", 3, [(0, 0)]))
    state, held = running_state("xadc.", STAGES, float(env["SIGNOFF_VDD"]), start, flash=True)
    saves = " ".join([f"v(xadc.r{k}p) v(xadc.r{k}n)" for k in range(1, STAGES + 1)] + ["v(xadc.p1e) v(xadc.p2e)"])
    stop = adc_ramp.rise(CM_PERIODS) + 1
    text = adc_ramp.fill("model_converter.sp", {
        **supplies(env), "ROOT": ROOT, "INPUT": "\n".join(source),
        "LOADS": "\n".join(f"XLO{i} LO{i} {node} VDDD 0 sg13g2_inv_1" for i, node in enumerate(adc_ramp.OUTPUTS)),
        "CONTROLS": "".join(controls), "HOLDS": hold_sources(held),
        "PRESET": ic_line(state), "SAVES": saves, "STOP": f"{stop:.1f}"})
    return text, saves, stop


def common_modes(folder, saves, vddd):
    """Each residue's common mode in volts, the mean of its last CM_READ
    readings where the next stage samples it (the flash for r7)."""
    table = pipeline.read_table(folder / "converter" / "converter.txt", ["time"] + saves.split())
    t = table["time"]
    p1e, p2e = adc_ramp.phase_edges(table, vddd, prefix="xadc.")
    modes = []
    for k in range(1, STAGES + 1):
        # odd stages amplify in P2, and the next stage samples at the fall of P2E
        edges = p2e if k % 2 else p1e
        at = edges[edges < t[-1]][-CM_READ:] - 0.02e-9
        if at.size < CM_READ or at[0] < adc_ramp.rise(CM_PERIODS - CM_READ - 1) * 1e-9:
            raise BenchError(f"r{k}: found {at.size} sampling instants in the last {CM_READ} conversions")
        mode = (pipeline.sample(t, table[f"v(xadc.r{k}p)"], at) + pipeline.sample(t, table[f"v(xadc.r{k}n)"], at)) / 2
        modes.append(float(np.mean(mode)))
    return modes


# THRESHOLD SEARCH

def search_nodes(modes):
    """The input nodes of the threshold decks: label, latch clock, common
    mode, the comparators read in turn (name, output), the first trial (the
    comparator whose trial sets each latch's previous decision) and the
    starting windows in volts. modes holds r1 to r7's common modes in volts."""
    nodes = []
    for k in range(1, STAGES + 1):
        nodes.append({"label": str(k), "clock": "lc1" if k % 2 else "lc2",
                      "mode": VCM if k == 1 else modes[k - 2],
                      # the high comparator is read after a low decision at the low trial,
                      # the low one after a high decision at the high trial
                      "cycle": ((f"{k}h", f"h{k}p"), (f"{k}l", f"l{k}p")), "first": f"{k}l",
                      "windows": {f"{k}h": STAGE_WINDOWS["high"], f"{k}l": STAGE_WINDOWS["low"]}})
    flash = {"label": "f", "clock": "lc2", "mode": modes[-1],
             # f0 after a high decision at the f1 trial, f2 after a low one at f0's, f1 after a high one at f2's
             "cycle": (("f0", "f0"), ("f2", "f2"), ("f1", "f1")), "first": "f1",
             "windows": dict(FLASH_WINDOWS)}
    for node in nodes + [flash]:
        node["windows"] = {name: (low * NOMINAL_VREF, high * NOMINAL_VREF)
                           for name, (low, high) in node["windows"].items()}
    return nodes, [flash]


def search_control(nodes, steps, vddd):
    """ngspice lines of one bisection run. The transient stops after every
    latch event, reads the decisions, halves the brackets and sets each
    input's next trial, then resumes, so each comparator's bracket is halved
    once every len(cycle) events of its node."""
    half = vddd / 2
    events = {"lc2": EVENT_LC2_NS, "lc1": EVENT_LC1_NS}
    clocks = [clock for clock in ("lc2", "lc1") if any(node["clock"] == clock for node in nodes)]
    periods = PREPARE_EVENTS + max(steps * len(node["cycle"]) for node in nodes)
    lines = ["* BRACKETS AND FIRST TRIALS"]
    for node in nodes:
        for name, (low, high) in node["windows"].items():
            lines += [f"let low_{name} = {low:.6f}", f"let high_{name} = {high:.6f}"]
        first = node["windows"][node["first"]]
        lines.append(f"let now_{node['label']} = {(first[0] + first[1]) / 2:.6f}")
        lines += [f"let pwl_{node['label']}{side} = vector(6)" for side in "pn"]
    lines += ["let period = 0", "let event = 0", "let vref = 0",
              f"stop when time > {events[clocks[0]] + READ_AFTER_NS + 0.5:.3f}n",
              f"tran 400p {events[clocks[-1]] + 25 * (periods - 1) + READ_AFTER_NS + 1:.3f}n uic",
              "", f"while period < {periods}"]
    for position, clock in enumerate(clocks):
        group = [node for node in nodes if node["clock"] == clock]
        lines += [f"* {clock.upper()} EVENT", f"let event = {events[clock]}n + period*25n",
                  "let from = event - 1n", "let edge = -1",
                  f"meas tran edge when v({clock})={half:.4f} rise=1 from=$&from",
                  "let found = 0", "if edge > event & edge < event + 1.5n", "  let found = 1", "end",
                  "if found = 0", f'  echo "error: no rise of {clock.upper()} within 1.5 ns of its event"',
                  "  quit 1", "end", f"let read = event + {READ_AFTER_NS}n"]
        for node in group:
            lines += node_update(node, half, vddd)
        if position < len(clocks) - 1:
            following = clocks[position + 1]
            lines += ["delete all", f"let next = {events[following] + READ_AFTER_NS + 0.5}n + period*25n",
                      "stop when time > $&next", "resume"]
    lines += ["let period = period + 1", f"if period < {periods}", "  delete all",
              f"  let next = {events[clocks[0]] + READ_AFTER_NS + 0.5}n + period*25n",
              "  stop when time > $&next", "  resume", "end", "end", "", "* REFERENCE",
              "let vrp = -1", "let vrn = -1", "meas tran vrp find v(vrefp) at=$&read",
              "meas tran vrn find v(vrefn) at=$&read", "let found = 0", "if vrp > 0 & vrn > 0",
              "  let found = 1", "end", "if found = 0", '  echo "error: no reference reading"', "  quit 1", "end",
              "let vref = vrp - vrn", 'echo "vref_v = $&vref"']
    for node in nodes:
        for name in node["windows"]:
            lines += [f'echo "low_{name} = $&low_{name}"', f'echo "high_{name} = $&high_{name}"']
    saves = " ".join(output for node in nodes for _, output in node["cycle"])
    return "\n".join(lines), saves, periods


def node_update(node, half, vddd):
    """Control lines for one input node at its latch event: read the
    comparator whose trial it held (none at the first event), halve that
    bracket, and move the input to the next comparator's trial."""
    label, cycle = node["label"], node["cycle"]
    turns = len(cycle)
    # event n reads the comparator at position (n - PREPARE_EVENTS) mod turns
    lines = [f"* node {label}", f"let shifted = period - {PREPARE_EVENTS}",
             f"let turn = shifted - {turns}*floor(shifted/{turns})",
             f"let following = shifted + 1 - {turns}*floor((shifted + 1)/{turns})"]
    for index, (name, output) in enumerate(cycle):
        lines += [f"if shifted > -0.5 & turn = {index}",
                  "  let decision = -1",
                  f"  meas tran decision find v({output}) at=$&read",
                  "  let found = 0",
                  f"  if decision > -0.5 & (decision < {0.2 * vddd:.4f} | decision > {0.8 * vddd:.4f})",
                  "    let found = 1",
                  "  end",
                  "  if found = 0",
                  f'    echo "error: comparator {name} gave no clear decision"',
                  "    quit 1",
                  "  end",
                  f"  if decision > {half:.4f}",
                  f"    let high_{name} = now_{label}",
                  "  else",
                  f"    let low_{name} = now_{label}",
                  "  end",
                  "end"]
    lines.append(f"let trial = now_{label}")
    for index, (name, _) in enumerate(cycle):
        lines += [f"if shifted > -1.5 & following = {index}", f"  let trial = (low_{name} + high_{name})/2", "end"]
    for side, sign in (("p", "+"), ("n", "-")):
        vector = f"pwl_{label}{side}"
        lines += [f"let {vector}[0] = 0", f"let {vector}[1] = {node['mode']:.6f} {sign} now_{label}/2",
                  f"let {vector}[2] = event + {CHANGE_AFTER_NS}n", f"let {vector}[3] = {vector}[1]",
                  f"let {vector}[4] = event + {CHANGE_AFTER_NS + 1}n",
                  f"let {vector}[5] = {node['mode']:.6f} {sign} trial/2",
                  f"alter @vs{label}{side}[pwl] = {vector}"]
    lines.append(f"let now_{label} = trial")
    return lines


def threshold_deck(env, template, nodes, steps):
    vdd = float(env["SIGNOFF_VDD"])
    search, saves, periods = search_control(nodes, steps, float(env["SIGNOFF_VDDD"]))
    state = shared_state("", vdd, flash=template == "model_flash_thresholds.sp")
    for node in ("vcm", "xdcm.1"):        # no VCM in these decks
        del state[node]
    for node in nodes:
        first = node["windows"][node["first"]]
        start = (first[0] + first[1]) / 2
        for side, sign in (("p", 1), ("n", -1)):
            state[f"in{node['label']}{side}"] = node["mode"] + sign * start / 2
    text = adc_ramp.fill(template, {**supplies(env), "PRESET": ic_line(state), "SAVES": saves, "SEARCH": search})
    events = max(EVENT_LC2_NS if node["clock"] == "lc2" else EVENT_LC1_NS for node in nodes)
    return text, events + 25 * (periods - 1) + READ_AFTER_NS + 0.5


def thresholds_of(output, nodes):
    names = ["vref_v"] + [f"{end}_{name}" for node in nodes for name in node["windows"] for end in ("low", "high")]
    found = adc_ramp.figures(output, names)
    result = {}
    for node in nodes:
        for name, (start_low, start_high) in node["windows"].items():
            try:
                value = pipeline.bracketed_threshold(found[f"low_{name}"], found[f"high_{name}"], start_low,
                                                     start_high, SEARCH_RESOLUTION_V)
            except pipeline.InputError as error:
                raise BenchError(f"comparator {name}: {error}") from None
            result[name] = value / found["vref_v"]
    return result, found["vref_v"]


# NOISE

def noise_figures(output, header, g):
    """Stage-1 noise at its input in uV: the amplifier's output noise over g,
    the sampling 2kT/C, and both together. The resistor and switch checks
    must each give kT/C of their 1 pF."""
    found = adc_ramp.figures(output, ["capacitance_f", "amplifier_out_v", "resistor_check_v", "switch_check_v"])
    temperatures = re.findall(r"^\.temp\s+(\S+)\s*$", Path(header).read_text(), flags=re.M)
    if len(temperatures) != 1:
        raise BenchError(f"header: expected one .temp line, found {len(temperatures)}")
    temperature = float(temperatures[0])
    expected = pipeline.ktc_noise_uv(1e-12, temperature) / np.sqrt(2) * 1e-6
    for check in ("resistor_check_v", "switch_check_v"):
        if abs(found[check] / expected - 1) > NOISE_TOLERANCE:
            raise BenchError(f"{check}: {found[check]:.4g} V where kT/C of 1 pF is {expected:.4g} V: "
                             ".noise does not count that device's noise")
    amplifier = 1e6 * found["amplifier_out_v"] / g
    sampling = pipeline.ktc_noise_uv(found["capacitance_f"], temperature)
    return amplifier, sampling, float(np.hypot(amplifier, sampling)), found


# BENCH

def measure(env, folder):
    """Runs the block decks of one corner and returns the model's parameters.
    The start deck's operating point comes first. The other decks run two
    at a time, in three groups, because the threshold searches need the
    common modes of the converter run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    vddd = float(env["SIGNOFF_VDDD"])
    cpu, simulated = {}, {}

    outputs, _ = adc_ramp.run_ngspice(folder, {"start": adc_ramp.fill("model_start.sp", supplies(env))},
                                      LIMIT_S, cpu)
    start = start_values(outputs["start"])
    simulated["start"] = 0.0
    converter, converter_saves, simulated["converter"] = converter_deck(env, start)
    transfer, transfer_saves, window, simulated["transfer"] = transfer_deck(env, start)
    adc_ramp.run_ngspice(folder, {"converter": converter, "transfer": transfer}, LIMIT_S, cpu)
    modes = common_modes(folder, converter_saves, vddd)
    fits = transfer_fits(folder, transfer_saves, window, vddd)

    # each comparator's input sits at the common mode of the residue it sees
    layout = dict(zip(("stage_thresholds", "flash_thresholds"), search_nodes(modes)))
    decks = {}
    for name, steps in (("stage_thresholds", STAGE_STEPS), ("flash_thresholds", FLASH_STEPS)):
        decks[name], simulated[name] = threshold_deck(env, f"model_{name}.sp", layout[name], steps)
    outputs, _ = adc_ramp.run_ngspice(folder, decks, LIMIT_S, cpu)
    found = {}
    for name, nodes in layout.items():
        found.update(thresholds_of(outputs[name], nodes)[0])
    thresholds = {f"stage{k}": [found[f"{k}l"], found[f"{k}h"]] for k in range(1, STAGES + 1)}
    thresholds["flash"] = [found["f0"], found["f1"], found["f2"]]

    selfmeasure, plan, self_saves, simulated["selfmeasure"] = selfmeasure_deck(env, start)
    noise = adc_ramp.fill("model_noise.sp", supplies(env))
    simulated["noise"] = 0.0
    outputs, _ = adc_ramp.run_ngspice(folder, {"selfmeasure": selfmeasure, "noise": noise}, LIMIT_S, cpu)
    self_fit, hold, gain, offset, vref = self_measurement(folder, plan, self_saves, vddd)
    amplifier, sampling, total, _ = noise_figures(outputs["noise"], env["SIGNOFF_HEADER"], fits["stage1"]["g"])

    stages = {name: {key: fit[key] for key in ("g", "alpha1", "alpha3", "c")} for name, fit in fits.items()}
    cpu["total"] = sum(cpu.values())
    corner = env.get("SIGNOFF_CORNER") or os.environ.get("SIGNOFF_CORNER", "")
    return {"corner": corner, "vref_v": vref, "stages": stages,
            "g_selfmeasured": self_fit["g"], "level_hold": hold, "level_gain": gain, "level_offset_vref": offset,
            "cm_mv": [1e3 * mode for mode in modes], "thresholds": thresholds,
            "noise_amp_uv": amplifier, "noise_ktc_uv": sampling, "noise_in_uv": total,
            "simulated_ns": simulated, "cpu_s": cpu,
            "transfer_rms_vref": {name: fit["rms_error"] for name, fit in fits.items()}}
