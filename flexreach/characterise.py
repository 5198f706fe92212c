"""Parameters of the real-number model from block simulations: pulse fit, decision instants, file."""

import math
import numbers
import re

import numpy as np

from flexreach import lane, measure, prbs

UI = lane.UI
PERIOD = lane.PERIOD
STREAMS = ("de", "do", "ee", "eo")
# a trace is named as channels/generate.py names it, and the model holds up to eight
TRACE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
MAX_TRACES = 8
CODES = 64
PRBS7 = 127


# far-end bits

def prbs_from_zero(count, start, ui):
    """First bit index and the PRBS7 bits that the far end sends from t = 0.

    Bit k spans start + k*ui .. start + (k+1)*ui for k from -floor(start/ui) on, and is PRBS7 bit
    (k mod 127), so bit 0 falls at start. `count` bits follow start.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    first = -math.floor(start / ui)
    period = prbs.prbs7(PRBS7)
    return first, [period[k % PRBS7] for k in range(first, count)]


def slots(first, bits, start, ui):
    """Start time and sign (+1 for a 1, -1 for a 0) of every bit sent, bit `first` leading."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return start + ui * (first + np.arange(bits.size)), 2.0 * bits - 1


# pulse response

def knots(t0, dt, fine, span, growth=1.15, widest=None):
    """Knot times of the pulse: `fine` points dt apart from t0, then a tail whose spacing grows.

    Each tail knot lies `growth` times as far from t0 as the one before, rounded to the dt grid,
    and at most `widest` steps of dt after it, up to t0 + span. The response is fitted as a
    straight line between knots, pinned to 0 at the first and last, so it reads exactly on the dt
    grid of the parameter file and is 0 outside. A short run needs the few growing tail knots to
    keep the slow tail apart from the DC term, and a record over twice the span can take one
    every UI.
    """
    if dt <= 0 or fine < 2 or growth <= 1 or span <= (fine - 1) * dt or (widest is not None and widest < 1):
        raise ValueError("bad knot layout")
    steps = list(range(fine))
    last = round(span / dt)
    while steps[-1] < last:
        spread = max(round(steps[-1] * growth), steps[-1] + 1)
        if widest is not None:
            spread = min(spread, steps[-1] + widest)
        steps.append(min(spread, last))
    return t0 + dt * np.array(steps, float)


def design(times, slot_times, signs, nodes):
    """Least-squares columns: one for each inner knot of the pulse, then the DC term."""
    times = np.asarray(times, float)
    matrix = np.zeros((times.size, nodes.size))
    rows = np.arange(times.size)
    for begin, sign in zip(slot_times, signs):
        offsets = times - begin
        index = np.searchsorted(nodes, offsets, side="right") - 1
        inside = (index >= 0) & (index < nodes.size - 1)
        left = index[inside]
        fraction = (offsets[inside] - nodes[left]) / (nodes[left + 1] - nodes[left])
        # one slot touches each row once, so plain fancy indexing adds without collisions
        matrix[rows[inside], left] += sign * (1 - fraction)
        matrix[rows[inside], left + 1] += sign * fraction
    return np.column_stack([matrix[:, 1:-1], np.ones(times.size)])


def fit_pulse(times, volts, first, bits, start, ui, nodes):
    """Pulse response at the knots and DC term that best explain the waveform, by least squares.

    Each bit enters as a symbol of +1 or -1, so the pulse is the response to one symbol, half the
    difference that one bit's 1 and 0 make. Returns the knot values (the first and last are 0),
    the DC term, the fitted waveform and the rms residual, all in volts.
    """
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    if times.shape != volts.shape or times.ndim != 1 or not np.all(np.isfinite(volts)):
        raise ValueError("times and volts must be finite and of one length")
    matrix = design(times, *slots(first, bits, start, ui), nodes)
    if len(times) < 2 * matrix.shape[1]:
        raise ValueError(f"{len(times)} samples for {matrix.shape[1]} unknowns")
    solution = np.linalg.solve(matrix.T @ matrix, matrix.T @ volts)
    fitted = matrix @ solution
    values = np.concatenate([[0.0], solution[:-1], [0.0]])
    return {"values": values, "dc": float(solution[-1]), "fitted": fitted,
            "residual": float(np.sqrt(np.mean((volts - fitted) ** 2)))}


