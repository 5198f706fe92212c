"""Lane bench arithmetic: code delays, sampling margins, edge placement, and the bits read off the outputs."""

import math
from concurrent.futures import ThreadPoolExecutor, wait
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


# pieces of the closed-loop lane

PRBS_PERIOD = 127


def piece_words(words, pieces):
    """Compared words of each piece: `words` split as evenly as they go, the longer pieces first."""
    if isinstance(pieces, bool) or not isinstance(pieces, (int, np.integer)) or pieces < 1:
        raise ValueError("at least one piece is needed")
    if words < pieces:
        raise ValueError(f"{words} words cannot fill {pieces} pieces")
    base, extra = divmod(int(words), int(pieces))
    return [base + (index < extra) for index in range(pieces)]


def piece_starts(bits):
    """Place of each piece's first bit in the union, its bits following the pieces before it."""
    return [int(value) for value in np.cumsum([0] + list(bits)[:-1])]


def piece_shifts(bits, period=PRBS_PERIOD):
    """Whole UIs by which each piece's far end starts late, so that at any time piece k carries the
    pattern as it stands piece_starts[k] bits later than in piece 0."""
    return [-start % period for start in piece_starts(bits)]


def best_rotation(received, pattern, shortest=32):
    """Offset and errors of the rotation of the periodic pattern that best fits `received`.

    received[i] is compared with pattern[(i + offset) % len(pattern)]. Unlike
    measure.compare_bits, the bits may be fewer than a period, down to `shortest`. A tie between
    two rotations fails, because the bits then do not say where they lie in the pattern.
    """
    received = np.asarray(received)
    pattern = np.asarray(pattern)
    if received.ndim != 1 or received.size < shortest:
        raise ValueError(f"{received.size} bits received, at least {shortest} needed to place them")
    if not np.isin(received, (0, 1)).all() or not np.isin(pattern, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    tiled = np.resize(pattern, received.size + pattern.size)
    errors = np.array([np.count_nonzero(received != tiled[offset:offset + received.size])
                       for offset in range(pattern.size)])
    order = np.argsort(errors, kind="stable")
    if errors[order[0]] == errors[order[1]]:
        raise ValueError(f"rotations {order[0]} and {order[1]} fit equally well ({errors[order[0]]} errors)")
    return int(order[0]), int(errors[order[0]])


def tile(rotations, recovered, wanted, period=PRBS_PERIOD):
    """Bits each piece skips so that the pieces' bits follow one another as one stream, each once.

    rotations[k] is the pattern index of piece k's first recovered bit, recovered[k] its number of
    recovered bits and wanted[k] the bits it gives the union. Piece k gives the stream's bits from
    first + piece_starts(wanted)[k] on, for one `first` common to every piece. Returns first and
    the skips; pieces more than their spare bits apart fail.
    """
    count = len(wanted)
    if count == 0 or len(rotations) != count or len(recovered) != count:
        raise ValueError("every piece needs a rotation, a count of recovered bits and a count of wanted bits")
    if any(value is None for value in list(rotations) + list(recovered)):
        raise ValueError("a piece is missing")
    spare = [int(have) - int(want) for have, want in zip(recovered, wanted)]
    if min(spare) < 0:
        raise ValueError(f"piece {spare.index(min(spare))} recovered fewer bits than it must give")
    starts = piece_starts(wanted)
    best = None
    for first in range(period):
        skips = [(first + start - int(rotation)) % period for start, rotation in zip(starts, rotations)]
        if all(skip <= room for skip, room in zip(skips, spare)) and (best is None or max(skips) < max(best[1])):
            best = (first, skips)
    if best is None:
        raise ValueError(f"the pieces' first bits (pattern indices {list(rotations)}) lie too far apart for "
                         f"their {min(spare)} spare bits: their bits cannot follow one another")
    return best


def union_figures(rows):
    """The lane's figures over its pieces: counts and travels summed, code distances at their largest
    magnitude (the first piece's on a tie), and the q delays at their extremes."""
    if not rows or any(row is None for row in rows):
        raise ValueError("a piece is missing")
    summed = ("errors", "bits_compared", "edge_errors", "edges_checked", "code_travel")
    union = {name: int(sum(row[name] for row in rows)) for name in summed}
    for name in ("code_distance", "model_code_distance"):
        values = [int(row[name]) for row in rows]
        union[name] = max(values, key=abs)
    union["q_delay_min"] = min(row["q_delay_min"] for row in rows)
    union["q_delay_max"] = max(row["q_delay_max"] for row in rows)
    return union


def stitch(segments):
    """One waveform from windows of several runs laid end to end on a common time axis.

    Each segment is (times, volts, shift, begin, end): the run's samples moved by `shift` seconds,
    of which those from begin to end (common axis) are kept. The windows must follow one another
    without a gap or an overlap, and each run must cover its own window.
    """
    if not segments:
        raise ValueError("no segment")
    ordered = sorted(segments, key=lambda segment: segment[3])
    times, volts = [], []
    for index, (time, value, shift, begin, end) in enumerate(ordered):
        time = np.asarray(time, dtype=float) + shift
        value = np.asarray(value, dtype=float)
        if end <= begin:
            raise ValueError(f"window {index} ends before it begins")
        if index and not math.isclose(begin, ordered[index - 1][4], rel_tol=0, abs_tol=1e-15):
            raise ValueError(f"window {index} starts {(begin - ordered[index - 1][4]) * 1e12:+.3f} ps from the end "
                             "of the window before it")
        if time.size < 2 or time[0] > begin or time[-1] < end:
            raise ValueError(f"run {index} does not cover its window")
        keep = (time >= begin) & (time < end)
        times.append(time[keep])
        volts.append(value[keep])
    return np.concatenate(times), np.concatenate(volts)


def in_parallel(tasks, jobs):
    """Results of the callables in `tasks`, at most `jobs` at a time, in order; any failure fails them all."""
    if not tasks:
        raise ValueError("nothing to run")
    if jobs < 1:
        raise ValueError("at least one job is needed")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        wait(futures)
    failed = [(index, future.exception()) for index, future in enumerate(futures) if future.exception()]
    if failed:
        index, error = failed[0]
        raise RuntimeError(f"{len(failed)} of {len(tasks)} runs failed, the first (number {index}): {error}") from error
    results = [future.result() for future in futures]
    if any(result is None for result in results):
        raise RuntimeError(f"run number {results.index(None)} returned nothing")
    return results
