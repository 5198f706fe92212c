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


def test_wireload_table(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "wireload.rst").write_text(
        "Generated\n\n.. list-table::\n   :header-rows: 1\n\n"
        "   * - Figure\n     - Corner\n     - wire_scale 1\n     - wire_scale 2\n     - Move\n     - Run\n"
        "   * - ``eye_height_mv``\n     - ss\n     - 203.46\n     - 190.00\n     - -13.46 (-6.6 %)\n"
        "     - ``lane --corner ss``\n")
    records = datasheet.wireload_of(tmp_path)
    assert records == [{"figure": "`eye_height_mv`", "corner": "ss", "scale1": "203.46", "scale2": "190.00",
                        "move": "-13.46 (-6.6 %)", "run": "`lane --corner ss`"}]


def test_wireload_table_missing_column_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "wireload.rst").write_text(".. list-table::\n\n   * - Figure\n     - Corner\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wireload_of(tmp_path)
