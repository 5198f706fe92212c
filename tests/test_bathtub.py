# Bathtub script: the transistor lane runs and their outputs, with a stand-in for the sign-off tool

import importlib.util
import os
import stat
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bathtub", Path(__file__).resolve().parent.parent / "benches/bathtub.py")
bathtub = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bathtub)

OUTPUT = """# the logic on the model holds boost 6, code_d 50, code_e 0
code_offset = {offset}
code_d = {code}
code_e = 0
errors = {errors}
bits_compared = 256
edge_errors = 0
"""

# Writes the bench's output where the sign-off tool would, with two errors at +4 codes, and
# fails outright at the offset named by FAIL_AT.
STAND_IN = """#!/bin/sh
out=""
while [ $# -gt 0 ]; do
  if [ "$1" = "--out" ]; then out="$2"; fi
  shift
done
[ "$CODE_OFFSET" = "$FAIL_AT" ] && exit 1
mkdir -p "$out/spec/lane_held/ss"
errors=0
[ "$CODE_OFFSET" = "4" ] && errors=2
printf 'code_offset = %s\\ncode_d = %s\\nerrors = %s\\nbits_compared = 256\\n' "$CODE_OFFSET" "$((48 + CODE_OFFSET))" \
  "$errors" > "$out/spec/lane_held/ss/command.log"
echo "lane ss: errors=$errors ($CHANNEL)"
"""


def write_output(out, offset, text):
    folder = bathtub.lane_folder(out, offset) / "spec" / "lane_held" / "ss"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_lane_output_is_read(tmp_path):
    write_output(tmp_path, -2, OUTPUT.format(offset=-2, code=46, errors=3))
    point = bathtub.read_lane(tmp_path, -2)
    assert point["errors"] == 3 and point["bits"] == 256 and point["code_d"] == 46 and point["offset"] == -2


BROKEN = {
    "no_errors": lambda text: text.replace("errors = 3\n", ""),
    "no_bits": lambda text: text.replace("bits_compared = 256\n", ""),
    "garbled": lambda text: text.replace("errors = 3", "errors = three"),
    "other_offset": lambda text: text.replace("code_offset = -2", "code_offset = 2"),
    "no_offset": lambda text: text.replace("code_offset = -2\n", ""),
    "too_many": lambda text: text.replace("errors = 3", "errors = 300"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_lane_output_fails(tmp_path, name):
    write_output(tmp_path, -2, BROKEN[name](OUTPUT.format(offset=-2, code=46, errors=3)))
    with pytest.raises(RuntimeError):
        bathtub.read_lane(tmp_path, -2)


def test_missing_lane_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bathtub.read_lane(tmp_path, 0)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text(STAND_IN)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("FAIL_AT", raising=False)
    return tmp_path / "out"


def test_lane_runs_take_their_offsets(stand_in):
    stand_in.mkdir()
    points = bathtub.run_lanes(stand_in, (-4, 0, 4))
    assert [point["offset"] for point in points] == [-4, 0, 4]
    assert [point["code_d"] for point in points] == [44, 48, 52]
    assert [point["errors"] for point in points] == [0, 0, 2]
    assert (stand_in / "lane-ss-4.log").read_text().strip() == "lane ss: errors=2 (long)"


def test_a_failed_lane_run_fails(stand_in, monkeypatch):
    stand_in.mkdir()
    monkeypatch.setenv("FAIL_AT", "-2")
    with pytest.raises(RuntimeError, match=r"offset -2"):
        bathtub.run_lanes(stand_in, (-2, 2))


def test_a_stopped_run_is_kept_without_a_count(tmp_path):
    (tmp_path / "lane-ss-4.log").write_text("row lane_errors, not measured: ... doAnalyses: TRAN:  Timestep too "
                                            "small; time = 6.19505e-09, timestep = 2.5e-24: trouble\n")
    point = bathtub.stopped_run(tmp_path, 4)
    assert point["offset"] == 4 and abs(point["stopped_ns"] - 6.195) < 1e-3 and "errors" not in point
    (tmp_path / "lane-ss-2.log").write_text("lane: exit 1; Error: unknown subckt\n")
    assert bathtub.stopped_run(tmp_path, 2) is None
    assert bathtub.stopped_run(tmp_path, -2) is None
