# Lane model closed around the clock-recovery logic (lane_top in Verilator), on a synthetic front end

import numpy as np
import pytest

from flexreach import model, wake

SMOOTH = model.ROOT / "tests/cases/model_smooth.params"
RUN_NS = 28_000  # 20 us and 100,000 bits
MODE_SHORT = ("mode", 0, 50)


@pytest.fixture(scope="module")
def lane(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane_top")
    command = model.build(folder / "build")

    def run(name, **settings):
        return model.run_scenario(command, folder / name, model.Scenario(params=SMOOTH, **settings))

    return run


def after_release(result, verdict):
    return result.record.words[result.record.words["time_ps"] > verdict.release_ps]


def turns(codes):
    """Whole interpolator turns that a code sequence of single steps makes."""
    steps = (np.diff(codes.astype(int)) + 32) % 64 - 32
    assert np.all(np.abs(steps) <= 1)
    return abs(int(steps.sum())) // 64


@pytest.mark.parametrize("trace", ["long", "short"])
@pytest.mark.parametrize("ppm", [300, -300])
def test_lock_at_300_ppm(lane, trace, ppm):
    result = lane(f"{trace}_{ppm}", trace=trace, ppm=ppm, run_ns=RUN_NS,
                  writes=[MODE_SHORT] if trace == "short" else [])
    verdict = wake.judge(result.record, result.sent)
    assert verdict.passed, verdict.reason
    assert verdict.lock_time_ps < 20e6
    assert verdict.stretch_bits >= 100_000

    words = after_release(result, verdict)
    assert np.all(words["boost"] == (0 if trace == "short" else 6))
    # DR-8: at least 20 interpolator turns inside the error-free stretch
    stretch = words["time_ps"] >= verdict.stretch_start_ps
    assert turns(words["code_d"][stretch]) >= 20
    # the far end runs faster at positive ppm, so the codes fall and the frequency register is negative
    assert np.sign(words["freq"][-1]) == -np.sign(ppm)
    assert words["checker_lock"][-1] == 1
    assert result.cpu_seconds < 10


@pytest.mark.parametrize("pattern", ["zeros", "ones"])
def test_constant_far_end_never_locks(lane, pattern):
    result = lane(pattern, pattern=pattern, run_ns=8_000)
    verdict = wake.judge(result.record, result.sent)
    assert not verdict.passed and "sent only" in verdict.reason
    assert after_release(result, verdict)["checker_lock"].max() == 0


def test_rst_n_pulse_relocks(lane):
    result = lane("pulse", ppm=300, run_ns=RUN_NS, rst_pulses=[(12_000, 20)])
    verdict = wake.judge(result.record, result.sent)
    assert verdict.release_ps == pytest.approx(12_020_000, abs=1)
    assert verdict.passed, verdict.reason
    assert verdict.stretch_start_ps > verdict.release_ps


def test_record_carries_the_scenario(lane):
    result = lane("scenario", trace="short", ppm=-100, pattern="prbs31", run_ns=2_000,
                  writes=[MODE_SHORT, ("prbs", 1, 60)])
    record, sent = result.record, result.sent
    assert record.run["trace"] == "short" and record.run["pattern"] == "prbs31"
    assert float(record.run["ppm"]) == -100
    writes = [event for event in record.events if event.what == "write"]
    addresses = model.register_addresses()
    assert [event.values for event in writes] == [(addresses["mode"], 0), (addresses["prbs"], 1)]
    assert record.releases() == [100_000.0]
    assert sent.pattern == "prbs31" and sent.ui_far_ps == pytest.approx(78.125 / (1 - 100e-6), abs=1e-6)
    assert record.end_ps == pytest.approx(2e6)
    times = record.words["time_ps"]
    # a word is 16 UI, moved by jitter and at most one code step (2.4 ps a 6.4 GHz cycle)
    assert np.abs(np.diff(times[10:]) - 1250).max() < 20
    # the status register, read back a word late, carries the sequencer state in its low bits
    # (the port reads the written register during a write, so this is checked after the writes)
    late = np.flatnonzero(times > 70_000)
    assert np.array_equal(record.words["status"][late[1:]] & 7, record.words["state"][late[:-1]])
    # every word has its sent bits: the far end ran past the last word
    assert sent.start_ps + sent.bits.size * sent.ui_far_ps > times[-1]
