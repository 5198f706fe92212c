import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import datasheet  # noqa: E402


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_by_row_and_corner(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\neye,ss,203.46,mVppd,schematic\n"
                           "retime,ss temp=0,50.5,ps,schematic\nretime,ff,59.9,ps,schematic\n")
    values = datasheet.values_of(tmp_path)
    assert values["eye"] == [("ss", 203.46, "mVppd")]
    assert datasheet.corner_cells(values["retime"]) == ["", "50.5 (temp=0)", "59.9"]


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\neye,ss,n/a,mVppd,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(tmp_path)


def test_missing_columns_fail(tmp_path):
    write_values(tmp_path, "row,value\neye,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(datasheet.ROOT, tmp_path / "no_run")


def test_limits_and_sources():
    row = {"name": "lock_time", "figure": "model.lock_us", "max": 20, "unit": "us"}
    assert datasheet.limit(row) == "at most 20 us"
    assert datasheet.source(row) == "model (estimate)"
    assert datasheet.source({"name": "eye_height", "figure": "lane.eye_height_mv"}) == "schematic"
    assert datasheet.cell("|H(f)|") == "\\|H(f)\\|"


def test_status_of_unmeasured_row():
    item = {"status": "fail", "text": "not measured"}
    assert datasheet.status_text(item, False) == "not measured"
    assert datasheet.status_text({"status": "pass", "text": "0.2 pJ/bit"}, True) == "met, printed only"
    assert datasheet.status_text(None, False) == "not in the run"


def test_status_of_a_pending_row():
    failed = {"status": "fail", "text": "0.0258 UI"}
    assert datasheet.status_text(failed, False, pending=True) == "not met, pending"
    assert datasheet.status_text(failed, False) == "missed"
    assert datasheet.status_text({"status": "pass", "text": "0.0158 UI"}, False, pending=True) == "met"
    assert datasheet.status_text({"status": "fail", "text": "not measured"}, False, pending=True) == \
        "not measured, pending"
    unbuilt = {"status": "fail", "text": "there is no [[bench]] named los yet"}
    assert datasheet.status_text(unbuilt, False, pending=True, measured=False) == "not measured, pending"
    assert datasheet.status_text(unbuilt, False, measured=False) == "not measured"
    assert datasheet.status_text({"status": "pass", "text": "0 bits"}, False, measured=False) == "met"


def test_performance_table_marks_the_pending_row_alone():
    rows = {name: {"name": name, "figure": f"clock_mismatch.{name}", "max": 0.02, "unit": "UI", "about": name}
            for name in ("even_odd", "data_edge")}
    values = {"even_odd": [("tt", 0.0158, "UI"), ("ss", 0.0258, "UI")],
              "data_edge": [("tt", 0.0176, "UI"), ("ss", 0.0291, "UI")]}
    items = {"even_odd": {"status": "fail", "text": "0.0258 UI"},
             "data_edge": {"status": "fail", "text": "0.0291 UI"}}
    lines = datasheet.performance_table(rows, values, items, {"flex_reach:spec:even_odd"}).splitlines()
    assert lines[2].startswith("| `even_odd`")
    assert lines[2].endswith("| 0.0158 | 0.0258 |  | schematic | not met, pending |")
    assert lines[3].startswith("| `data_edge`") and lines[3].endswith("| schematic | missed |")


def write_report(folder, notes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({
        "verdict": "OPEN",
        "checks": {"spec": {"items": [{"name": "eye_height", "status": "pass", "text": "194.3 mVppd"}],
                            "notes": notes},
                   "faults": {"items": []}}}))


def test_stretch_rows_read_from_the_notes(tmp_path):
    write_report(tmp_path, ["eye_height: the specification sets the eye at the slow corner",
                            "stretch row energy_per_bit, met on the schematic: 0.3528 pJ/bit (at most 0.5) at ff",
                            "stretch row jitter_tolerance, missed on the model: 0.04 UIpp (at least 0.05) at ss"])
    verdict, items, _ = datasheet.statuses_of(tmp_path)
    assert verdict == "OPEN"
    assert datasheet.status_text(items["energy_per_bit"], True) == "met, printed only"
    assert datasheet.status_text(items["jitter_tolerance"], True) == "missed, printed only"
    assert datasheet.status_text(items["eye_height"], False) == "met"
    assert "offset_before_trim" not in items


def test_stretch_note_that_does_not_say_met_is_a_miss(tmp_path):
    write_report(tmp_path, ["stretch row energy_per_bit, metered oddly: 0.3 pJ/bit"])
    _, items, _ = datasheet.statuses_of(tmp_path)
    assert items["energy_per_bit"]["status"] == "fail"


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.statuses_of(tmp_path)


def test_pending_entries(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "# open items\n\nflex_reach:spec:clock_even_odd_error  even to odd at ss, best 0.0258 UI\n"
        "los_detect   cell not built\n")
    assert datasheet.pending_entries(tmp_path) == [
        ("flex_reach:spec:clock_even_odd_error", "even to odd at ss, best 0.0258 UI"), ("los_detect", "cell not built")]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pending_entries(tmp_path)


def test_wireload_table(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "wireload.rst").write_text(
        "Generated by ``make wireload`` (benches/wireload.py) at commit abc1234 on 2026-12-20.\n\n.. list-table::\n   :header-rows: 1\n\n"
        "   * - Figure\n     - Corner\n     - wire_scale 1\n     - wire_scale 2\n     - Move\n     - Run\n"
        "   * - ``eye_height_mv``\n     - ss\n     - 203.46\n     - 190.00\n     - -13.46 (-6.6 %)\n"
        "     - ``lane --corner ss``\n")
    commit, records = datasheet.wireload_of(tmp_path)
    assert commit == "abc1234"
    assert records == [{"figure": "`eye_height_mv`", "corner": "ss", "scale1": "203.46", "scale2": "190.00",
                        "move": "-13.46 (-6.6 %)", "run": "`lane --corner ss`"}]


def test_wireload_table_missing_column_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "wireload.rst").write_text("Generated by ``make wireload`` (benches/wireload.py) at commit "
                                                   "abc1234 on 2026-12-20.\n\n.. list-table::\n\n   * - Figure\n"
                                                   "     - Corner\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wireload_of(tmp_path)


def test_wireload_table_without_its_origin_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "wireload.rst").write_text(".. list-table::\n\n   * - Figure\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wireload_of(tmp_path)


def write_flow_log(folder, text):
    (folder / "spec" / "flow" / "tt").mkdir(parents=True)
    (folder / "spec" / "flow" / "tt" / "command.log").write_text(text)


def test_flow_figures(tmp_path):
    write_flow_log(tmp_path, "setup_slow_ns = 0.0121\ncells = 4012\narea_um2 = 512.34\n")
    assert datasheet.flow_figures(tmp_path) == (4012, 512.34)


@pytest.mark.parametrize("text", ["cells = 4012\n", "cells = many\narea_um2 = 512.34\n", ""])
def test_flow_figures_missing_fail(tmp_path, text):
    write_flow_log(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_figures(tmp_path)


def test_readme_sections_link_plots_from_doc(tmp_path):
    (tmp_path / "README.md").write_text(
        "# x\n\nfirst\n\nsecond\n\n```\ndiagram\n```\n\n"
        + "".join(f"{heading}\n\ntext of {heading}\n\n" for heading in datasheet.README_SECTIONS[:-1])
        + f"{datasheet.README_SECTIONS[-1]}\n\n![trace](doc/training.png)\n")
    parts = datasheet.readme_parts(tmp_path)
    assert parts[datasheet.README_SECTIONS[-1]] == "![trace](training.png)"


def test_readme_section_missing_fails(tmp_path):
    (tmp_path / "README.md").write_text("# x\n\nfirst\n\nsecond\n\n```\ndiagram\n```\n\n### Registers\n\ntable\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.readme_parts(tmp_path)


def write_constraints(root, text):
    (root / "flow").mkdir(parents=True, exist_ok=True)
    (root / "flow" / "constraint.sdc").write_text(text)


def test_clock_uncertainty_read_from_the_constraints(tmp_path):
    write_constraints(tmp_path, "create_clock -period 625 [get_ports ck1g6]\nset_clock_uncertainty 14.8 [all_clocks]\n")
    assert datasheet.clock_uncertainty(tmp_path) == "14.8"


@pytest.mark.parametrize("text", ["create_clock -period 625 [get_ports ck1g6]\n",
                                  "set_clock_uncertainty 5 [all_clocks]\nset_clock_uncertainty 9.8 [all_clocks]\n",
                                  "set_clock_uncertainty x [all_clocks]\n"])
def test_clock_uncertainty_missing_twice_or_garbled_fails(tmp_path, text):
    write_constraints(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.clock_uncertainty(tmp_path)


def test_clock_uncertainty_of_the_project():
    assert datasheet.clock_uncertainty(datasheet.ROOT) == "14.8"
