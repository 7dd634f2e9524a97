import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_blocks  # noqa: E402

MODES = [0.595, 0.589, 0.583, 0.577, 0.567, 0.556, 0.532]


# THRESHOLD SEARCH

def trials(node, events):
    """The comparator whose trial each latch event of a node sees."""
    cycle = [name for name, _ in node["cycle"]]
    prepare = model_blocks.PREPARE_EVENTS
    return [node["first"]] * prepare + [cycle[(n - prepare) % len(cycle)] for n in range(prepare, events)]


@pytest.mark.parametrize("index", range(model_blocks.STAGES + 1))
def test_every_read_decision_follows_one_on_the_inner_side(index):
    stage_nodes, flash_nodes = model_blocks.search_nodes(MODES)
    node = (stage_nodes + flash_nodes)[index]
    middle = {name: sum(window) / 2 for name, window in node["windows"].items()}
    seen = trials(node, model_blocks.PREPARE_EVENTS + 3 * len(node["cycle"]))
    for before, read in zip(seen[model_blocks.PREPARE_EVENTS - 1:], seen[model_blocks.PREPARE_EVENTS:]):
        # the trial before sat on the other side of this comparator's window
        low, high = node["windows"][read]
        assert not low < middle[before] < high
        if read.endswith("h") or read == "f2":
            assert middle[before] < low
        elif read.endswith("l") or read == "f0":
            assert middle[before] > high


def test_search_nodes_take_the_common_mode_of_the_residue_they_see():
    stage_nodes, flash_nodes = model_blocks.search_nodes(MODES)
    assert stage_nodes[0]["mode"] == model_blocks.VCM
    assert [node["mode"] for node in stage_nodes[1:]] == MODES[:-1]
    assert flash_nodes[0]["mode"] == MODES[-1]
    assert [node["clock"] for node in stage_nodes] == ["lc1", "lc2"] * 3 + ["lc1"]


def bracket_output(values, vref=0.39):
    lines = [f"vref_v = {vref}"]
    for name, (low, high) in values.items():
        lines += [f"low_{name} = {low}", f"high_{name} = {high}"]
    return "\n".join(lines) + "\n"


def test_thresholds_are_given_in_vref():
    _, flash_nodes = model_blocks.search_nodes(MODES)
    output = bracket_output({"f0": (-0.3801, -0.3797), "f1": (-0.0021, -0.0017), "f2": (0.3797, 0.3801)})
    found, vref = model_blocks.thresholds_of(output, flash_nodes)
    assert vref == pytest.approx(0.39)
    assert found["f0"] == pytest.approx(-0.3799 / 0.39)
    assert found["f1"] == pytest.approx(-0.0019 / 0.39)
    assert found["f2"] == pytest.approx(0.3799 / 0.39)


@pytest.mark.parametrize("f2", [(0.7995, 0.8), (0.06, 0.0605), (0.30, 0.31)])
def test_thresholds_refuse_a_bracket_at_the_window_or_too_wide(f2):
    _, flash_nodes = model_blocks.search_nodes(MODES)
    output = bracket_output({"f0": (-0.3801, -0.3797), "f1": (-0.0021, -0.0017), "f2": f2})
    with pytest.raises(model_blocks.BenchError):
        model_blocks.thresholds_of(output, flash_nodes)


def test_thresholds_refuse_a_missing_bracket():
    _, flash_nodes = model_blocks.search_nodes(MODES)
    output = bracket_output({"f0": (-0.3801, -0.3797), "f1": (-0.0021, -0.0017)})
    with pytest.raises(model_blocks.BenchError):
        model_blocks.thresholds_of(output, flash_nodes)


# NOISE

NOISE_OUTPUT = """capacitance_f = 1.03383E-12
amplifier_out_v = 0.000263379
resistor_check_v = 6.4295E-05
switch_check_v = 6.50677E-05
"""


def header(tmp_path, text=".temp 27\n"):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.lib models mos_tt\n" + text)
    return path


def test_noise_is_referred_to_the_stage_input(tmp_path):
    amplifier, sampling, total, _ = model_blocks.noise_figures(NOISE_OUTPUT, header(tmp_path), 1.95)
    assert amplifier == pytest.approx(263.379 / 1.95)
    assert sampling == pytest.approx(1e6 * np.sqrt(2 * 1.380649e-23 * 300.15 / 1.03383e-12))
    assert total == pytest.approx(np.hypot(amplifier, sampling))


def test_noise_takes_the_corner_temperature(tmp_path):
    _, cold, _, _ = model_blocks.noise_figures(NOISE_OUTPUT.replace("6.4295E-05", "5.3E-05")
                                               .replace("6.50677E-05", "5.3E-05"),
                                               header(tmp_path, ".temp -40\n"), 1.95)
    assert cold == pytest.approx(1e6 * np.sqrt(2 * 1.380649e-23 * 233.15 / 1.03383e-12))


