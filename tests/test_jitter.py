# Error-rate estimate from phase margins, error counting and the tolerance search, with known answers

import math

import numpy as np
import pytest
from scipy.stats import norm

from flexreach import jitter, model

UI = 78.125
WINDOW = 39.0625
WORD = 1250.0
START = 1500.0
RELEASE = 100_000.0
DELAY = 1004

HEADER = "# rx_model phase margins of the noiseless input, corner tt, parameters x.params\n" \
         "margins long 78.125000 78.125000 39.062500 0 0.300000 7.678500 6000000.000000\n"


def margins(rows):
    """A Margins of rows (sent, decision, left_ps, right_ps, left_slope, right_slope)."""
    samples = np.zeros(len(rows), dtype=model.MARGIN_DTYPE)
    for index, (sent, decision, left, right, left_slope, right_slope) in enumerate(rows):
        samples[index] = ("de", index, 1000.0 + index, index, sent, decision, left, right, left_slope, right_slope)
    return model.Margins("long", UI, UI, WINDOW, 0, 0.0, 0.0, 0.0, samples)


# error probability of one sample

def test_q_function():
    assert jitter.q_function(0) == pytest.approx(0.5)
    assert jitter.q_function(7.034) == pytest.approx(1e-12, rel=0.01)
    assert jitter.q_function(-2) == pytest.approx(norm.cdf(2))


def test_right_sample_fails_past_either_crossing():
    # sigma 1 ps: 2 ps before and 3 ps after give Q(2) + Q(3)
    probability = jitter.error_probabilities(margins([(1, 1, 2.0, 3.0, 5.0, 5.0)]), 1.0)
    assert probability[0] == pytest.approx(norm.sf(2) + norm.sf(3), rel=1e-9)
    # the sigma scales the distances, not the tails
    half = jitter.error_probabilities(margins([(1, 1, 2.0, 3.0, 5.0, 5.0)]), 2.0)
    assert half[0] == pytest.approx(norm.sf(1) + norm.sf(1.5), rel=1e-9)


def test_wrong_sample_fails_unless_jitter_takes_it_out():
    probability = jitter.error_probabilities(margins([(0, 1, 2.0, 3.0, 5.0, 5.0)]), 1.0)
    assert probability[0] == pytest.approx(1 - norm.sf(2) - norm.sf(3), rel=1e-9)


def test_noise_folds_in_through_the_slope_of_its_own_side():
    # 1 mV of noise: a slope of 1/sqrt(3) mV/ps gives sigma 2 ps, a slope of 1 mV/ps sqrt(2) ps
    rows = [(1, 1, 4.0, 3.0 * math.sqrt(2), 1 / math.sqrt(3), 1.0)]
    probability = jitter.error_probabilities(margins(rows), 1.0, noise_mv=1.0)
    assert probability[0] == pytest.approx(norm.sf(2) + norm.sf(3), rel=1e-9)
    swapped = [(1, 1, 3.0 * math.sqrt(2), 4.0, 1.0, 1 / math.sqrt(3))]
    assert jitter.error_probabilities(margins(swapped), 1.0, noise_mv=1.0)[0] == pytest.approx(probability[0])
    # no crossing within the window (slope 0): the window's own distance, no noise term
    capped = jitter.error_probabilities(margins([(1, 1, WINDOW, 2.0, 0.0, 1.0)]), 1.0, noise_mv=1.0)
    assert capped[0] == pytest.approx(norm.sf(2 / math.sqrt(2)), rel=1e-6)


def test_estimate_is_the_mean_over_samples():
    rows = [(1, 1, 2.0, WINDOW, 5.0, 0.0), (1, 1, WINDOW, 3.0, 0.0, 5.0), (1, 1, WINDOW, WINDOW, 0.0, 0.0),
            (0, 0, 20.0, 30.0, 5.0, 5.0)]
    rate, count = jitter.error_rate_estimate(margins(rows), 1.0)
    assert count == 4
    assert rate == pytest.approx((norm.sf(2) + norm.sf(3)) / 4, rel=1e-6)


@pytest.mark.parametrize("sigma, noise", [(0.0, 0.0), (-1.0, 0.0), (float("nan"), 0.0), (1.0, -1.0),
                                          (1.0, float("inf"))])
