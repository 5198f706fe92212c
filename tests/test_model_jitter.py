# Lane model: sinusoidal jitter, the data samplers' code offset and the phase margin log

import math

import numpy as np
import pytest

from flexreach import jitter, model

CASES = model.ROOT / "tests/cases"
SINGLE_TAP = CASES / "model_single_tap.params"
SMOOTH = CASES / "model_smooth.params"
UI = 78.125
PERIOD = 156.25
START = 1500.0
T0 = 4.375
STEP = PERIOD / 64
WINDOW = UI / 2


@pytest.fixture(scope="module")
def bench(tmp_path_factory, open_loop_command):
    folder = tmp_path_factory.mktemp("open_loop_jitter")
    command = open_loop_command

    def run(name, check=True, **plusargs):
        where = folder / name
        arguments = {"params": SINGLE_TAP, "run_ns": 200, "samples": "samples.txt", "sent": "sent.txt",
                     "jitter_ui": 0}
        arguments.update(plusargs)
        return where, model.run(command, where, arguments, check=check)

    run.command = command
    return run


def samples_of(folder, stream):
    samples = model.read_samples(folder / "samples.txt")
    return samples[samples["stream"] == stream]


# sinusoidal jitter

def test_sinusoidal_jitter_moves_every_sampler(bench):
    plain, _ = bench("sj_plain")
    moved, _ = bench("sj_moved", sj_uipp=0.5, sj_mhz=100, sj_from_ns=20)
    for stream in ("de", "do", "ee", "eo"):
        before, after = samples_of(plain, stream), samples_of(moved, stream)
        assert before.size == after.size
        t = before["nominal_ps"]
        # 0.5 UIpp is 19.53 ps of peak, later in the first half period after 20 ns
        expected = np.where(t >= 20_000, 0.25 * UI * np.sin(2 * math.pi * 100e6 * (t - 20_000) * 1e-12), 0.0)
        assert np.allclose(after["nominal_ps"] - t, expected, atol=2e-3)
        assert np.allclose(after["instant_ps"], after["nominal_ps"])
        assert (after["nominal_ps"] - t).max() == pytest.approx(0.25 * UI, abs=0.05)


def test_sinusoidal_jitter_needs_a_frequency(bench):
    _, outcome = bench("sj_no_frequency", check=False, sj_uipp=0.2)
    assert outcome.returncode != 0 and "sj_mhz" in outcome.output


# data code offset

@pytest.mark.parametrize("code, offset", [(16, 5), (16, -5), (60, 8), (3, -8)])
def test_code_offset_moves_the_data_samplers_only(bench, code, offset):
    plain, _ = bench(f"offset_plain_{code}", code_d=code)
    moved, _ = bench(f"offset_{code}_{offset:+d}", code_d=code, code_offset_d=offset)
    for stream in ("de", "do", "ee", "eo"):
        before, after = samples_of(plain, stream), samples_of(moved, stream)
        shift = offset * STEP if stream in ("de", "do") else 0.0
        count = min(before.size, after.size)
        # a wrap of the offset code moves the sample by whole codes, not by a clock cycle
        assert np.allclose(after["instant_ps"][:count] - before["instant_ps"][:count], shift, atol=1e-3)


def test_code_offset_from_a_given_time(bench):
    plain, _ = bench("offset_later_plain", code_d=16)
    moved, _ = bench("offset_later", code_d=16, code_offset_d=-12, code_offset_from_ns=100)
    for stream in ("de", "do"):
        before, after = samples_of(plain, stream), samples_of(moved, stream)
        count = min(before.size, after.size)
        shift = after["instant_ps"][:count] - before["instant_ps"][:count]
        late = before["instant_ps"][:count] > 100_000 + PERIOD
        early = before["instant_ps"][:count] < 100_000
        assert late.sum() > 300 and early.sum() > 300
        assert np.allclose(shift[early], 0.0, atol=1e-3) and np.allclose(shift[late], -12 * STEP, atol=1e-3)


def test_code_offset_beyond_half_a_turn_is_fatal(bench):
    _, outcome = bench("offset_too_far", check=False, code_offset_d=40)
    assert outcome.returncode != 0 and "code_offset_d" in outcome.output


# phase margins

def margins_run(bench, name, **plusargs):
    folder, _ = bench(name, margins="margins.txt", **plusargs)
    return folder, model.read_margins(folder / "margins.txt")