def on_grid(nodes, values, dt):
    """The pulse on the uniform grid of the parameter file: t0 and the values from t0 on."""
    count = int(round((nodes[-1] - nodes[0]) / dt)) + 1
    return float(nodes[0]), np.interp(nodes[0] + dt * np.arange(count), nodes, values)


def model_waveform(times, first, bits, start, ui, t0, dt, values, dc):
    """v(t) = dc + sum_k s_k h(t - t_k), h linear between the grid points and 0 outside."""
    values = np.asarray(values, float)
    times = np.asarray(times, float)
    nodes = t0 + dt * np.arange(values.size)
    total = np.full(times.size, float(dc))
    for begin, sign in zip(*slots(first, bits, start, ui)):
        offsets = times - begin
        inside = (offsets >= nodes[0]) & (offsets <= nodes[-1])
        total[inside] += sign * np.interp(offsets[inside], nodes, values)
    return total


def cursor(times, volts, first, bits, start, ui, latest, step=2e-12):
    """Delay from a bit's far-end start to the time its level best shows at the sampler, and the sign.

    The waveform is read in the middle of every slot for each trial delay up to `latest`, and the
    delay whose correlation with the bits is largest in magnitude wins. The sign is -1 for a front
    end that inverts the data, which the fit then carries as a negative pulse.
    """
    slot_times, signs = slots(first, bits, start, ui)
    best, best_delay = 0.0, None
    for delay in np.arange(0.0, latest, step):
        centres = slot_times + delay
        keep = (centres >= times[0]) & (centres <= times[-1])
        if keep.sum() < 16:
            continue
        score = np.dot(np.interp(centres[keep], times, volts), signs[keep]) / keep.sum()
        if abs(score) > abs(best):
            best, best_delay = score, delay
    if best_delay is None or best == 0:
        raise ValueError("the waveform does not follow the bits")
    return float(best_delay), (1 if best > 0 else -1)


# trace delay

def peak_delay(times, volts, start):
    """Time from `start` to the peak of a positive pulse that has passed in full.

    The waveform must fall back under half its peak before the record ends, so that a record cut
    short of the pulse fails rather than reading its last sample as the peak. A pulse whose
    largest excursion is negative fails too, because the trace would then invert the data.
    """
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    if times.ndim != 1 or times.shape != volts.shape or times.size < 3:
        raise ValueError("times and volts must be one-dimensional, of one length and three points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))) or np.any(np.diff(times) <= 0):
        raise ValueError("times must rise and both must be finite")
    index = int(np.argmax(volts))
    peak = volts[index]
    if peak <= 0 or peak < -volts.min():
        raise ValueError("no positive pulse: the waveform's largest excursion is not above 0 V")
    if not np.any(volts[index:] < peak / 2):
        raise ValueError("the record ends before the pulse falls to half its peak")
    if times[index] <= start:
        raise ValueError("the pulse peaks before it was sent")
    # parabola through the peak sample and its neighbours
    if 0 < index < times.size - 1:
        around = times[index - 1:index + 2] - times[index]
        bend, slope, _ = np.polyfit(around, volts[index - 1:index + 2], 2)
        if bend < 0:
            return float(times[index] - slope / (2 * bend) - start)
    return float(times[index] - start)


# fit check

def eye_slots(times, volts, first, start, ui, delay, begin, end):
    """Whole bit slots between begin and end, on the waveform's own crossings.

    Returns the time of the first slot's leading boundary, the list index of the bit it carries
    (bit `first` is index 0) and the count of slots. The boundary phase is the circular mean of the
    crossings of the waveform's mean, as measure.eye takes it, and the bit of a slot is the one
    whose cursor (`delay` after its far-end start) falls inside it.
    """
    keep = (times >= begin) & (times <= end)
    middle = float(np.mean(volts[keep]))
    moments = np.concatenate([measure.crossings(times[keep], volts[keep], middle, direction)
                              for direction in ("rise", "fall")])
    if moments.size == 0:
        raise ValueError("the waveform never crosses its mean")
    angle = 2 * np.pi * moments / ui
    boundary = math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) * ui / (2 * np.pi)
    edge = boundary + ui * math.ceil((begin - boundary) / ui)
    count = math.floor((end - edge) / ui)
    if count < 16:
        raise ValueError(f"only {count} whole slots in the eye window")
    index = round((edge + ui / 2 - start - delay) / ui) - first
    return edge, index, count


