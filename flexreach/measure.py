"""Bit comparison, eye, energy and timing figures from simulated waveforms."""

import math
import numbers

import numpy as np

PHASES = 256  # eye bins a UI
MIN_CORRELATION = 0.2  # below this the waveform is not taken to carry the pattern


# input checks

def _numbers(values, name, ndim=1):
    array = np.asarray(values)
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numbers")
    if array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), not {array.ndim}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    array = array.astype(float)
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds non-finite values")
    return array


def _bits(values, name):
    array = _numbers(values, name)
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def _pattern(values):
    pattern = _bits(values, "pattern")
    if pattern.min() == pattern.max():
        raise ValueError("pattern holds one value only")
    return pattern


def _scalar(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return float(value)


def _waveform(times, volts, name="volts"):
    times = _numbers(times, "times")
    if times.size < 2 or (np.diff(times) <= 0).any():
        raise ValueError("times must rise strictly over at least two points")
    volts = _numbers(volts, name, ndim=np.ndim(volts))
    if volts.ndim not in (1, 2) or volts.shape[0] != times.size:
        raise ValueError(f"{name} must have one row per time point")
    return times, volts


# bit streams

def compare_bits(received, pattern):
    """Errors of `received` against the best rotation of the periodic `pattern`.

    received[i] is compared with pattern[(i + offset) % len(pattern)]. Inversion is never tried,
    so a constant or inverted stream shows about half its bits in error.
    """
    received = _bits(received, "received")
    pattern = _pattern(pattern)
    period = pattern.size
    count = received.size
    if count < period:
        raise ValueError(f"{count} bits received, at least one period ({period}) needed")

    tiled = np.resize(pattern, count + period)
    errors = [np.count_nonzero(received != tiled[offset:offset + count]) for offset in range(period)]
    offset = int(np.argmin(errors))
    return {"errors": int(errors[offset]), "bits_compared": int(count), "offset": offset}


def check_edges(data, edges):
    """Edge samples wherever two equal data bits leave no transition.

    edges[i] is taken between data[i] and data[i + 1] and must then equal data[i].
    `edges` may be as long as `data` (its last sample is unchecked) or one shorter.
    """
    data = _bits(data, "data")
    edges = _bits(edges, "edges")
    if edges.size not in (data.size, data.size - 1):
        raise ValueError(f"{edges.size} edge bits against {data.size} data bits")

    pairs = data.size - 1
    steady = data[:pairs] == data[1:]
    if not steady.any():
        raise ValueError("no two equal data bits in a row, so no edge sample can be checked")
    mismatch = edges[:pairs][steady] != data[:pairs][steady]
    return {"edge_errors": int(np.count_nonzero(mismatch)), "edges_checked": int(np.count_nonzero(steady))}


# eye

def _longest_run(flags):
    """Length and first index of the longest circular run of True."""
    if flags.all():
        return flags.size, 0
    shift = int(np.argmin(flags))
    rolled = np.roll(flags, -shift)
    best, best_start, run = 0, 0, 0
    for index, flag in enumerate(rolled):
        run = run + 1 if flag else 0
        if run > best:
            best, best_start = run, index - run + 1
    return best, (best_start + shift) % flags.size


def eye(times, volts, ui, pattern, start):
    """Inner eye of a differential waveform carrying the periodic `pattern`, from `start` on.

    The waveform at time t carries pattern[floor((t - latency) / ui) % len(pattern)]. Height is in
    volts at the best phase, width in UI at 0 V, centre in seconds modulo ui. The centre is NaN
    when the eye is closed at every phase.
    """
    times, volts = _waveform(times, volts)
    if volts.ndim != 1:
        raise ValueError("volts must be one waveform")
    ui = _scalar(ui, "ui", positive=True)
    start = _scalar(start, "start")
    pattern = _pattern(pattern)
    period = pattern.size
    begin = max(start, times[0])
    if times[-1] - begin < period * ui:
        raise ValueError("less than one pattern period of waveform after start")

    # uniform grid on absolute time
    step = ui / PHASES
    index = np.arange(math.ceil(begin / step), math.floor(times[-1] / step) + 1)
    grid = index * step
    samples = np.interp(grid, times, volts)
    if np.ptp(samples) == 0:
        raise ValueError("flat waveform")

    # bit latency to the nearest bin by circular correlation
    length = period * PHASES
    folded = np.bincount(index % length, weights=samples - samples.mean(), minlength=length)
    template = np.repeat(2.0 * pattern - 1, PHASES)
    correlation = np.fft.irfft(np.fft.rfft(folded) * np.conj(np.fft.rfft(template)), length)
    coarse = int(np.argmax(correlation)) * step

    # Bit boundaries go on the centre of the crossings. We cross at the mean rather than at 0 V
    # so that a large offset still gives its height and a width of 0 instead of no answer.
    keep = times >= begin
    middle = samples.mean()
    moments = np.concatenate([crossings(times[keep], volts[keep], middle, "rise"),
                              crossings(times[keep], volts[keep], middle, "fall")])
    if moments.size == 0:
        raise ValueError("the waveform never crosses its mean")
    angle = 2 * np.pi * moments / ui
    boundary = math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) * ui / (2 * np.pi)
    latency = (boundary + ui * round((coarse - boundary) / ui)) % (period * ui)

    # label and check polarity
    label = pattern[np.floor((grid - latency) / ui).astype(int) % period]
    if np.corrcoef(samples, label)[0, 1] < MIN_CORRELATION:
        raise ValueError("the waveform does not follow the pattern")

    # fold modulo ui
    phase = index % PHASES
    ones = label == 1
    lowest_one = np.full(PHASES, np.inf)
    highest_zero = np.full(PHASES, -np.inf)
    np.minimum.at(lowest_one, phase[ones], samples[ones])
    np.maximum.at(highest_zero, phase[~ones], samples[~ones])
    if not (np.isfinite(lowest_one).all() and np.isfinite(highest_zero).all()):
        raise ValueError("some phase holds no 1-bit or no 0-bit")

    opening = lowest_one - highest_zero
    run, first = _longest_run((lowest_one > 0) & (highest_zero < 0))
    if run == 0:
        centre = math.nan
    elif run == PHASES:
        centre = (latency + ui / 2) % ui
    else:
        centre = ((first + (run - 1) / 2) * step) % ui
    return {"height": float(opening.max()), "width": run / PHASES, "centre": float(centre),
            "latency": float(latency)}