@pytest.mark.parametrize("code, fraction", [(4, 0.125), (10, 0.3125), (24, 0.75), (28, 0.875)])
def test_margins_of_a_single_tap(bench, code, fraction):
    # v_in is +-100 mV with the sign of bit floor((t - START - T0) / UI), so a sample a fraction f
    # into bit k sees a crossing f UI before it when bit k-1 differs and (1 - f) UI after it when
    # bit k+1 differs, each within half a UI or else the window
    folder, read = margins_run(bench, f"single_tap_{code}", code_d=code)
    sent = model.read_sent(folder / "sent.txt").bits
    assert read.window_ps == pytest.approx(WINDOW)
    position = (read.samples["nominal_ps"] - START - T0) / UI
    samples = read.samples[(position > 2) & (position < sent.size - 2)]
    assert samples.size > 100
    position = (samples["nominal_ps"] - START - T0) / UI
    bit = np.floor(position).astype(int)
    assert np.allclose(position - bit, fraction)
    assert np.array_equal(samples["bit"], bit)
    assert np.array_equal(samples["sent"], sent[bit]) and np.array_equal(samples["decision"], sent[bit])
    left = np.where((sent[bit - 1] != sent[bit]) & (fraction * UI < WINDOW), fraction * UI, WINDOW)
    right = np.where((sent[bit + 1] != sent[bit]) & ((1 - fraction) * UI < WINDOW), (1 - fraction) * UI, WINDOW)
    assert np.allclose(samples["left_ps"], left, atol=0.05)
    assert np.allclose(samples["right_ps"], right, atol=0.05)
    assert (samples["left_ps"] < WINDOW).any() or (samples["right_ps"] < WINDOW).any()
    # the nominal instants are the samplers' own
    for stream in ("de", "do"):
        mine = samples_of(folder, stream)
        logged = samples[samples["stream"] == stream]
        at = np.searchsorted(mine["cycle"], logged["cycle"])
        assert np.allclose(mine["nominal_ps"][at], logged["nominal_ps"], atol=1e-3)


def test_margins_follow_the_code_offset(bench):
    _, plain = margins_run(bench, "margin_offset_plain", code_d=16)
    _, moved = margins_run(bench, "margin_offset_moved", code_d=16, code_offset_d=4)
    assert moved.code_offset_d == 4
    assert np.allclose(moved.samples["nominal_ps"] - plain.samples["nominal_ps"], 4 * STEP, atol=1e-3)


def smooth_input(sent):
    """v_in of the smooth case (long, boost 6) in mV as a function of time in ps, written out afresh."""
    fields = {line.split()[0] + " " + " ".join(line.split()[1:3]): line.split()[3:]
              for line in SMOOTH.read_text().splitlines() if line.startswith(("pulse long 6", "dc long 6"))}
    t0, dt, count, *values = fields["pulse long 6"]
    table_t = float(t0) + float(dt) * np.arange(int(count))
    table_v = 1000.0 * np.array(values, dtype=float)
    dc = float(fields["dc long 6"][0])
    symbols = 2.0 * sent - 1.0

    def level(times):
        times = np.asarray(times)
        first = max(int((times.min() - START - table_t[-1]) // UI), 0)
        last = min(int((times.max() - START - table_t[0]) // UI) + 1, sent.size - 1)
        bits = np.arange(first, last + 1)
        terms = np.interp(times[:, None] - START - bits[None, :] * UI, table_t, table_v, left=0.0, right=0.0)
        return dc + (terms * symbols[bits][None, :]).sum(axis=1)

    return level


def test_margins_of_a_smooth_pulse_match_the_same_sum(bench):
    # crossings of the pulse sum evaluated on a 0.01 ps grid
    folder, read = margins_run(bench, "smooth", params=SMOOTH, code_d=12, run_ns=60)
    sent = model.read_sent(folder / "sent.txt").bits
    level_of = smooth_input(sent)
    threshold = {"de": 3.0, "do": -2.0}
    checked = 0
    for sample in read.samples[20:]:
        t0 = sample["nominal_ps"]
        for side, direction in (("left_ps", -1), ("right_ps", 1)):
            offsets = np.arange(0.0, WINDOW + 0.5, 0.01)
            values = level_of(t0 + direction * offsets) - threshold[sample["stream"]]
            changed = np.flatnonzero((values > 0) != (values[0] > 0))
            expected = WINDOW
            if changed.size:
                index = changed[0]
                expected = min(offsets[index - 1] + 0.01 * values[index - 1] / (values[index - 1] - values[index]),
                               WINDOW)
            assert sample[side] == pytest.approx(expected, abs=0.01)
            checked += expected < WINDOW
    assert checked > 100


def test_margin_log_of_a_closed_loop_run(tmp_path):
    # the logic locked on the smooth front end at 0 ppm, then a small and a large sinusoid
    command = model.build(tmp_path / "build")
    results = {}
    for amplitude in (0.1, 3.0):
        scenario = model.Scenario(params=str(SMOOTH), run_ns=7500, sj_uipp=amplitude, sj_mhz=7.68, sj_from_ns=5500,
                                  margins_from_ns=5600, jitter_ui=0.03)
        results[amplitude] = model.run_scenario(command, tmp_path / f"sj_{amplitude}", scenario)
    small, large = results[0.1], results[3.0]
    assert small.record.run["sj_uipp"] == "0.1" and small.margins.sj_uipp == pytest.approx(0.1)
    assert small.margins.samples.size == pytest.approx((7500 - 5600) * 12.8, rel=0.01)
    assert small.margins.samples["nominal_ps"].min() >= 5.6e6
    small_rate, _ = jitter.error_rate_estimate(small.margins, 0.03 * UI)
    large_rate, _ = jitter.error_rate_estimate(large.margins, 0.03 * UI)
    assert small_rate < 1e-12 < 1e-3 < large_rate
    assert jitter.count_errors(small.record, small.sent, 5.6e6) == (0, pytest.approx(1900 * 12.8, rel=0.01))
    assert jitter.count_errors(large.record, large.sent, 5.6e6)[0] > 0