def window_eye(times, volts, bits, ui, window):
    """measure.eye over whole slots, with the bits in them as the pattern.

    measure.eye folds a waveform on the period of its pattern and needs one whole period. A short
    run holds less than one period of PRBS7, so the window is cut to exactly the slots in it and
    those bits read as one period.
    """
    edge, index, count = window
    if index < 0 or index + count > len(bits):
        raise ValueError("the eye window reaches past the bits sent")
    # half a bin past the last boundary, so that rounding leaves the whole period in the window
    stop = edge + count * ui + ui / measure.PHASES / 2
    grid = np.linspace(edge, stop, 2 * count * measure.PHASES + 2)
    samples = np.interp(grid, times, volts)
    return measure.eye(grid, samples, ui, list(bits[index:index + count]), edge)


def compare_eyes(simulated, fitted, peak, tolerance=0.05):
    """Height and width of the fitted eye against the simulated one; raises beyond tolerance.

    The height error is taken as a fraction of the pulse peak, so that a nearly closed eye (the
    long trace without boost) is judged on the same scale as an open one. The width at 0 V of an
    eye open by less than a quarter of the peak turns on a mV of offset, so it is judged only on
    open eyes and comes back as None otherwise.
    """
    for eye in (simulated, fitted):
        if not (math.isfinite(eye["height"]) and math.isfinite(eye["width"])):
            raise ValueError("an eye is not finite")
    if not math.isfinite(peak) or peak <= 0:
        raise ValueError("the pulse peak must be positive")
    height = (fitted["height"] - simulated["height"]) / peak
    width = fitted["width"] - simulated["width"] if simulated["height"] >= peak / 4 else None
    if abs(height) > tolerance or (width is not None and abs(width) > tolerance):
        shown = "not judged" if width is None else f"{width:+.3f} UI"
        raise ValueError(f"fitted eye differs from the simulated one: height {height * 100:+.1f} % of the "
                         f"pulse peak, width {shown}")
    return height, width


# decision instants

def sweep_windows(measured, cycles, settle, period, change_phase):
    """Windows in which pi_phase.sweep reads each measured code, in the order of `measured`.

    This follows the sweep's schedule: each code holds for cycles*period plus a 64th of a period
    a code step, and its ck edges count from one period after its change. The first code is read
    at its repeat at the end.
    """
    measured = list(measured)
    stride = (measured[1] - measured[0]) % CODES if len(measured) > 1 else 1
    hold = cycles * period + stride * period / CODES
    codes = measured + measured[:1]
    changes = [settle * period + index * hold + change_phase for index in range(len(codes))]
    stop = changes[-1] + hold
    windows = {}
    for index in range(1, len(codes)):
        end = changes[index + 1] if index + 1 < len(changes) else stop
        windows[codes[index]] = (changes[index] + period, end)
    return [windows[code] for code in measured]


def last_crossings(times, volts, level, direction, windows):
    """The last crossing of `level` in the given direction inside each (begin, end] window."""
    found = measure.crossings(times, volts, level, direction)
    result = []
    for begin, end in windows:
        inside = found[(found > begin) & (found <= end)]
        if inside.size == 0:
            raise ValueError(f"no {direction} crossing between {begin * 1e12:.1f} and {end * 1e12:.1f} ps")
        result.append(inside[-1])
    return np.array(result)