def worst_eye(times, pulse, ui, floor=0.5e-3, quiet=2):
    """Peak-distortion eye of a pulse response: height in volts ppd at the best phase.

    The pulse is the response to one symbol of +-1, as the model's fit carries it, so a 1 after
    its worst history sits at h0 - sum|hk| and the eye is twice that. A front end that inverts is
    turned the right way up first. At every grid point taken as the cursor the UI-spaced samples
    before it all count, and those after it count up to the last whose magnitude reaches `floor`.
    The pulse must stay under `floor` over its last `quiet` UI, so that a tail which the record
    does not pin fails rather than being cut short.
    """
    times, pulse = _waveform(times, pulse, "pulse")
    if pulse.ndim != 1:
        raise ValueError("pulse must be one waveform")
    ui = _scalar(ui, "ui", positive=True)
    floor = _scalar(floor, "floor", positive=True)
    quiet = _scalar(quiet, "quiet", positive=True)
    if np.diff(times).max() > ui / 8:
        raise ValueError("the pulse grid is coarser than an eighth of a UI")
    if times[-1] - times[0] < (quiet + 2) * ui:
        raise ValueError(f"the pulse spans {(times[-1] - times[0]) / ui:.2f} UI, too short to judge")

    # upright, and pinned at the end
    upright = pulse * math.copysign(1.0, pulse[np.argmax(np.abs(pulse))])
    late = np.abs(upright[times >= times[-1] - quiet * ui])
    if late.max() >= floor:
        raise ValueError(f"the pulse still reaches {late.max() * 1e3:.3f} mV in its last {quiet:g} UI: "
                         "its tail is not pinned")

    # UI-spaced samples of every candidate cursor
    candidates = np.nonzero(upright > 0)[0]
    if candidates.size == 0:
        raise ValueError("the pulse has no positive cursor")
    before = int(math.ceil((times[-1] - times[0]) / ui)) + 1
    lags = np.arange(-before, before + 1)
    moments = times[candidates][:, None] + lags[None, :] * ui
    inside = (moments >= times[0]) & (moments <= times[-1])
    samples = np.where(inside, np.interp(moments, times, upright), 0.0)

    # tail up to its last sample at or above the floor
    after = lags[None, :] > 0
    loud = after & (np.abs(samples) >= floor)
    reach = np.where(loud.any(axis=1), np.max(np.where(loud, lags[None, :], 0), axis=1), 0)
    counted = (lags[None, :] < 0) | (after & (lags[None, :] <= reach[:, None]))
    cursor = samples[:, before]
    isi = np.sum(np.abs(samples) * counted, axis=1)
    heights = 2 * (cursor - isi)

    best = int(np.argmax(heights))
    return {"height": float(heights[best]), "phase": float(times[candidates[best]]),
            "cursor": float(cursor[best]), "isi": float(isi[best]), "reach_ui": int(reach[best]),
            "peak": float(times[np.argmax(upright)])}


