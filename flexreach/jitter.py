"""Bit errors of model runs, counted against the bits sent and estimated from the sampled phase margin."""

import math

import numpy as np
from scipy.special import erfc, ndtri

from flexreach import model, wake

TARGET_RATE = 1e-12


def q_function(x):
    """Gaussian tail probability P(X > x) for unit variance."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2.0))


def q_scale(rate):
    """The x at which Q(x) equals rate, so that a bathtub's sides are straight lines (37 for a rate of 0)."""
    return float(-ndtri(max(rate, 1e-300)))


def error_probabilities(margins, sigma_ps, noise_mv=0.0):
    """Probability that each data sample of a margin log is in error.

    A sample whose noiseless decision is right fails when the random jitter takes it past the crossing
    before or after it, Q(left / sigma) + Q(right / sigma). One whose noiseless decision is wrong
    fails unless the jitter takes it out of the wrong stretch. Sampler noise is folded into the jitter
    at each crossing through the slope there, sigma^2 + (noise / slope)^2.
    """
    samples = margins.samples
    if samples.size == 0:
        raise ValueError("the margin log holds no data sample")
    if not (math.isfinite(sigma_ps) and sigma_ps > 0):
        raise ValueError(f"jitter sigma {sigma_ps} ps must be positive")
    if not (math.isfinite(noise_mv) and noise_mv >= 0):
        raise ValueError(f"noise {noise_mv} mV must not be negative")

    def spread(slope):
        slope = np.asarray(slope, dtype=float)
        folded = np.zeros_like(slope)
        crossing = slope > 0
        folded[crossing] = (noise_mv / slope[crossing]) ** 2
        return np.sqrt(sigma_ps ** 2 + folded)

    tails = (q_function(samples["left_ps"] / spread(samples["left_slope"]))
             + q_function(samples["right_ps"] / spread(samples["right_slope"])))
    right = samples["sent"] == samples["decision"]
    return np.clip(np.where(right, tails, 1.0 - tails), 0.0, 1.0)


def error_rate_estimate(margins, sigma_ps, noise_mv=0.0):
    """Mean error probability over the data samples of a margin log, and the number of samples."""
    return float(error_probabilities(margins, sigma_ps, noise_mv).mean()), int(margins.samples.size)


def count_errors(record, sent, from_ps, to_ps=None):
    """Bits in error and bits compared in the words from from_ps on (to to_ps), after the last rst_n release.

    The received data are aligned to the sent bits on the run's tail, as for the lock time.
    """
    releases = record.releases()
    if not releases:
        raise model.RecordError("the record has no rst_n release")
    words = record.words[record.words["time_ps"] > releases[-1]]
    if words.size == 0:
        raise model.RecordError("no word after the rst_n release")
    received = wake.received_bits(words["data"])
    delay, _ = wake.align(received, words["time_ps"], sent)
    if delay is None:
        raise model.RecordError("the received words cannot be aligned to the bits sent")
    errors = wake.word_errors(received, sent.bits, delay)
    inside = words["time_ps"] >= from_ps
    if to_ps is not None:
        inside &= words["time_ps"] <= to_ps
    if not inside.any():
        raise model.RecordError(f"no word from {from_ps / 1e6:.3f} us on")
    return int(errors[inside].sum()), int(wake.WORD_BITS * inside.sum())


def tolerance(points, target=TARGET_RATE):
    """Largest amplitude whose estimate, and that of every smaller amplitude tried, is at most target.

    points maps amplitude to estimated rate. Returns None when the smallest amplitude already fails.
    """
    if not points:
        raise ValueError("no amplitude was tried")
    best = None
    for amplitude in sorted(points):
        rate = points[amplitude]
        if not math.isfinite(rate) or rate < 0:
            raise ValueError(f"estimate {rate} at {amplitude} UIpp is not a rate")
        if rate > target:
            break
        best = amplitude
    return best


def search(estimate, first, runs, target=TARGET_RATE, ceiling=2.0, floor=0.05, resolution=0.01, factor=2.0):
    """Amplitudes tried and their estimates, in a search for the largest amplitude at most target.

    estimate(amplitude) gives the rate. Until an amplitude passes and a larger one fails, the
    amplitude grows by `factor` up to ceiling, or shrinks by it down to floor and then tries 0. A
    factor near 1 suits a first amplitude known to lie just above the answer. Between the two, the
    next amplitude is where the rate meets the target on the line through them on the Q scale, on
    which the margin lost to the sinusoid shows nearly straight, kept a tenth of the bracket from
    either end. The search stops after `runs` estimates or at the resolution.
    """
    if not 0 < first <= ceiling or not 0 < floor <= first or runs < 1 or not factor > 1:
        raise ValueError("needs 0 < floor <= first <= ceiling, at least one run and a factor above 1")

    points = {}
    amplitude = first
    for _ in range(runs):
        rate = float(estimate(amplitude))
        if not math.isfinite(rate) or rate < 0:
            raise ValueError(f"estimate {rate} at {amplitude} UIpp is not a rate")
        points[amplitude] = rate
        failing = [value for value, rate in points.items() if rate > target]
        high = min(failing) if failing else None
        passing = [value for value, rate in points.items() if rate <= target and (high is None or value < high)]
        low = max(passing) if passing else None

        if high is None:
            if low >= ceiling:
                break
            amplitude = min(factor * low, ceiling)
        elif low is None:
            if high == 0:
                break
            amplitude = high / factor if high / factor >= floor else 0.0
        else:
            if high - low <= resolution:
                break
            above, below = q_scale(points[low]) - q_scale(target), q_scale(points[low]) - q_scale(points[high])
            amplitude = low + min(max(above / below, 0.1), 0.9) * (high - low)
    return points


def tracking_at(record, time_ps, state):
    """Whether the first word at or after time_ps shows the sequencer in `state` with the checker locked."""
    later = record.words[record.words["time_ps"] >= time_ps]
    if later.size == 0:
        raise model.RecordError(f"no word at or after {time_ps / 1e6:.3f} us")
    return int(later["state"][0]) == state and bool(later["checker_lock"][0])