def test_bad_sigma_or_noise_fails(sigma, noise):
    with pytest.raises(ValueError):
        jitter.error_probabilities(margins([(1, 1, 2.0, 3.0, 5.0, 5.0)]), sigma, noise)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        jitter.error_rate_estimate(margins([]), 1.0)


# margin logs

def write_log(tmp_path, text):
    path = tmp_path / "margins.txt"
    path.write_text(text)
    return path


LOG = HEADER + "de 40 6059.0625 50 1 1 21.3500 39.0625 5.731000 0.000000\n" \
               "do 40 6137.1875 51 0 0 12.2500 8.5000 4.100000 6.200000\nend 2\n"


def test_margin_log_fields(tmp_path):
    read = model.read_margins(write_log(tmp_path, LOG))
    assert (read.trace, read.ui_ps, read.window_ps, read.code_offset_d) == ("long", UI, WINDOW, 0)
    assert read.sj_uipp == 0.3 and read.sj_mhz == 7.6785 and read.sj_from_ps == 6e6
    assert list(read.samples["stream"]) == ["de", "do"]
    assert list(read.samples["left_ps"]) == [21.35, 12.25]
    assert list(read.samples["right_ps"]) == [WINDOW, 8.5]
    assert list(read.samples["right_slope"]) == [0.0, 6.2]
    assert list(read.samples["bit"]) == [50, 51] and list(read.samples["sent"]) == [1, 0]
    assert model.read_margins(write_log(tmp_path, LOG.replace("margins long", "margins user_200"))).trace == "user_200"


