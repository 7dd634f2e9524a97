import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import adc_ramp  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1 
.temp 27
"""


# MISMATCH HEADER

def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = adc_ramp.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert ".lib /kit/models/cornerCAP.lib cap_typ_mismatch\n" in text
    assert ".option seed=7\n" in text
    # only the core MOS and the MIM models change
    assert ".lib /kit/models/cornerMOShv.lib mos_tt\n" in text
    assert ".lib /kit/models/cornerRES.lib res_typ\n" in text
    assert ".option seed=1" not in text


def test_mismatch_header_keeps_the_corner():
    text = adc_ramp.mismatch_header(HEADER.replace("mos_tt", "mos_ss").replace("cap_typ", "cap_wcs"), 3)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text


@pytest.mark.parametrize("missing", [".lib /kit/models/cornerMOSlv.lib mos_tt\n",
                                     ".lib /kit/models/cornerCAP.lib cap_typ\n",
                                     ".option seed=1 \n"])
def test_mismatch_header_refuses_a_header_without_a_section(missing):
    with pytest.raises(adc_ramp.BenchError):
        adc_ramp.mismatch_header(HEADER.replace(missing, ""), 7)


def test_mismatch_header_refuses_a_header_that_is_already_mismatched():
    with pytest.raises(adc_ramp.BenchError):
        adc_ramp.mismatch_header(adc_ramp.mismatch_header(HEADER, 7), 8)


# FIT PLAN

def test_even_stage_samples_half_a_period_later():
    odd_codes, odd_plan = adc_ramp.level_plan(even=False)
    even_codes, even_plan = adc_ramp.level_plan(even=True)
    assert even_plan[0][0] - odd_plan[0][0] == pytest.approx(adc_ramp.HALF_NS)
    # zero input first, then both paths, one period apart, for every level
    assert [step for _, _, step in odd_plan] == ["zero", "both"] * len(adc_ramp.LEVELS)
    assert odd_plan[1][0] - odd_plan[0][0] == pytest.approx(adc_ramp.PERIOD_NS)
    # idle code while sampling, the level from the amplify phase on
    assert odd_codes[0] == (odd_plan[0][0], 0)
    assert odd_codes[1] == (odd_plan[0][0] + adc_ramp.HALF_NS, adc_ramp.LEVELS[0])


# SAME DRAW IN EVERY RUN

def write_logs(folder, values):
    for name, value in values.items():
        (folder / name).mkdir()
        text = "Doing analysis\n" + (f"{adc_ramp.DRAW_PROBE} = {value}\n" if value is not None else "")
        (folder / name / "deck.log").write_text(text)


def test_same_draw_reads_the_shared_value(tmp_path):
    write_logs(tmp_path, {"fit_1": "-2.59703e-03", "ramp_0": "-2.59703e-03"})
    assert adc_ramp.same_draw(tmp_path, ["fit_1", "ramp_0"]) == pytest.approx(-2.59703e-3)


@pytest.mark.parametrize("values", [{"fit_1": "-2.59703e-03", "ramp_0": "1.32409e-03"},
                                    {"fit_1": "1.32409e-03", "ramp_0": "-2.59703e-03"},
                                    {"fit_1": "-2.59703e-03", "ramp_0": None},
                                    {"fit_1": "garbled", "ramp_0": "garbled"}])
def test_same_draw_refuses_different_missing_or_garbled_draws(tmp_path, values):
    write_logs(tmp_path, values)
    with pytest.raises(adc_ramp.BenchError):
        adc_ramp.same_draw(tmp_path, ["fit_1", "ramp_0"])


# STEP LIMIT UNDER A DRAW

ENV = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
       "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}


def tran_line(text):
    lines = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return lines[0]


def test_converter_deck_limits_the_step_only_under_a_draw(monkeypatch):
    args = (ENV, "trial", "VINP INPS 0 0.6\nVINN INNS 0 0.6", "", {}, "v(inp)", "", 100.0, "", "trial.txt")
    monkeypatch.delenv(adc_ramp.SEED_VARIABLE, raising=False)
    assert tran_line(adc_ramp.converter_deck(*args)) == "tran 400p 100.0n uic"
    monkeypatch.setenv(adc_ramp.SEED_VARIABLE, "11")
    assert tran_line(adc_ramp.converter_deck(*args)) == f"tran 400p 100.0n 0 {adc_ramp.MISMATCH_MAX_STEP} uic"


# CHUNK ORDER

def test_chunks_start_near_mid_scale_and_hold_every_conversion_once():
    orders, first = [], 0
    for count in adc_ramp.CHUNKS:
        orders.append(adc_ramp.chunk_order(first, count))
        first += count
    assert sorted(sum(orders, [])) == list(range(adc_ramp.CONVERSIONS))
    for order in orders:
        assert abs(adc_ramp.ramp_value(order[0])) < abs(adc_ramp.ramp_value(order[-1]))
        # one step of the ramp between neighbours, in one direction
        steps = np.diff(order)
        assert np.all(steps == steps[0]) and abs(steps[0]) == 1
    # the negative half runs down from mid-scale
    assert orders[0][0] == adc_ramp.CHUNKS[0] - 1 and orders[0][-1] == 0
