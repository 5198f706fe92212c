"""Sampling margin at an estimated error rate, from the statistical eye of a fitted pulse response."""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

from flexreach import characterise, lane

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "cdr_pkg.sv"
LIMITS = ROOT / "signoff" / "flex_reach.limits.toml"

UI = lane.UI
PERIOD = lane.PERIOD
TARGET_RATE = 1e-12
JITTER_UI = 0.01

# phase grid of the eye, and the voltage bins of the intersymbol interference as a fraction of the noise
PHASES_PER_UI = 256
BINS_PER_SIGMA = 64
MAX_BINS = 4000
# the jitter kernel reaches this many sigma each way, where its weight is far below any rate we judge
JITTER_REACH = 9

# rows whose limits the margin takes, and the spread-spectrum sweep's far end
EVEN_ODD_ROW = "clock_even_odd_error"
DATA_EDGE_ROW = "clock_data_edge_error"
OFFSET_ROW = "offset_after_trim"
SSC_LOWEST_PPM = -5300
WORD_BITS = 16
CODES_PER_UI = 32

# words from a sample to the code that its vote moves, the most that the design allows
LATENCY = 4
STATE_TRACK = 3


# limits

def row_limit(name, path=LIMITS):
    """The max of one [[spec]] row of the locked limits."""
    with open(path, "rb") as stream:
        rows = [row for row in tomllib.load(stream).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} rows named {name} in {path}, one expected")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit < 0:
        raise ValueError(f"row {name} in {path} has no max of 0 or more")
    return float(limit)


# parameter file

def parameter(text, name):
    """The one positive finite number on the line `name VALUE` of a parameter file."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} {name} lines in the parameter file, one expected")
    if len(lines[0]) != 2:
        raise ValueError(f"the {name} line holds {len(lines[0]) - 1} values, one expected")
    try:
        value = float(lines[0][1])
    except ValueError:
        raise ValueError(f"the {name} line's {lines[0][1]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"the {name} line's {lines[0][1]} is not a positive number")
    return value


def signed_value(text, words):
    """The one finite number after `words` on a line of a parameter file."""
    lines = [line.split() for line in text.splitlines() if line.split()[:len(words)] == list(words)]
    name = " ".join(words)
    if len(lines) != 1 or len(lines[0]) != len(words) + 1:
        raise ValueError(f"{len(lines)} {name} lines in the parameter file, one line of one value expected")
    try:
        value = float(lines[0][-1])
    except ValueError:
        raise ValueError(f"the {name} line's {lines[0][-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"the {name} line's {lines[0][-1]} is not finite")
    return value


def dc_drift(text, channel, boost):
    """Front-end dc of the data beyond what the samplers see while cal is high, in V."""
    return abs(signed_value(text, ("dc", channel, str(boost))) - signed_value(text, ("cal_dc_mv",))) * 1e-3


def trim_residual(text, channel, boost):
    """Largest threshold offset in V that the model's own samplers keep after their trim.

    The trim search ends within half a step of the level that the samplers see while cal is high,
    and the data then carry the front end's own dc on top of it.
    """
    step = max(abs(signed_value(text, ("trim_step", stream))) for stream in characterise.STREAMS)
    return step / 2 * 1e-3 + dc_drift(text, channel, boost)


def largest_code_step(text, streams=("de", "do")):
    """Largest step of the data samplers' decision instants from one code to the next, in UI."""
    steps = []
    for stream in streams:
        instants = characterise.decision_table(text, stream)
        steps.append(np.diff(np.append(instants, instants[0] + PERIOD)).max())
    return float(max(steps)) / UI


