"""Figures of the logic's layout, read from the flow's own reports."""

import json
import re
from pathlib import Path


class FlowReportError(ValueError):
    pass


CORNERS = ("slow", "fast")
SLACK = re.compile(r"^(setup|hold)_ps (-?\d+(?:\.\d+)?)$")


def corner_slack(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    if f"corner {corner}" not in text.splitlines():
        raise FlowReportError(f"timing log of the {corner} corner names no corner {corner}")
    found = {}
    for line in text.splitlines():
        if line.startswith(("setup_ps", "hold_ps")):
            match = SLACK.match(line.strip())
            if not match:
                raise FlowReportError(f"unread slack line: {line!r}")
            if match[1] in found:
                raise FlowReportError(f"{match[1]} slack printed twice at the {corner} corner")
            found[match[1]] = float(match[2]) / 1000
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise FlowReportError(f"no {' or '.join(sorted(missing))} slack at the {corner} corner")
    return found


def synth_line_slack(text, lines=36):
    """Worst setup slack in ns of the interpolator lines in the synthesised logic's timing log."""
    if "corner slow" not in text.splitlines():
        raise FlowReportError("synthesis timing log names no corner slow")
    paths = re.findall(r"^pi_paths (\d+)$", text, re.MULTILINE)
    if paths != [str(lines)]:
        raise FlowReportError(f"synthesis timing log times {paths or 'no'} paths to the {lines} interpolator lines")
    found = [line for line in text.splitlines() if line.startswith("pi_setup_ps")]
    if len(found) != 1:
        raise FlowReportError(f"synthesis timing log prints {len(found)} slack lines for the interpolator lines")
    match = re.fullmatch(r"pi_setup_ps (-?\d+(?:\.\d+)?)", found[0].strip())
    if not match:
        raise FlowReportError(f"unread slack line: {found[0]!r}")
    return float(match[1]) / 1000


def read_synth_run(work):
    """Slack of the interpolator lines from one run of flow.sh that stopped after synthesis."""
    try:
        return synth_line_slack((Path(work) / "timing_synth.log").read_text())
    except OSError as error:
        raise FlowReportError(f"missing synthesis timing log: {error}") from error


def gated_lines(text, lines=36):
    """Interpolator lines whose path from their flop passes a gate of more than one input."""
    found = dict(re.findall(r"^(pi_lines|pi_lines_gated) (\d+)$", text, re.MULTILINE))
    if set(found) != {"pi_lines", "pi_lines_gated"}:
        raise FlowReportError("timing log does not count the interpolator lines")
    if int(found["pi_lines"]) != lines:
        raise FlowReportError(f"timing log counts {found['pi_lines']} interpolator lines, not {lines}")
    return int(found["pi_lines_gated"])


def route_violations(report, log):
    """Markers in the detailed router's report, which must agree with its last count."""
    markers = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowReportError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != markers:
        raise FlowReportError(
            f"route report holds {markers} markers, the router's last count is {counts[-1]}"
        )
    return markers


def cells_and_area(metrics):
    """Standard cells and their area in um2 from the final metrics."""
    try:
        data = json.loads(metrics)
        return (
            int(data["finish__design__instance__count__stdcell"]),
            float(data["finish__design__instance__area__stdcell"]),
        )
    except (ValueError, KeyError, TypeError) as error:
        raise FlowReportError(f"unread final metrics: {error}") from error


def read_run(work):
    """Every figure of one flow run folder."""
    work = Path(work)
    folders = {
        kind: work / kind / "asap7" / "flex_reach" / "base" for kind in ("logs", "reports")
    }
    try:
        figures = {}
        gated = []
        for corner in CORNERS:
            text = (work / f"timing_{corner}.log").read_text()
            slack = corner_slack(text, corner)
            figures[f"setup_{corner}_ns"] = slack["setup"]
            figures[f"hold_{corner}_ns"] = slack["hold"]
            gated.append(gated_lines(text))
        figures["pi_lines_gated"] = max(gated)
        figures["route_violations"] = route_violations(
            (folders["reports"] / "5_route_drc.rpt").read_text(),
            (folders["logs"] / "5_2_route.log").read_text(),
        )
        cells, area = cells_and_area((folders["logs"] / "6_report.json").read_text())
    except OSError as error:
        raise FlowReportError(f"missing flow report: {error}") from error
    figures["cells"] = cells
    figures["area_um2"] = area
    return figures
