# Model characterisation: the traces it accepts, their delays and the run lengths sized from them

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import parameters  # noqa: E402

UI = parameters.UI
LIGHT = 299792458.0
DK = 3.9


def generated(folder, name, length_mm):
    result = subprocess.run([sys.executable, str(ROOT / "channels/generate.py"), "--name", name, "--length-mm",
                             str(length_mm), "--out", str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / f"{name}.sp"


# pairs

def test_pairs_of_committed_and_generated_traces_are_accepted(tmp_path):
    assert parameters.check_pairs(parameters.PAIRS + parameters.EXTRA_PAIRS) == (
        ("long", 6), ("short", 0), ("long", 0), ("short", 6))
    generated(tmp_path, "user_200", 200)
    assert parameters.check_pairs([("user_200", boost) for boost in range(8)], tmp_path)[-1] == ("user_200", 7)


@pytest.mark.parametrize("pairs, message", [
    ([("medium", 6)], "no trace medium"),
    ([("long", 8)], "not 0..7"),
    ([("long", -1)], "not 0..7"),
    ([("long", True)], "not 0..7"),
    ([("long", 6.0)], "not 0..7"),
    ([("../long", 6)], "must be a letter"),
    ([("long", 6), ("long", 6)], "listed twice"),
    ([], "no front end"),
    ([("long",)], "not a (trace, boost) pair"),
])
def test_bad_pairs_are_refused(pairs, message):
    with pytest.raises(ValueError, match=message.replace("(", r"\(").replace(")", r"\)")):
        parameters.check_pairs(pairs)


def test_a_trace_file_without_its_subcircuit_is_refused(tmp_path):
    path = generated(tmp_path, "user_200", 200)
    (tmp_path / "other.sp").write_text(path.read_text())
    with pytest.raises(ValueError, match="no subcircuit channel_other"):
        parameters.check_pairs([("other", 7)], tmp_path)


# run lengths

def cursors_in_record(bits, delay):
    first = -int(np.floor(parameters.START / UI))
    cursors = parameters.START + UI * np.arange(first, bits) + delay
    stop = parameters.START + bits * UI
    return int(np.count_nonzero((cursors >= parameters.SETTLE) & (cursors <= stop)))


def test_fit_bits_of_the_committed_traces():
    assert parameters.bits_after_start(1099.4e-12) == 125
    assert parameters.bits_after_start(317.6e-12) == 118
    assert parameters.bits_after_start(1366.4e-12) == 128


@pytest.mark.parametrize("delay", np.linspace(20e-12, 3e-9, 61))
def test_fit_bits_are_the_fewest_that_hold_the_cursors(delay):
    needed = parameters.FIT_BITS + parameters.FIT_SPARE
    bits = parameters.bits_after_start(delay)
    assert cursors_in_record(bits, delay) >= needed
    assert cursors_in_record(bits - 1, delay) < needed


def test_cal_bits_cover_the_delay_and_the_data():
    parameters._delays.clear()
    parameters._delays[("long", (ROOT / "channels/long.sp").read_text())] = 1099.4e-12
    try:
        assert parameters.cal_bits("long") == 32
    finally:
        parameters._delays.clear()


# trace delay in ngspice

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    parameters._delays.clear()
    yield tmp_path
    parameters._delays.clear()


def test_trace_delay_is_flight_time_and_half_a_bit(run_folder):
    # The peak of a bit comes half a UI after its start plus the flight time, and dispersion
    # holds it back by a few ps more.
    for name, length, folder in (("short", 40, None), ("user_60", 60, run_folder)):
        if folder is not None:
            generated(folder, name, length)
        flight = length * 1e-3 * math.sqrt(DK) / LIGHT
        delay = parameters.trace_delay(name, folder)
        assert flight + UI / 2 < delay < flight + UI / 2 + 30e-12, (name, delay)


def test_trace_delay_of_a_missing_trace_fails(run_folder):
    with pytest.raises(ValueError, match="does not exist"):
        parameters.trace_delay("user_60", run_folder)
