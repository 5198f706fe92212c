"""Reading the flow's timing logs, route report and metrics."""

import json

import pytest

from flexreach import flow

SLOW = """Startpoint: words.newer
corner slow
setup_ps 12.50
hold_ps -3.25
"""

REPORT = """violation type: Short
    srcs: net:a net:b
    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer M2
violation type: EOL
    srcs: net:c
    bbox = ( 3.0, 2.0 ) - ( 3.2, 2.1 ) on Layer M3
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
"""


# slack

def test_known_slack_in_ns():
    assert flow.corner_slack(SLOW, "slow") == {"setup": 0.0125, "hold": -0.00325}


def test_hold_before_setup_reads_the_same():
    text = "corner fast\nhold_ps 4.00\nsetup_ps 30.00\n"
    assert flow.corner_slack(text, "fast") == {"setup": 0.030, "hold": 0.004}


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_ps 12.50\n",
    "corner slow\nsetup_ps 12.50\nhold_ps nan\n",
    "corner slow\nsetup_ps 12.50\nhold_ps 1.0\nhold_ps 2.0\n",
    "corner fast\nsetup_ps 12.50\nhold_ps 1.0\n",
    "",
])
def test_broken_timing_log_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.corner_slack(text, "slow")


# route

def test_route_markers_counted():
    assert flow.route_violations(REPORT, ROUTE_LOG) == 2


def test_clean_route():
    assert flow.route_violations("", ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    (REPORT, ROUTE_LOG.replace("= 2.", "= 3.")),
    (REPORT, "detailed routing done\n"),
    ("", ROUTE_LOG),
])
def test_route_report_and_log_disagreeing_fails(report, log):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(report, log)


# metrics

def test_cells_and_area():
    metrics = json.dumps({"finish__design__instance__count__stdcell": 3366,
                          "finish__design__instance__area__stdcell": 439.5})
    assert flow.cells_and_area(metrics) == (3366, 439.5)


@pytest.mark.parametrize("metrics", ["{", "{}", json.dumps({"finish__design__instance__count__stdcell": 1})])
def test_broken_metrics_fail(metrics):
    with pytest.raises(flow.FlowReportError):
        flow.cells_and_area(metrics)


def test_missing_run_fails(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.read_run(tmp_path)


# interpolator lines

def test_gated_lines_counted():
    assert flow.gated_lines("corner slow\npi_lines 36\npi_lines_gated 2\n") == 2


@pytest.mark.parametrize("text", ["pi_lines 36\n", "pi_lines 18\npi_lines_gated 0\n", "pi_lines_gated 0\n"])
def test_lines_not_counted_fail(text):
    with pytest.raises(flow.FlowReportError):
        flow.gated_lines(text)


# interpolator lines after synthesis

SYNTH = "corner slow\npi_paths 36\npi_setup_ps 372.19\n"


def test_synth_line_slack_in_ns():
    assert flow.synth_line_slack(SYNTH) == pytest.approx(0.37219, abs=1e-9)
    assert flow.synth_line_slack(SYNTH.replace("372.19", "-76.36")) == pytest.approx(-0.07636, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    SYNTH.replace("corner slow\n", ""),
    SYNTH.replace("pi_paths 36", "pi_paths 35"),
    SYNTH.replace("pi_paths 36\n", ""),
    SYNTH.replace("pi_setup_ps 372.19\n", ""),
    SYNTH.replace("372.19", "n/a"),
    SYNTH + "pi_setup_ps 12.00\n",
])
def test_synth_log_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.synth_line_slack(text)


def test_synth_run_without_log_fails(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.read_synth_run(tmp_path)