def after_reference(times, reference, moments):
    """Each moment timed from the latest rising zero crossing of the reference at or before it."""
    ticks = measure.crossings(times, reference, 0.0, "rise")
    moments = np.asarray(moments, float)
    slot = np.searchsorted(ticks, moments, side="right") - 1
    if np.any(slot < 0):
        raise ValueError("a moment comes before the reference's first rising crossing")
    return moments - ticks[slot]


def follow(delays, raw, raw_other, period):
    """Delays of a second clock edge, unwrapped to lie less than a period after the first's."""
    return np.asarray(delays, float) + (np.asarray(raw_other, float) - np.asarray(raw, float)) % period


# parameter file

def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _ps(seconds):
    return f"{seconds * 1e12:.4f}"


def params_text(title, corner, pulses, decisions, offsets, steps, cal_residual, cal_dc,
                noise=1e-3, jitter_ui=0.01, notes=(), delays=None, cursors=None, *, ctle_step):
    """Text of the model's parameter file. Times are in seconds and voltages in volts here.

    pulses maps (channel, boost) to (t0, dt, values, dc) and cursors maps it to the delay from a
    far-end bit to its cursor at the samplers; delays maps each trace to the delay of the channel
    alone; decisions, offsets and steps map each stream to its 64 decision instants, its threshold
    at trim code 32 and its trim step. ctle_step is the rise of the CTLE's output at the samplers
    a code of its offset trim, which must be positive.
    """
    if not title.startswith("#") or "\n" in title:
        raise ValueError("the title must be one comment line")
    if not corner or any(char.isspace() for char in corner):
        raise ValueError("corner must be one word")
    lines = [title]
    lines += [f"# {note}" for note in notes]
    lines += [f"corner {corner}", f"ui_ps {_ps(UI)}", f"ck_period_ps {_ps(PERIOD)}", "start_ps 1500"]

    if not pulses:
        raise ValueError("no pulse response")
    delays, cursors = dict(delays or {}), dict(cursors or {})
    for channel, delay in sorted(delays.items()):
        if not isinstance(channel, str) or not TRACE_NAME.fullmatch(channel):
            raise ValueError(f"trace name {channel!r} must be a letter followed by letters, digits or _")
        if _finite(delay, f"delay of the {channel} trace") <= 0:
            raise ValueError(f"the delay of the {channel} trace must be positive")
        lines.append(f"trace_delay_ps {channel} {_ps(delay)}")
    if len(delays) > MAX_TRACES:
        raise ValueError(f"{len(delays)} traces, the model holds {MAX_TRACES}")
    for channel, boost in pulses:
        if channel not in delays or isinstance(boost, bool) or not isinstance(boost, int) or not 0 <= boost < 8:
            raise ValueError(f"unknown front end {channel} {boost}: every trace needs its delay and a boost of 0..7")
    if set(cursors) != set(pulses):
        raise ValueError("every pulse response needs its cursor delay, and every cursor delay its pulse")
    for (channel, boost), cursor_seconds in sorted(cursors.items()):
        if _finite(cursor_seconds, "cursor delay") <= 0:
            raise ValueError(f"the cursor delay of the {channel} trace at boost {boost} must be positive")
        lines.append(f"cursor_ps {channel} {boost} {_ps(cursor_seconds)}")
    for (channel, boost), (t0, dt, values, dc) in sorted(pulses.items()):
        _finite(t0, "t0")
        if _finite(dt, "dt") <= 0:
            raise ValueError("dt must be positive")
        values = np.asarray(values, float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"pulse {channel} {boost} must be finite, two points or more")
        text = " ".join(f"{value:.6e}" for value in values)
        lines.append(f"pulse {channel} {boost} {_ps(t0)} {_ps(dt)} {values.size} {text}")
        lines.append(f"dc {channel} {boost} {_finite(dc, 'dc') * 1e3:.4f}")

    for name, table in (("decisions", decisions), ("offsets", offsets), ("steps", steps)):
        missing = [stream for stream in STREAMS if stream not in table]
        extra = [stream for stream in table if stream not in STREAMS]
        if missing or extra:
            raise ValueError(f"{name}: missing {missing}, unknown {extra}")
    for stream in STREAMS:
        values = np.asarray(decisions[stream], float)
        if values.shape != (CODES,) or not np.all(np.isfinite(values)):
            raise ValueError(f"decision {stream} needs 64 finite instants")
        if np.any(np.diff(values) <= 0) or values[-1] - values[0] >= PERIOD:
            raise ValueError(f"decision {stream} must rise with code within one turn")
        lines.append(f"decision {stream} " + " ".join(_ps(value) for value in values))
    for stream in STREAMS:
        lines.append(f"offset {stream} {_finite(offsets[stream], 'offset') * 1e3:.4f}")
    for stream in STREAMS:
        lines.append(f"trim_step {stream} {_finite(steps[stream], 'trim step') * 1e3:.4f}")
    if _finite(ctle_step, "CTLE trim step") <= 0:
        raise ValueError(f"the CTLE trim step {ctle_step!r} must be positive: a higher code raises the CTLE's output")
    lines.append(f"ctle_trim_step {ctle_step * 1e3:.4f}")

    if _finite(cal_residual, "cal residual") < 0:
        raise ValueError("cal residual must not be negative")
    lines.append(f"cal_residual_mvpp {cal_residual * 1e3:.4g}")
    lines.append(f"cal_dc_mv {_finite(cal_dc, 'cal dc') * 1e3:.4g}")
    lines.append(f"noise_mv {_finite(noise, 'noise') * 1e3:g}")
    lines.append(f"jitter_ui {_finite(jitter_ui, 'jitter'):g}")
    return "\n".join(lines) + "\n"


