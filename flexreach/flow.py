"""Figures of the logic's layout, read from the flow's own reports."""

import json
import math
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


# launch delay of the deserialiser outputs: the SDC against the lane's recorded figures

LAUNCH = re.compile(r"^set_input_delay\s+-clock\s+ck1g6\s+-clock_fall\s+-(max|min)\s+(\S+)\s+\$q_ports\s*$")
FIGURE_ROW = re.compile(r"^\s*\* - ``(\w+)``\s*$")
CELL = re.compile(r"^\s*- (.*?)\s*$")


def sdc_launch(text):
    """Latest and earliest q_* launch in ps that the SDC gives the deserialiser outputs."""
    found = {}
    for line in text.splitlines():
        match = LAUNCH.match(line.strip())
        if not match:
            continue
        if match[1] in found:
            raise FlowReportError(f"the SDC sets the -{match[1]} launch of the q ports twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise FlowReportError(f"unread launch delay: {line.strip()!r}") from None
        if not math.isfinite(found[match[1]]):
            raise FlowReportError(f"unread launch delay: {line.strip()!r}")
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowReportError(f"the SDC sets no -{' or -'.join(sorted(missing))} launch delay on the q ports")
    return found


def recorded_launch(text):
    """Latest and earliest q_* launch in ps in the wire-load document, over its corners and both wire scales.

    Returns the figures, the corner and wire scale of each, and the document's first line, which
    names the run that made it.
    """
    lines = text.splitlines()
    if not lines or not lines[0].startswith("Generated by"):
        raise FlowReportError("the wire-load document does not begin by naming the run that made it")
    rows = {"q_delay_max_ps": [], "q_delay_min_ps": []}
    for index, line in enumerate(lines):
        match = FIGURE_ROW.match(line)
        if not match or match[1] not in rows:
            continue
        cells = [CELL.match(item) for item in lines[index + 1:index + 4]]
        if not all(cells):
            raise FlowReportError(f"unread {match[1]} row of the wire-load document")
        corner = cells[0][1]
        try:
            values = [float(cell[1]) for cell in cells[1:]]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise FlowReportError(f"unread {match[1]} values at {corner}: {cells[1][1]!r}, {cells[2][1]!r}")
        rows[match[1]] += [(value, corner, scale) for value, scale in zip(values, (1, 2))]
    missing = [name for name, values in rows.items() if not values]
    if missing:
        raise FlowReportError(f"the wire-load document has no {' or '.join(missing)} row")
    return {"max": max(rows["q_delay_max_ps"]), "min": min(rows["q_delay_min_ps"]), "run": lines[0]}


def launch_check(sdc_text, record_text):
    """The SDC's q_* launch beside the recorded figures; raises when the SDC is the looser of the two
    (a latest launch below the recorded latest, or an earliest above the recorded earliest)."""
    constraint = sdc_launch(sdc_text)
    recorded = recorded_launch(record_text)
    result = {"constraint_max": constraint["max"], "constraint_min": constraint["min"],
              "recorded_max": recorded["max"][0], "recorded_min": recorded["min"][0],
              "where_max": recorded["max"][1:], "where_min": recorded["min"][1:], "run": recorded["run"]}
    problems = []
    if result["constraint_max"] < result["recorded_max"]:
        problems.append(f"the latest launch {result['constraint_max']:g} ps is below the recorded "
                        f"{result['recorded_max']:g} ps")
    if result["constraint_min"] > result["recorded_min"]:
        problems.append(f"the earliest launch {result['constraint_min']:g} ps is above the recorded "
                        f"{result['recorded_min']:g} ps")
    result["problems"] = problems
    return result


def read_launch(sdc, record):
    """launch_check on the files; a missing file fails."""
    try:
        return launch_check(Path(sdc).read_text(), Path(record).read_text())
    except OSError as error:
        raise FlowReportError(f"missing launch figures: {error}") from error
