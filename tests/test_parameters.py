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


# CTLE offset trim

@pytest.fixture
def ctle_runs(monkeypatch, tmp_path):
    """ctle_trim_line against logs that give the output at each code, and the decks it wrote."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(parameters.spice, "preamble", lambda title, includes=(): title + "\n")
    decks = {}

    def install(outputs):
        def run(deck, folder, name):
            code = int(name.rsplit("_", 1)[1])
            decks[code] = deck
            value = outputs.get(code)
            return "" if value is None else f"ctle_output = {value:.6e}\n"
        monkeypatch.setattr(parameters.spice, "run", run)
        return decks

    return install


def test_ctle_trim_line_from_three_codes(ctle_runs):
    decks = ctle_runs({0: -64.7e-3, 32: -0.01e-3, 63: 62.7e-3})
    output, step, bow = parameters.ctle_trim_line(6)
    assert step == pytest.approx(127.4e-3 / 63)
    assert output == pytest.approx(-0.01e-3)
    assert bow == pytest.approx(-0.01e-3 - (-64.7e-3 + 32 * step))
    assert sorted(decks) == [0, 32, 63]
    # code 63 on every line and cal high, the boost of the run
    assert all(f"Vtrim_ctle{bit} trim_ctle{bit} 0 {{vdd*1}}" in decks[63] for bit in range(6))
    assert all(f"Vtrim_ctle{bit} trim_ctle{bit} 0 {{vdd*0}}" in decks[0] for bit in range(6))
    assert "Vcal cal 0 {vdd}" in decks[32] and "Vboost1 boost1 0 {vdd*1}" in decks[32]


@pytest.mark.parametrize("outputs", [{0: 64.7e-3, 32: 0.0, 63: -62.7e-3}, {0: -1e-6, 32: 0.0, 63: 1e-6}])
def test_ctle_trim_line_refuses_a_falling_or_missing_trim(ctle_runs, outputs):
    ctle_runs(outputs)
    with pytest.raises(parameters.spice.SpiceError, match="a higher code must raise it"):
        parameters.ctle_trim_line(6)


def test_ctle_trim_line_fails_on_a_missing_result(ctle_runs):
    ctle_runs({0: -64.7e-3, 63: 62.7e-3})
    with pytest.raises(parameters.spice.SpiceError, match="ctle_output"):
        parameters.ctle_trim_line(6)


# ckb edges for the odd samplers

CLOCK_PERIOD = parameters.PERIOD
LEVEL = 0.35


def square(times, delay):
    """A 0.7 V clock with 10 ps tanh edges, rising at delay and every period on."""
    phase = np.sin(2 * np.pi * (times - delay) / CLOCK_PERIOD)
    return LEVEL + LEVEL * np.tanh(3 * phase)


def clock_pair(skew, early=0.0):
    """ck rising at 20 ps, ckb skew after half a period on, its first edge moved by early."""
    times = np.arange(0, 6 * CLOCK_PERIOD, 0.1e-12)
    ck = square(times, 20e-12)
    ckb = square(times, 20e-12 + CLOCK_PERIOD / 2 + skew)
    if early:
        first = times < 20e-12 + 0.75 * CLOCK_PERIOD
        ckb[first] = square(times[first], 20e-12 + CLOCK_PERIOD / 2 + skew + early)
    return times, ck, ckb


@pytest.mark.parametrize("skew", [-6.8e-12, 3.1e-12, 0.0])
def test_ckb_skew_read_back(skew):
    times, ck, ckb = clock_pair(skew)
    edges = parameters.measure.crossings(times, ck, LEVEL, "rise")[1:4]
    rises = parameters.complement_rises(times, ckb, LEVEL, edges, CLOCK_PERIOD)
    assert rises - edges - CLOCK_PERIOD / 2 == pytest.approx(np.full(3, skew), abs=0.1e-12)


def test_ckb_taken_after_ck_and_not_before():
    # the ckb edge before the ck edge read is 7 ps early, the one after it is on time
    times, ck, ckb = clock_pair(0.5e-12, early=-7e-12)
    edge = parameters.measure.crossings(times, ck, LEVEL, "rise")[1:2]
    rises = parameters.complement_rises(times, ckb, LEVEL, edge, CLOCK_PERIOD)
    assert rises[0] - edge[0] - CLOCK_PERIOD / 2 == pytest.approx(0.5e-12, abs=0.1e-12)


def test_ckb_in_phase_with_ck_fails():
    times, ck, _ = clock_pair(0.0)
    edges = parameters.measure.crossings(times, ck, LEVEL, "rise")[1:3]
    with pytest.raises(parameters.spice.SpiceError, match="not about half a period"):
        parameters.complement_rises(times, ck, LEVEL, edges, CLOCK_PERIOD)
    with pytest.raises(parameters.spice.SpiceError, match="not about half a period"):
        parameters.complement_rises(times, 2 * LEVEL - ck, LEVEL, edges - CLOCK_PERIOD / 2, CLOCK_PERIOD)


def test_missing_ckb_edge_fails():
    times, ck, ckb = clock_pair(0.0)
    edges = parameters.measure.crossings(times, ck, LEVEL, "rise")
    with pytest.raises(parameters.spice.SpiceError, match="no complement rising edge"):
        parameters.complement_rises(times, np.zeros_like(times), LEVEL, edges[:1], CLOCK_PERIOD)
    with pytest.raises(parameters.spice.SpiceError, match="no complement rising edge"):
        parameters.complement_rises(times, ckb, LEVEL, edges[-1:] + CLOCK_PERIOD / 2, CLOCK_PERIOD)