def decision_table(text, stream):
    """The 64 decision instants of one stream, in seconds, from the text of a parameter file."""
    lines = [line.split() for line in text.splitlines() if line.startswith(f"decision {stream} ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} decision lines for {stream}, one expected")
    values = np.array([float(value) for value in lines[0][2:]]) * 1e-12
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"decision {stream} needs 64 finite instants")
    return values


def pulse_table(text, channel, boost):
    """Times (s, from the far-end bit's start) and values (V) of one pulse line of a parameter file."""
    lines = [line.split() for line in text.splitlines() if line.startswith(f"pulse {channel} {boost} ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} pulse lines for the {channel} trace at boost {boost}, one expected")
    words = lines[0]
    if len(words) < 6 or int(words[5]) != len(words) - 6:
        raise ValueError(f"the pulse line for the {channel} trace at boost {boost} does not hold its count of points")
    t0, dt = float(words[3]) * 1e-12, float(words[4]) * 1e-12
    values = np.array([float(value) for value in words[6:]])
    if not (math.isfinite(t0) and math.isfinite(dt) and dt > 0 and values.size >= 2 and np.all(np.isfinite(values))):
        raise ValueError(f"the pulse line for the {channel} trace at boost {boost} is not a finite pulse")
    return t0 + dt * np.arange(values.size), values


def _one_line(text, words, what):
    lines = [line.split() for line in text.splitlines() if line.split()[:len(words)] == words]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} {what} lines, one expected")
    line = lines[0]
    if len(line) != len(words) + 1:
        raise ValueError(f"the {what} line holds {len(line) - len(words)} values, one expected")
    try:
        value = float(line[-1]) * 1e-12
    except ValueError:
        raise ValueError(f"the {what} line's {line[-1]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"the {what} line's {line[-1]} is not a positive delay")
    return value


def cursor_delay(text, channel, boost):
    """Seconds from a far-end bit's start to its cursor at the samplers, for one trace and boost."""
    return _one_line(text, ["cursor_ps", channel, str(boost)], f"cursor_ps {channel} {boost}")


def trace_delay(text, channel):
    """Seconds from a far-end bit's start to the peak of its pulse at the end of the trace alone."""
    return _one_line(text, ["trace_delay_ps", channel], f"trace_delay_ps {channel}")


def traces(text):
    """Names of the traces whose pulse responses a parameter file carries, in the file's order."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["pulse"] and len(words) > 1 and words[1] not in names:
            names.append(words[1])
    return names
