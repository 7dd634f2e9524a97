import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow_figures  # noqa: E402


def sta_log(corner, setup, hold):
    return (f"Startpoint: a\nEndpoint: b\n   1.23   slack (MET)\n"
            f"setup slack at {corner}: {setup}\nhold slack at {corner}: {hold}\n")


# SLACK

def test_corner_slacks_reads_both_figures():
    assert flow_figures.corner_slacks(sta_log("slow", "1.250", "0.310"), "slow") == {"setup": 1.25, "hold": 0.31}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (("0.500", "0.900"), ("2.000", "0.100"), 0.5, 0.1),
    (("2.000", "0.100"), ("0.500", "0.900"), 0.5, 0.1),
    (("-0.300", "0.200"), ("1.000", "-0.050"), -0.3, -0.05),
    (("1.000", "-0.050"), ("-0.300", "0.200"), -0.3, -0.05),
])
def test_worst_slacks_take_the_lower_of_the_corners(slow, fast, setup, hold):
    logs = {"slow": sta_log("slow", *slow), "fast": sta_log("fast", *fast)}
    assert flow_figures.worst_slacks(logs) == (pytest.approx(setup), pytest.approx(hold))


def test_a_missing_corner_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.worst_slacks({"slow": sta_log("slow", "1.0", "1.0")})


@pytest.mark.parametrize("text", [
    "setup slack at slow: 1.0\n",                                  # no hold
    "hold slack at slow: 1.0\n",                                   # no setup
    "setup slack at slow: 1.0\nhold slack at slow: abc\n",         # garbled
    "setup slack at slow: INF\nhold slack at slow: 1.0\n",         # nothing timed
    "setup slack at slow: 1e+30\nhold slack at slow: 1.0\n",
    "setup slack at slow: 1.0\nsetup slack at slow: 2.0\nhold slack at slow: 1.0\n",
    "setup slack at fast: 1.0\nhold slack at fast: 1.0\n",         # another corner's log
    "",
])
def test_an_incomplete_or_garbled_log_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.corner_slacks(text, "slow")


# VIOLATIONS

ROUTE_REPORT = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal2.MinStep
\tsrcs: net3
\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal2
"""


def test_router_violations_count_each_entry():
    assert flow_figures.router_violations(ROUTE_REPORT) == 2
    assert flow_figures.router_violations("") == 0


def test_antenna_violations_read_the_net_count():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow_figures.antenna_violations(text) == 3


@pytest.mark.parametrize("text", ["", "check_antennas\n", "Found 1 net violations.\nFound 0 net violations.\n"])
def test_an_antenna_log_without_one_count_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.antenna_violations(text)


def klayout_report(items):
    entries = "".join(f"<item><category>'M1.b'</category><values><value>box: (0,0;1,1)</value></values></item>"
                      for _ in range(items))
    return f"<?xml version='1.0' encoding='utf-8'?><report-database><categories/><items>{entries}</items></report-database>"


@pytest.mark.parametrize("items", [0, 1, 4])
def test_klayout_violations_count_items(items):
    assert flow_figures.klayout_violations(klayout_report(items)) == items


@pytest.mark.parametrize("text", ["", "<report-database><categories/>", "<report-database></report-database>",
                                  "<other><items/></other>"])
def test_a_garbled_klayout_report_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.klayout_violations(text)


# COMMAND

def test_main_prints_the_three_figures(tmp_path, capsys):
    paths = {"slow": sta_log("slow", "3.000", "0.200"), "fast": sta_log("fast", "9.000", "0.050"),
             "route": ROUTE_REPORT, "antenna": "[INFO ANT-0002] Found 1 net violations.\n",
             "klayout": klayout_report(2)}
    for name, text in paths.items():
        (tmp_path / name).write_text(text)
    flow_figures.main(["flow_figures.py"] + [str(tmp_path / name) for name in paths])
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 3.000", "hold_slack_ns = 0.050",
                                                    "violations = 5"]


def test_main_fails_on_a_missing_report(tmp_path):
    (tmp_path / "slow").write_text(sta_log("slow", "1", "1"))
    (tmp_path / "fast").write_text(sta_log("fast", "1", "1"))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.main(["flow_figures.py", str(tmp_path / "slow"), str(tmp_path / "fast"),
                           str(tmp_path / "route"), str(tmp_path / "antenna"), str(tmp_path / "klayout")])
