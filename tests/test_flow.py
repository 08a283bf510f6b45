import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

BANNER = "OpenROAD 26Q2\n[INFO ORD-0030] Using 1 thread(s).\n"


def test_slack_figures_known_answer():
    figures = flow.slack_figures(BANNER + "setup_slack = -0.6466\nhold_slack = 0.3227\n")
    assert figures == {"setup_slack": pytest.approx(-0.6466), "hold_slack": pytest.approx(0.3227)}


def test_slack_figures_keep_the_sign():
    figures = flow.slack_figures("setup_slack = 0.25\nhold_slack = -0.05\n")
    assert figures["setup_slack"] > 0 > figures["hold_slack"]


@pytest.mark.parametrize("text", [
    "setup_slack = 0.25\n",
    "hold_slack = 0.25\n",
    BANNER,
    "",
    "setup_slack = INF\nhold_slack = 0.1\n",
    "setup_slack = nan\nhold_slack = 0.1\n",
    "setup_slack = 0.25 ns\nhold_slack = 0.1\n",
    "setup_slack = 0.1\nsetup_slack = 0.2\nhold_slack = 0.1\n",
])
def test_slack_figures_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.slack_figures(text)


def test_worst_slacks_in_both_orders():
    slow = {"setup_slack": -0.4, "hold_slack": 0.3}
    fast = {"setup_slack": 0.2, "hold_slack": 0.05}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_slacks(corners) == {"setup_slack": -0.4, "hold_slack": 0.05}


def test_worst_slacks_needs_a_corner():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def write(path, text):
    path.write_text(text)
    return path


VIOLATION = "violation type: Short\n\tsrcs: net:_12_ net:_13_\n\tbbox = ( 1.2, 3.4 ) - ( 1.5, 3.6 ) on Layer met1\n"
LOG = "[INFO DRT-0199]   Number of violations = {}.\n"


def test_routing_violations_counted(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", VIOLATION * 3)
    log = write(tmp_path / "5_2_route.log", LOG.format(40) + LOG.format(3) + "[INFO DRT-0198] Complete detail routing.\n")
    assert flow.routing_violations(report, log) == 3


def test_routing_violations_clean(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", "")
    log = write(tmp_path / "5_2_route.log", LOG.format(12) + LOG.format(0))
    assert flow.routing_violations(report, log) == 0


def test_routing_violations_report_and_log_disagree(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", "")
    log = write(tmp_path / "5_2_route.log", LOG.format(2))
    with pytest.raises(flow.FlowError):
        flow.routing_violations(report, log)


@pytest.mark.parametrize("report_text, log_text", [
    (None, LOG.format(0)),
    ("", None),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("bbox = ( 1.2, 3.4 ) - ( 1.5, 3.6 ) on Layer met1\n", LOG.format(0)),
])
def test_routing_violations_missing_or_garbled(tmp_path, report_text, log_text):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    if report_text is not None:
        write(report, report_text)
    if log_text is not None:
        write(log, log_text)
    with pytest.raises(flow.FlowError):
        flow.routing_violations(report, log)


def test_printed_variables():
    text = "make: Entering directory '/flow'\nRESULTS_DIR: /work/results\nCORNERS: slow fast\n"
    assert flow.printed_variables(text, ["RESULTS_DIR", "CORNERS"]) == {"RESULTS_DIR": "/work/results",
                                                                       "CORNERS": "slow fast"}


@pytest.mark.parametrize("text", ["RESULTS_DIR: /work/results\n", "RESULTS_DIR: /work/results\nCORNERS: \n", ""])
def test_printed_variables_missing(text):
    with pytest.raises(flow.FlowError):
        flow.printed_variables(text, ["RESULTS_DIR", "CORNERS"])