def package_value(name, path=PACKAGE):
    """An integer localparam of the logic's package."""
    found = re.findall(rf"localparam\s+(?:int|logic(?:\s*\[[^\]]*\])?)\s+{name}\s*=\s*(?:\d*'d)?(\d+)\s*;",
                       Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of {name} in {path}, one expected")
    return int(found[0])


def tracking_phase_step(ssc=False, path=PACKAGE):
    """Phase step of the tracking gain at reset, in codes: 2^k steps of 2^-6 codes."""
    name = "SSC_PHASE_GAIN_TRK_RESET" if ssc else "PHASE_GAIN_TRK_RESET"
    gain = package_value(name, path)
    gain = min(max(gain, package_value("PHASE_GAIN_MIN", path)), package_value("PHASE_GAIN_MAX", path))
    return 2.0 ** (gain + package_value("CODE_BITS", path) - package_value("FRACTION_BITS", path))


# statistical eye

def upright(times, pulse):
    """Pulse times and values checked, and turned so that the cursor is positive."""
    times = np.asarray(times, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if times.ndim != 1 or times.shape != pulse.shape or times.size < 2:
        raise ValueError("the pulse needs matching times and values, two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(pulse))) or np.any(np.diff(times) <= 0):
        raise ValueError("the pulse must be finite on rising times")
    if np.diff(times).max() > UI / 8:
        raise ValueError("the pulse grid is coarser than an eighth of a UI")
    peak = int(np.argmax(np.abs(pulse)))
    if pulse[peak] == 0:
        raise ValueError("the pulse is flat")
    return times, pulse * math.copysign(1.0, pulse[peak])


def symbol_samples(times, pulse, phases):
    """UI-spaced samples of the pulse for each phase: column j is bit n + j seen at n T + phase."""
    reach = int(math.ceil((times[-1] - times[0]) / UI)) + 1
    lags = np.arange(-reach, reach + 1)
    moments = phases[:, None] - lags[None, :] * UI
    inside = (moments >= times[0]) & (moments <= times[-1])
    return lags, np.where(inside, np.interp(moments, times, pulse), 0.0)


def interference(taps, step):
    """Distribution of the sum of +-tap over equally likely signs, on bins `step` apart about 0.

    Each tap splits its mass between the two bins either side of its exact place, which keeps the
    mean and adds at most a bin to the spread.
    """
    taps = np.abs(np.asarray(taps, dtype=float))
    taps = taps[taps > 0]
    half = int(math.ceil(taps.sum() / step)) + 2
    mass = np.zeros(2 * half + 1)
    mass[half] = 1.0
    for tap in taps:
        shift = tap / step
        whole = int(shift)
        part = shift - whole
        moved = np.zeros_like(mass)
        for distance, weight in ((whole, 1 - part), (whole + 1, part)):
            if weight == 0:
                continue
            moved[distance:] += 0.5 * weight * mass[:mass.size - distance]
            moved[:mass.size - distance] += 0.5 * weight * mass[distance:]
        mass = moved
    return (np.arange(mass.size) - half) * step, mass


def bin_step(noise, taps):
    """Voltage bins a fraction of the noise apart, and no more of them than MAX_BINS a side."""
    return max(noise / BINS_PER_SIGMA, np.abs(taps).sum(axis=-1).max() / MAX_BINS)


def jitter_kernel(jitter_ui, phase_step_ui):
    """Weights of Gaussian sampling jitter over whole phase steps, each the probability of its step."""
    if jitter_ui == 0:
        return np.ones(1)
    reach = int(math.ceil(JITTER_REACH * jitter_ui / phase_step_ui))
    edges = (np.arange(-reach, reach + 2) - 0.5) * phase_step_ui / jitter_ui
    weights = np.diff(ndtr(edges))
    return weights / weights.sum()


def _smear(values, kernel):
    reach = kernel.size // 2
    padded = np.concatenate([np.full(reach, values[0]), values, np.full(reach, values[-1])])
    return np.convolve(padded, kernel, mode="valid")


def _checked(noise, jitter_ui, offset):
    if isinstance(noise, bool) or not (isinstance(noise, (int, float)) and math.isfinite(noise) and noise > 0):
        raise ValueError(f"sampler noise {noise!r} V rms must be a positive number")
    if not (math.isfinite(jitter_ui) and 0 <= jitter_ui < 0.2):
        raise ValueError(f"random jitter {jitter_ui!r} UI rms must lie in 0..0.2")
    if not math.isfinite(offset):
        raise ValueError(f"offset {offset!r} V must be finite")


def error_rates(times, pulse, noise, jitter_ui=JITTER_UI, offset=0.0, phases=None):
    """Estimated error rate of a data sampler at each phase (s after the far-end bit), every pattern.

    The cursor is convolved with the distribution of every other UI-spaced sample of the pulse
    under equally likely bits, Gaussian noise of `noise` V rms and a threshold `offset` V off zero,
    then with Gaussian sampling jitter. Returns the phases and the rates.
    """
    times, pulse = upright(times, pulse)
    _checked(noise, jitter_ui, offset)
    kernel = jitter_kernel(jitter_ui, 1 / PHASES_PER_UI)
    reach = kernel.size // 2
    if phases is None:
        phases = times[0] + UI * np.arange(PHASES_PER_UI * (times[-1] - times[0]) / UI) / PHASES_PER_UI
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or np.any(np.abs(np.diff(phases) - UI / PHASES_PER_UI) > 1e-6 * UI):
        raise ValueError(f"phases must run in steps of 1/{PHASES_PER_UI} UI")
    wide = phases[0] + UI / PHASES_PER_UI * np.arange(-reach, phases.size + reach)
    lags, samples = symbol_samples(times, pulse, wide)
    cursor = samples[:, lags == 0][:, 0]
    others = samples[:, lags != 0]
    step = bin_step(noise, others)

    rates = np.empty(wide.size)
    for index, (level, taps) in enumerate(zip(cursor, others)):
        values, mass = interference(taps, step)
        # a 1 falls below the threshold, or a 0 rises above it
        rates[index] = 0.5 * np.dot(mass, ndtr((offset - level - values) / noise)
                                    + ndtr((-offset - level - values) / noise))
    return phases, np.convolve(rates, kernel, mode="valid")


def vote_balance(times, pulse, noise, jitter_ui=JITTER_UI, offset=0.0, phases=None):
    """Share of transitions whose edge sample, taken at each phase after bit n, still reads bit n.

    A bang-bang loop settles its edge samples where this is one half. The two bits of the
    transition are held, every other bit is random, and the noise, threshold and jitter are those
    of the data samplers.
    """
    times, pulse = upright(times, pulse)
    _checked(noise, jitter_ui, offset)
    kernel = jitter_kernel(jitter_ui, 1 / PHASES_PER_UI)
    phases = np.asarray(phases, dtype=float)
    lags, samples = symbol_samples(times, pulse, phases)
    own = samples[:, lags == 0][:, 0] - samples[:, lags == 1][:, 0]
    others = samples[:, (lags != 0) & (lags != 1)]
    step = bin_step(noise, others)

    shares = np.empty(phases.size)
    for index, (level, taps) in enumerate(zip(own, others)):
        values, mass = interference(taps, step)
        # a falling transition reads its 1 above the threshold, a rising one its 0 below it
        shares[index] = 0.5 * np.dot(mass, ndtr((level + values - offset) / noise)
                                     + ndtr((level - values + offset) / noise))
    return _smear(shares, kernel)


def lock_phase(times, pulse, noise, jitter_ui=JITTER_UI, offset=0.0):
    """Data sampling phase (s after the far-end bit) where a bang-bang loop holds it.

    The edge samples settle on the median crossing after the cursor, where the vote balances,
    and the data samples sit half a UI before them.
    """
    times, pulse = upright(times, pulse)
    peak = times[int(np.argmax(pulse))]
    reach = int(math.ceil(JITTER_REACH * jitter_ui * PHASES_PER_UI)) + 1
    phases = peak + UI / PHASES_PER_UI * np.arange(-reach, PHASES_PER_UI + reach + 1)
    shares = vote_balance(times, pulse, noise, jitter_ui, offset, phases)
    inner = slice(reach, phases.size - reach)
    phases, shares = phases[inner], shares[inner]
    turns = np.nonzero((shares[:-1] > 0.5) & (shares[1:] <= 0.5))[0]
    if turns.size != 1:
        raise ValueError(f"the edge vote balances {turns.size} times within a UI after the pulse peak, once expected")
    first = turns[0]
    fraction = (shares[first] - 0.5) / (shares[first] - shares[first + 1])
    edge = phases[first] + fraction * (phases[first + 1] - phases[first])
    return edge - UI / 2


def open_window(phases, rates, centre, target=TARGET_RATE):
    """Phases either side of `centre` where the rate crosses `target`, from the open stretch nearest it.

    The crossings are interpolated on the logarithm of the rate. A centre outside every open stretch
    gives a side beyond it, which the caller reads as a negative distance. An eye closed at `target`
    at every phase has no open stretch: its window is empty, both sides at the centre, so the margin
    that the caller builds on it is its other terms alone, below zero.
    """
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if phases.shape != rates.shape or phases.size < 2:
        raise ValueError("phases and rates must match, two or more")
    if not (np.all(np.isfinite(rates)) and np.all(rates >= 0)):
        raise ValueError("rates must be finite figures of 0 or more")
    below = rates <= target
    if not below.any():
        return centre, centre
    if below[0] or below[-1]:
        raise ValueError("the eye is still open at an end of the phases searched")
    starts = np.nonzero(~below[:-1] & below[1:])[0] + 1
    ends = np.nonzero(below[:-1] & ~below[1:])[0]

    def crossing(a, b):
        la, lb = math.log(max(rates[a], 1e-300)), math.log(max(rates[b], 1e-300))
        fraction = (math.log(target) - la) / (lb - la)
        return phases[a] + fraction * (phases[b] - phases[a])

    stretches = [(crossing(start - 1, start), crossing(end, end + 1)) for start, end in zip(starts, ends)]
    return min(stretches, key=lambda pair: max(pair[0] - centre, centre - pair[1], 0.0))


def statistical_window(times, pulse, noise, jitter_ui=JITTER_UI, offset=0.0, target=TARGET_RATE):
    """Lock phase and the open window at `target` about it, in seconds after the far-end bit."""
    times, pulse = upright(times, pulse)
    centre = lock_phase(times, pulse, noise, jitter_ui, offset)
    phases = centre + UI * np.arange(-PHASES_PER_UI, PHASES_PER_UI + 1) / PHASES_PER_UI
    phases, rates = error_rates(times, pulse, noise, jitter_ui, offset, phases)
    left, right = open_window(phases, rates, centre, target)
    return {"lock": centre, "left": left, "right": right, "phases": phases, "rates": rates,
            "closed": bool(np.all(rates > target))}


# the budget

def dither_codes(latency, phase_step):
    """Furthest code from the lock point that a tracking bang-bang loop samples at.

    The code sits on the whole codes either side of the lock point, so up to one code from it, and
    after the vote turns the accumulator runs on latency x phase step, which reaches a further code
    only when that is a whole code or more.
    """
    if latency < 1 or phase_step <= 0:
        raise ValueError(f"latency {latency} words and phase step {phase_step} codes must be positive")
    return 1 + math.floor(latency * phase_step)


def sampling_places(words, sent, instants, from_ps, origin=None):
    """Where each tracking word's data sample falls in the far-end bits, unwrapped, in UI.

    The sample of a word is taken at its code's decision instant, counted from `origin` (s, the
    first instant unless given), in the sampler clock period that holds the word's time. Whole UI
    are lost to the wrap, so only the spread of the places counts, and samplers are compared on
    one origin.
    """
    instants = np.asarray(instants, dtype=float) * 1e12
    if instants.shape != (64,) or not np.all(np.isfinite(instants)):
        raise ValueError("64 finite decision instants are needed")
    period = PERIOD * 1e12
    keep = (words["state"] == STATE_TRACK) & (words["time_ps"] >= from_ps)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two tracking words after {from_ps / 1e6:g} us")
    times = words["time_ps"][keep]
    codes = words["code_d"][keep].astype(int)
    if np.any((codes < 0) | (codes > 63)):
        raise ValueError("a code lies outside 0..63")
    origin = instants[0] if origin is None else origin * 1e12
    moments = times - np.mod(times, period) + instants[codes] - origin
    first = sent.newest_bit(moments)
    if np.any(first < 0):
        raise ValueError("a sample falls before the far end's first bit")
    start = sent.bit_start_ps(first)
    places = first + (moments - start) / (sent.bit_start_ps(first + 1) - start)
    return np.unwrap(np.mod(places, 1.0), period=1.0)


def excursion_ui(*samplers):
    """Furthest that any sampler's places stray from the median of them all, in UI.

    The loop holds the samplers together about one lock point, so each sampler's places are first
    brought within half a UI of the first sampler's by whole UI.
    """
    if not samplers:
        raise ValueError("no sampling places")
    first = np.median(np.asarray(samplers[0], dtype=float))
    pooled = []
    for places in samplers:
        places = np.asarray(places, dtype=float)
        if places.ndim != 1 or places.size == 0 or not np.all(np.isfinite(places)):
            raise ValueError("sampling places must be finite, one or more")
        pooled.append(places - np.round(np.median(places) - first))
    pooled = np.concatenate(pooled)
    centre = np.median(pooled)
    return float(max(pooled.max() - centre, centre - pooled.min()))


def clock_path_ui(even_odd, data_edge):
    """Displacement of the worse data sampler from the lock point, in UI.

    The loop centres the edge samples, so every data sampler moves with the data-to-edge error,
    and the loop takes the mean of even and odd, so each half moves by half the even-to-odd error.
    """
    return abs(data_edge) + abs(even_odd) / 2


def sawtooth_ui(lowest_ppm=SSC_LOWEST_PPM):
    """Phase that the data gains between two code steps at the bottom of the sweep, each side, in UI."""
    codes_per_word = abs(lowest_ppm) * 1e-6 * WORD_BITS * CODES_PER_UI
    return codes_per_word / 2 / CODES_PER_UI


def margin_terms(left_ui, right_ui, dither_ui, clock_ui, sawtooth=None):
    """Terms of the margin in UI, signed, and their total.

    left_ui and right_ui are the open window's sides from the lock point. The worse side is taken,
    because the dither, the clock path and the sawtooth can move the sample either way.
    """
    for name, value in (("dither", dither_ui), ("clock path", clock_ui)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} {value!r} UI must be a finite figure of 0 or more")
    if not (math.isfinite(left_ui) and math.isfinite(right_ui)):
        raise ValueError("the window's sides must be finite")
    if left_ui == right_ui:
        name = "open window, either side of the lock point"
    else:
        name = f"open window, worse ({'early' if left_ui < right_ui else 'late'}) side of the lock point"
    terms = [(name, min(left_ui, right_ui)),
             ("loop dither and code rounding", -dither_ui),
             ("clock path at its rows' limits", -clock_ui)]
    if sawtooth is not None:
        if not math.isfinite(sawtooth) or sawtooth < 0:
            raise ValueError(f"sawtooth {sawtooth!r} UI must be a finite figure of 0 or more")
        terms.append(("spread-spectrum sawtooth", -sawtooth))
    return terms, sum(value for _, value in terms)


def margins(text, channel, boost, offset=None, latency=LATENCY, package=PACKAGE, limits=LIMITS, excursions=None):
    """Both modes' margins from a parameter file's characterisation, with every term and input.

    offset is a threshold displacement in V that every sampler shares. Unless given, it is the
    offset row's limit after trim, which the lane's samplers may reach where the model's trim
    nearly nulls its own, plus the front end's dc that the trim never sees. excursions maps a mode
    ("normal", "ssc") to the furthest its model runs took the data sample from its median place
    (UI). A mode's dither is the larger of that and the loop's bang-bang bound.
    """
    excursions = dict(excursions or {})
    unknown = set(excursions) - {"normal", "ssc"}
    if unknown:
        raise ValueError(f"no mode {sorted(unknown)[0]!r}: excursions are for normal and ssc")
    for mode, value in excursions.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"the {mode} mode's excursion {value!r} UI must be a finite figure of 0 or more")
    times, pulse = characterise.pulse_table(text, channel, boost)
    noise = parameter(text, "noise_mv") * 1e-3
    own = trim_residual(text, channel, boost)
    if offset is None:
        offset = row_limit(OFFSET_ROW, limits) * 1e-3 + dc_drift(text, channel, boost)
    even_odd, data_edge = row_limit(EVEN_ODD_ROW, limits), row_limit(DATA_EDGE_ROW, limits)
    window = statistical_window(times, pulse, noise, JITTER_UI, offset)
    code_ui = largest_code_step(text)
    left = (window["lock"] - window["left"]) / UI
    right = (window["right"] - window["lock"]) / UI
    result = {"noise_mv": noise * 1e3, "jitter_ui": JITTER_UI, "offset_mv": offset * 1e3, "own_offset_mv": own * 1e3,
              "code_ui": code_ui, "lock_ps": window["lock"] * 1e12, "left_ui": left, "right_ui": right,
              "even_odd_ui": even_odd, "data_edge_ui": data_edge, "clock_ui": clock_path_ui(even_odd, data_edge),
              "sawtooth_ui": sawtooth_ui(), "latency": latency, "closed": window["closed"],
              "best_rate": float(np.min(window["rates"]))}
    for mode, ssc in (("normal", False), ("ssc", True)):
        step = tracking_phase_step(ssc, package)
        codes = dither_codes(latency, step)
        bound = codes * code_ui
        dither = max(bound, excursions.get(mode, 0.0))
        terms, total = margin_terms(left, right, dither, result["clock_ui"], result["sawtooth_ui"] if ssc else None)
        result[mode] = {"phase_step": step, "dither_codes": codes, "bound_ui": bound,
                        "excursion_ui": excursions.get(mode), "dither_ui": dither, "terms": terms, "margin_ui": total}
    return result


def rate_multiple(rate=TARGET_RATE):
    """Gaussian multiple of sigma at which the tail probability equals rate."""
    return float(-ndtri(rate))