# energy

def energy_per_bit(times, supply_current, vdd, bits):
    """Supply energy in pJ a bit. `supply_current` is the current the supply delivers (positive)."""
    times, current = _waveform(times, supply_current, "supply_current")
    if current.ndim != 1:
        raise ValueError("supply_current must be one waveform")
    vdd = _scalar(vdd, "vdd", positive=True)
    bits = _scalar(bits, "bits", positive=True)

    span = np.diff(times)
    charge = np.sum((current[1:] + current[:-1]) / 2 * span)
    if charge < 0:
        raise ValueError("the supply sinks current on average: check the sign of supply_current")
    return vdd * charge / bits * 1e12


# timing

def crossings(times, volts, level, direction):
    """Times at which `volts` crosses `level` in the given direction ('rise' or 'fall')."""
    times, volts = _waveform(times, volts)
    if volts.ndim != 1:
        raise ValueError("volts must be one waveform")
    level = _scalar(level, "level")
    before, after = volts[:-1], volts[1:]
    if direction == "rise":
        hit = (before < level) & (after >= level)
    elif direction == "fall":
        hit = (before > level) & (after <= level)
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    k = np.nonzero(hit)[0]
    return times[k] + (level - volts[k]) * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k])


def _clock_edges(times, clock, level, edge):
    ticks = crossings(times, clock, level, edge)
    if ticks.size == 0:
        raise ValueError(f"the clock never crosses {level} V on its {edge} edge")
    return ticks


def _columns(times, lines, name):
    times, lines = _waveform(times, lines, name)
    return lines.reshape(times.size, -1)


def launch_delays(times, clock, outputs, level, edge):
    """Smallest and largest delay from a clock edge to an output transition.

    Every transition of every output (one column each) is timed from the latest clock crossing
    of the given edge at or before it. Transitions ahead of the first clock edge are skipped.
    """
    ticks = _clock_edges(times, clock, level, edge)
    outputs = _columns(times, outputs, "outputs")

    delays = []
    for line in outputs.T:
        moves = np.concatenate([crossings(times, line, level, "rise"), crossings(times, line, level, "fall")])
        slot = np.searchsorted(ticks, moves, side="right") - 1
        delays.append(moves[slot >= 0] - ticks[slot[slot >= 0]])
    delays = np.concatenate(delays)
    if delays.size == 0:
        raise ValueError("no output transition after a clock edge")
    return {"min": float(delays.min()), "max": float(delays.max()), "transitions": int(delays.size)}


def sample_bus(times, clock, lines, level, edge):
    """0/1 of every line (one column each) at every clock crossing of the given edge, one row a crossing."""
    ticks = _clock_edges(times, clock, level, edge)
    lines = np.asarray(lines)
    if lines.ndim != 2:
        raise ValueError("lines must be a 2-D array, one column a line")
    times, lines = _waveform(times, lines, "lines")
    values = np.column_stack([np.interp(ticks, times, line) for line in lines.T])
    return (values > level).astype(int)