@pytest.mark.parametrize("check", ["resistor_check_v = 6.4295E-05", "switch_check_v = 6.50677E-05"])
def test_noise_refuses_a_device_that_makes_no_noise(tmp_path, check):
    silent = NOISE_OUTPUT.replace(check, check.split("=")[0] + "= 1.2E-09")
    with pytest.raises(model_blocks.BenchError):
        model_blocks.noise_figures(silent, header(tmp_path), 1.95)


def test_noise_refuses_a_missing_figure_or_temperature(tmp_path):
    with pytest.raises(model_blocks.BenchError):
        model_blocks.noise_figures(NOISE_OUTPUT.replace("amplifier_out_v", "amplifier"), header(tmp_path), 1.95)
    with pytest.raises(model_blocks.BenchError):
        model_blocks.noise_figures(NOISE_OUTPUT, header(tmp_path, ""), 1.95)


# START

START_OUTPUT = """start ibias = 0.636663
start vcmi = 0.409182
""" + "".join(f"start ib{k} = 0.577881\nstart tail{k} = 0.969811\nstart vbn{k} = 0.71326\nstart cmc{k} = 0.70{k}\n"
              for k in (1, 2, 3))


def test_start_values_reach_every_stage_by_its_scale():
    start = model_blocks.start_values(START_OUTPUT)
    state, held = model_blocks.running_state("xadc.", model_blocks.STAGES, 1.08, start)
    assert held["ibias"] == pytest.approx(0.636663)
    assert held["xadc.xs1.x1.xa.cmc"] == pytest.approx(0.701)
    assert held["xadc.xs2.x1.xa.cmc"] == pytest.approx(0.702)
    assert held["xadc.xs7.x1.xa.cmc"] == pytest.approx(0.703)
    assert held["xadc.r7p"] == pytest.approx(0.6 + model_blocks.RESIDUE_SETTLES[6])
    assert held["xadc.xs5.x1.tpp"] == pytest.approx(0.409182)
    # an odd stage amplifies at the start, with RB on VBN; an even one idles, with RB on CMC
    assert held["xadc.xs3.x1.xa.rb"] == pytest.approx(0.71326)
    assert held["xadc.xs4.x1.xa.rb"] == pytest.approx(0.703)


def test_start_values_refuse_a_missing_node():
    with pytest.raises(model_blocks.BenchError):
        model_blocks.start_values(START_OUTPUT.replace("start vbn2", "start vbn 2"))


def test_every_cap_cmim_preset_has_its_inner_plate():
    start = model_blocks.start_values(START_OUTPUT)
    state, held = model_blocks.running_state("xadc.", model_blocks.STAGES, 1.2, start, flash=True)
    for node in ("vrefp", "xadc.t20", "xadc.fhp"):
        assert node in state
    assert state["xadc.xdrp.1"] == state["vrefp"]
    assert state["xadc.xld.xcft20.1"] == state["xadc.t20"]
    assert state["xadc.xs7.x1.xa.xcbn.1"] == state["xadc.xs7.x1.xa.vbn"]
    # held nodes are all preset too, and no inner plate is held
    assert all(state[node] == value for node, value in held.items())
    assert not any(node.endswith(".1") for node in held)


def test_hold_sources_let_go_before_the_first_clock_edge():
    lines = model_blocks.hold_sources({"xs1.x1.xa.cmc": 0.622}).splitlines()
    assert lines == ["BH0 xs1.x1.xa.cmc 0 I=(time < 1.5n) ? (v(xs1.x1.xa.cmc) - 0.62200)*0.01 : 0"]
    assert model_blocks.HOLD_NS < model_blocks.adc_ramp.FIRST_RISE_NS


# QUASI-STATIC TRANSFER

def test_transfer_clock_warms_up_at_40_mhz_then_slows():
    periods = np.diff(model_blocks.transfer_clock())
    warmup = model_blocks.TRANSFER_WARMUP
    assert np.allclose(periods[:warmup], 25.0)
    assert np.allclose(periods[warmup:], model_blocks.TRANSFER_PERIOD_NS)
    assert len(periods) == warmup + len(model_blocks.TRANSFER_INPUTS)


def test_transfer_inputs_give_each_stage_every_decision():
    values = np.array(model_blocks.TRANSFER_INPUTS)
    for _ in model_blocks.TRANSFER_STAGES:
        decisions = (values > 0.25).astype(int) - (values < -0.25).astype(int)
        assert all(np.sum(decisions == d) >= 2 for d in (-1, 0, 1))
        values = 1.94 * values - 0.97 * decisions
