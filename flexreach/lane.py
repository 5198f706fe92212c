"""Lane bench arithmetic: code delays, sampling margins, edge placement, and the bits read off the outputs."""

from pathlib import Path

import numpy as np

from flexreach import measure

UI = 78.125e-12
PERIOD = 2 * UI
STREAMS = ("de", "do", "ee", "eo")
# time order of one word's samples, 39 ps apart, per index 0..3
WORD_ORDER = ("ee", "do", "eo", "de")


def wrap(delta, period):
    """delta folded into [-period/2, period/2)."""
    return (np.asarray(delta) + period / 2) % period - period / 2


def interpolate_delays(measured, delays):
    """Delays of all 64 codes from those of the measured codes, by straight lines, wrapping 63 to 0.

    measured must rise from 0, and delays must be unwrapped so that they rise with code.
    """
    measured = list(measured)
    delays = np.asarray(delays, dtype=float)
    if len(measured) < 2 or len(measured) != len(delays) or measured[0] != 0 or np.any(np.diff(measured) <= 0):
        raise ValueError("measured codes must rise from 0, one delay each")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays must be finite")
    codes = measured + [64]
    delays = np.append(delays, delays[0] + PERIOD)
    if np.any(np.diff(delays) <= 0):
        raise ValueError("measured code delays do not rise with code")
    return np.interp(np.arange(64), codes, delays)


def sampling_margin(eye, instants):
    """Smallest distance in UI from the sampling instants to the edges of an eye's open window.

    eye is a result of flexreach.measure.eye (centre in seconds modulo one UI, width in UI), and the
    instants are in seconds on the same time base. A closed eye gives -0.5 UI.
    """
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("finite sampling instants are needed")
    if not 0 <= eye["width"] <= 1:
        raise ValueError(f"eye width {eye['width']} UI is not in 0..1")
    if not np.isfinite(eye["centre"]):
        return -0.5
    miss = np.abs(wrap(instants - eye["centre"], UI)) / UI
    return float(eye["width"] / 2 - miss.max())


def unpack_words(words):
    """Data and edge bits in time order from captured words of the 16 outputs.

    A word holds q_de0..3, q_do0..3, q_ee0..3, q_eo0..3 in that column order. Within it the samples
    run ee0 do0 eo0 de0 ee1 ... eo3 de3, so data bits sit at odd places and each is followed by its
    edge sample (de3's is the next word's ee0).
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 16 or len(words) == 0:
        raise ValueError("words must be rows of 16 bits")
    if not np.isin(words, (0, 1)).all():
        raise ValueError("words must hold 0 and 1 only")
    samples = []
    for word in words:
        stream = dict(zip(STREAMS, (word[0:4], word[4:8], word[8:12], word[12:16])))
        for index in range(4):
            samples += [int(stream[name][index]) for name in WORD_ORDER]
    return samples[1::2], samples[2::2]


def edge_place(times, data_clock, edge_clock, level):
    """Mean delay of the edge clock's rising crossings after the data clock's, in UI.

    Each edge crossing is timed from the last data crossing at or before it. Edge crossings ahead of
    the first data crossing are left out, and a delay of a period or more (a data edge missing) fails.
    """
    data = measure.crossings(times, data_clock, level, "rise")
    edge = measure.crossings(times, edge_clock, level, "rise")
    if data.size:
        edge = edge[edge >= data[0]]
    if data.size < 2 or edge.size < 2:
        raise ValueError("each clock needs two rising crossings, the edge clock's after the data clock's first")
    delays = edge - data[np.searchsorted(data, edge, side="right") - 1]
    if delays.max() >= PERIOD:
        raise ValueError(f"an edge crossing comes {delays.max() * 1e12:.1f} ps after the last data crossing")
    return float(delays.mean() / UI)


def decision_place(data, edge, code_d, code_e):
    """Delay of the edge sampler's decision at code_e after the data sampler's at code_d, in UI, from
    their decision tables (seconds for each code), folded into one period."""
    data, edge = (np.asarray(table, dtype=float) for table in (data, edge))
    if data.shape != (64,) or edge.shape != (64,) or not np.all(np.isfinite(data)) or not np.all(np.isfinite(edge)):
        raise ValueError("two tables of 64 finite instants are needed")
    if any(isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64
           for code in (code_d, code_e)):
        raise ValueError("codes must be integers 0..63")
    return float((edge[code_e] - data[code_d]) % PERIOD / UI)


# closed loop

CODES = 64


def code_distance(code, reference):
    """code - reference in codes, folded into -32..31."""
    return int((int(code) - int(reference) + CODES // 2) % CODES - CODES // 2)


def code_travel(codes):
    """Net codes turned through over a sequence of word codes, each step folded into -32..31."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2:
        raise ValueError("code travel needs at least two codes")
    if not np.isin(codes, np.arange(CODES)).all():
        raise ValueError("codes must lie in 0..63")
    steps = (np.diff(codes.astype(int)) + CODES // 2) % CODES - CODES // 2
    return int(steps.sum())


def drift_period(ppm, ui=UI):
    """Time in which a far end ppm off the local clock slips one UI against it."""
    if not np.isfinite(ppm) or ppm == 0:
        raise ValueError("a drift period needs a finite, non-zero offset")
    return ui / abs(ppm * 1e-6)


def read_time(release, period, earliest):
    """First time release + n periods (n whole) at or after `earliest`."""
    if period <= 0:
        raise ValueError("the period must be positive")
    turns = max(0, int(np.ceil((earliest - release) / period - 1e-9)))
    return release + turns * period, turns


def watched_words(times, word_clock, code_lines, state_lines, lock_line, level):
    """Time, code_d, state and checker lock at every falling edge of the watched word clock.

    The outputs leave the logic together with its word clock, so they are read half a word after
    the rising edge that moved them. code_lines and state_lines are columns most significant bit
    first, as the d_cosim ports give them.
    """
    bits = measure.sample_bus(times, word_clock, np.column_stack([*code_lines, *state_lines, lock_line]), level,
                              "fall")
    ticks = measure.crossings(times, word_clock, level, "fall")
    if len(ticks) != len(bits) or len(bits) == 0:
        raise ValueError("no word clock edge in the waveform")
    weights = 2 ** np.arange(len(code_lines) - 1, -1, -1)
    codes = bits[:, :len(code_lines)] @ weights
    states = bits[:, len(code_lines):-1] @ 2 ** np.arange(len(state_lines) - 1, -1, -1)
    return np.asarray(ticks), codes.astype(int), states.astype(int), bits[:, -1].astype(int)


ACQUIRE_SOURCES = ("lane", "model", "reference")


def read_acquire(path):
    """Time in ns, state and code_d of each source of a lane_acquire file, one array each."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    found = {source: [] for source in ACQUIRE_SOURCES}
    header = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.startswith("#"):
            continue
        if fields == ["source", "time_ns", "state", "code_d"]:
            header = True
            continue
        if not header or len(fields) != 4 or fields[0] not in found:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
        try:
            row = (float(fields[1]), int(fields[2]), int(fields[3]))
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
        if not 0 <= row[2] < CODES:
            raise ValueError(f"{path}:{number}: code {row[2]} is not 0..63")
        found[fields[0]].append(row)
    missing = [source for source, rows in found.items() if not rows]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)} codes")
    return {source: np.array(rows) for source, rows in found.items()}