BROKEN = {
    "no_end": lambda text: text.replace("end 2\n", ""),
    "count": lambda text: text.replace("end 2", "end 3"),
    "edge_stream": lambda text: text.replace("do 40", "ee 40"),
    "short_line": lambda text: text.replace(" 4.100000 6.200000", " 4.100000"),
    "bad_number": lambda text: text.replace("12.2500", "12.2x00"),
    "negative": lambda text: text.replace("12.2500", "-12.2500"),
    "beyond_window": lambda text: text.replace("21.3500", "39.5000"),
    "bad_bit": lambda text: text.replace(" 51 0 0 ", " 51 2 0 "),
    "header": lambda text: text.replace("margins long", "margins 9x"),
    "no_comment": lambda text: text.split("\n", 1)[1],
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_margin_log_fails(tmp_path, name):
    with pytest.raises(model.RecordError):
        model.read_margins(write_log(tmp_path, BROKEN[name](LOG)))


def test_missing_margin_log_fails(tmp_path):
    with pytest.raises(model.RecordError):
        model.read_margins(tmp_path / "absent.txt")


# counted errors

def make_run(received, sent):
    words = (np.asarray(received, dtype=np.int64).reshape(-1, 16) << np.arange(16)).sum(axis=1)
    times = RELEASE + WORD * (np.arange(words.size) + 1)
    events = [model.Event(10_000.0, "cfg_rst_n", (1,)), model.Event(RELEASE, "rst_n", (1,))]
    record = model.Record({}, events, model.words_array(times, words), times[-1] + WORD)
    return record, model.Sent("prbs31", START, UI, 0.0, sent), times


def test_errors_counted_inside_the_window_only():
    sent = np.random.default_rng(3).integers(0, 2, 16 * 3000 + DELAY + 200).astype(np.uint8)
    received = sent[DELAY:DELAY + 16 * 3000].copy()
    received[16 * 1000 + 3] ^= 1     # word 1000, before the window
    received[16 * 2000 + 5] ^= 1     # word 2000, three in the window
    received[16 * 2000 + 9] ^= 1
    received[16 * 2500] ^= 1
    received[16 * 2999 + 15] ^= 1    # last word, after the window
    record, sent, times = make_run(received, sent)
    assert jitter.count_errors(record, sent, times[1500], times[2998]) == (3, 16 * 1499)
    assert jitter.count_errors(record, sent, times[1500]) == (4, 16 * 1500)
    assert jitter.count_errors(record, sent, times[0]) == (5, 16 * 3000)


def test_counting_needs_words_and_a_release():
    sent = np.random.default_rng(3).integers(0, 2, 16 * 600 + DELAY).astype(np.uint8)
    record, sent, times = make_run(sent[DELAY:DELAY + 16 * 500], sent)
    with pytest.raises(model.RecordError):
        jitter.count_errors(record, sent, times[-1] + 1)
    record.events = record.events[:1]
    with pytest.raises(model.RecordError):
        jitter.count_errors(record, sent, times[0])


# tolerance and search

def test_tolerance_is_the_largest_amplitude_below_the_first_failure():
    assert jitter.tolerance({0.3: 1e-11, 0.1: 1e-20, 0.2: 1e-13}) == 0.2
    assert jitter.tolerance({0.1: 1e-20, 0.2: 1e-11, 0.3: 1e-13}) == 0.1
    assert jitter.tolerance({0.1: 2e-12, 0.2: 1e-13}) is None
    assert jitter.tolerance({0.2: 1e-12}) == 0.2


@pytest.mark.parametrize("points", [{}, {0.1: float("nan")}, {0.1: -1e-13}])
def test_tolerance_of_bad_points_fails(points):
    with pytest.raises(ValueError):
        jitter.tolerance(points)


def test_q_scale():
    assert jitter.q_scale(1e-12) == pytest.approx(7.0345, abs=1e-4)
    assert jitter.q_scale(norm.sf(3)) == pytest.approx(3.0)
    assert jitter.q_scale(0.0) == pytest.approx(37.05, abs=0.01)
    assert jitter.q_scale(0.5) == pytest.approx(0.0, abs=1e-12)


def steep(amplitude):
    # passes up to 28/60 = 0.4667 UIpp
    return 10.0 ** (-40 + 60 * amplitude)


def straight(amplitude):
    # 1e-12 at (10 - 7.0345) / 8 = 0.3707 UIpp
    return norm.sf(10 - 8 * amplitude)


@pytest.mark.parametrize("rate, limit", [(steep, 28 / 60), (straight, (10 - 7.0345) / 8)])
def test_search_brackets_and_closes_in(rate, limit):
    tried = []

    def estimate(amplitude):
        tried.append(amplitude)
        return rate(amplitude)

    points = jitter.search(estimate, 0.25, 4)
    assert tried[:2] == [0.25, 0.5] and len(tried) <= 4
    found = jitter.tolerance(points)
    assert limit - 0.015 <= found <= limit
    assert all(rate(value) > 1e-12 for value in points if value > found)


def test_search_from_above_halves_first():
    tried = []

    def estimate(amplitude):
        tried.append(amplitude)
        return steep(amplitude - 0.4)

    points = jitter.search(estimate, 1.0, 4)
    assert tried[:2] == [1.0, 0.5]
    assert 0.85 <= jitter.tolerance(points) <= 0.4 + 28 / 60


def test_search_goes_down_to_zero():
    never = jitter.search(lambda amplitude: 1e-3, 0.2, 6)
    assert sorted(never) == [0.0, 0.05, 0.1, 0.2]
    assert jitter.tolerance(never) is None


def test_search_stops_at_the_ceiling():
    points = jitter.search(lambda amplitude: 1e-30, 0.5, 6, ceiling=2.0)
    assert sorted(points) == [0.5, 1.0, 2.0]
    assert jitter.tolerance(points) == 2.0


def test_search_of_a_bad_estimate_fails():
    with pytest.raises(ValueError):
        jitter.search(lambda amplitude: float("nan"), 0.25, 3)
    with pytest.raises(ValueError):
        jitter.search(steep, 0.0, 3)


def test_tracking_is_read_from_the_first_word_at_the_time():
    times = np.array([1000.0, 2000.0, 3000.0])
    words = model.words_array(times, [0, 0, 0], state=[2, 3, 3], checker_lock=[0, 0, 1])
    record = model.Record({}, [], words, 4000.0)
    assert not jitter.tracking_at(record, 1500.0, 3)
    assert jitter.tracking_at(record, 2500.0, 3)
    assert not jitter.tracking_at(record, 2500.0, 2)
    with pytest.raises(model.RecordError):
        jitter.tracking_at(record, 3500.0, 3)


def test_search_below_a_known_failure_with_a_small_factor():
    tried = []

    def estimate(amplitude):
        tried.append(amplitude)
        return straight(amplitude)

    points = jitter.search(estimate, 0.4, 4, factor=1.25)
    assert tried[:2] == [0.4, 0.32]
    limit = (10 - 7.0345) / 8
    assert limit - 0.01 <= jitter.tolerance(points) <= limit
    with pytest.raises(ValueError):
        jitter.search(estimate, 0.4, 4, factor=1.0)
