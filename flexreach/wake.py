"""Reset-to-lock judgement of a closed-loop model run against the bits the far end sent."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flexreach import model

MIN_STRETCH_BITS = 100_000
# Longest delay from a bit leaving the far end to its word leaving the logic that the alignment
# tries, 2048 bits (160 ns), far above the lane's pipeline.
MAX_LATENCY_BITS = 2048
TAIL_BITS = 4096
WORD_BITS = 16


@dataclass
class Verdict:
    passed: bool
    reason: str
    release_ps: float
    delay_bits: int            # received bit i is sent bit i + delay_bits (bits counted from the release)
    word_times_ps: np.ndarray  # words after the release
    word_errors: np.ndarray    # bits in error in each of those words, 16 where no sent bit exists
    stretch_bits: int          # last error-free stretch
    stretch_start_ps: float
    lock_time_ps: float        # start of that stretch after the release, None unless passed

    def summary(self):
        if not self.passed:
            return f"FAIL: {self.reason}"
        return (f"PASS: lock {self.lock_time_ps / 1e6:.3f} us after rst_n release, last error-free stretch "
                f"{self.stretch_bits} bits, {int(self.word_errors.sum())} bit errors before it")


def received_bits(data):
    """The bits of 16-bit words in time order, data[0] of each word first."""
    data = np.asarray(data, dtype=np.int64)
    return ((data[:, None] >> np.arange(WORD_BITS)) & 1).astype(np.uint8).ravel()


def _delay_range(times_ps, first_word, count_words, sent):
    """Delays that keep every bit of the given words causal and within MAX_LATENCY_BITS.

    The newest bit sent by each word's time comes from the sent bits' own times, because a sweeping
    far end drifts by thousands of bits from a count at its mean rate.
    """
    words = np.arange(first_word, first_word + count_words)
    newest_sent = sent.newest_bit(times_ps[words])
    latest = newest_sent - (WORD_BITS * words + WORD_BITS - 1)
    return int(latest.max()) - MAX_LATENCY_BITS, int(latest.min())


def align(received, times_ps, sent):
    """Delay d that best matches the last TAIL_BITS received bits to sent[i + d], and its bit errors.

    received holds whole words whose times are times_ps. Returns (None, None) when no delay keeps the
    tail within the sent bits.
    """
    count = min(TAIL_BITS, received.size)
    count -= count % WORD_BITS
    first = received.size - count
    low, high = _delay_range(times_ps, first // WORD_BITS, count // WORD_BITS, sent)
    low, high = max(low, -first), min(high, sent.bits.size - received.size)
    if high < low:
        return None, None
    windows = np.lib.stride_tricks.sliding_window_view(sent.bits[first + low:first + high + count], count)
    errors = np.count_nonzero(windows != received[first:], axis=1)
    # PRBS7 fits every 127 bits, and the shortest latency is taken
    best = int(np.flatnonzero(errors == errors.min())[-1])
    return low + best, int(errors[best])


def word_errors(received, sent_bits, delay):
    """Bits in error in each received word against sent_bits[i + delay]; 16 where a sent bit is missing."""
    index = np.arange(received.size) + delay
    valid = (index >= 0) & (index < sent_bits.size)
    wrong = np.ones(received.size, dtype=bool)
    wrong[valid] = received[valid] != sent_bits[index[valid]]
    return wrong.reshape(-1, WORD_BITS).sum(axis=1)


def last_stretch(errors):
    """First and one-past-last word of the last run of error-free words, or None."""
    clean = np.flatnonzero(errors == 0)
    if clean.size == 0:
        return None
    end = int(clean[-1]) + 1
    dirty = np.flatnonzero(errors[:end] != 0)
    begin = int(dirty[-1]) + 1 if dirty.size else 0
    return begin, end


def judge(record, sent, min_stretch_bits=MIN_STRETCH_BITS):
    """Verdict on a run: its last error-free stretch after the last rst_n release and the lock time.

    The run fails, and reports no lock time, when that stretch is shorter than min_stretch_bits or
    missing, or when the data cannot be aligned (constant sent or received bits).
    """
    releases = record.releases()
    if not releases:
        raise model.RecordError("the record has no rst_n release")
    release = releases[-1]
    after = record.words["time_ps"] > release
    times = record.words["time_ps"][after]
    data = record.words["data"][after]
    if sent.bits.size == 0:
        raise model.RecordError("no sent bit")

    def verdict(passed, reason, delay=None, errors=None, stretch=None):
        errors = np.full(times.size, WORD_BITS) if errors is None else errors
        bits, start = 0, None
        if stretch is not None:
            bits, start = WORD_BITS * (stretch[1] - stretch[0]), float(times[stretch[0]])
        lock = start - release if passed else None
        return Verdict(passed, reason, release, delay, times, errors, bits, start, lock)

    if times.size == 0:
        return verdict(False, "no word after the rst_n release")
    if sent.bits.min() == sent.bits.max():
        return verdict(False, f"the far end sent only {sent.bits[0]}s, so no data can be aligned")
    received = received_bits(data)
    tail = received[-min(TAIL_BITS, received.size):]
    if tail.min() == tail.max():
        return verdict(False, f"the received data end in constant {tail[0]}s")

    delay, _ = align(received, times, sent)
    if delay is None:
        return verdict(False, "no delay within the sent bits fits the received words")
    errors = word_errors(received, sent.bits, delay)
    stretch = last_stretch(errors)
    if stretch is None:
        return verdict(False, "no error-free word after the rst_n release", delay, errors)
    bits = WORD_BITS * (stretch[1] - stretch[0])
    if bits < min_stretch_bits:
        start = (times[stretch[0]] - release) / 1e6
        return verdict(False, f"the last error-free stretch is {bits} bits from {start:.3f} us, shorter than "
                              f"{min_stretch_bits}", delay, errors, stretch)
    if stretch[1] != times.size:
        return verdict(False, f"the run ends with {times.size - stretch[1]} words in error after its last "
                              f"error-free stretch", delay, errors, stretch)
    return verdict(True, "", delay, errors, stretch)


# figures over several runs

FREQ_BAND = 0.05
FREQ_FINAL_PS = 2e6


def freq_settle_time(record, band=FREQ_BAND, final_ps=FREQ_FINAL_PS):
    """Time after the last rst_n release at which the frequency register comes and stays within
    band * |final| of its final value, the mean over the last final_ps of the record. Returns that
    time in ps (None if the last word is still outside) and the final value."""
    releases = record.releases()
    if not releases:
        raise model.RecordError("the record has no rst_n release")
    words = record.words[record.words["time_ps"] > releases[-1]]
    if words.size == 0 or words["time_ps"][-1] - words["time_ps"][0] < final_ps:
        raise model.RecordError(f"the record holds less than {final_ps / 1e6:g} us after the rst_n release")
    times, freq = words["time_ps"], words["freq"].astype(float)
    final = float(freq[times >= times[-1] - final_ps].mean())
    if final == 0:
        raise ValueError("the final frequency register value is 0, so a band relative to it is empty")
    outside = np.flatnonzero(np.abs(freq - final) > band * abs(final))
    if outside.size == 0:
        return float(times[0] - releases[-1]), final
    if outside[-1] == freq.size - 1:
        return None, final
    return float(times[outside[-1] + 1] - releases[-1]), final


def worst(values, largest=True):
    """(case, value) of the largest value of a mapping, or of the smallest; every case needs a value."""
    if not values:
        raise ValueError("no case to pick from")
    missing = [case for case, value in values.items() if value is None]
    if missing:
        raise ValueError(f"case {missing[0]} has no value")
    case = (max if largest else min)(values, key=lambda case: values[case])
    return case, values[case]


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset-to-lock run of the lane model around the logic")
    parser.add_argument("--params", help="model parameter file")
    parser.add_argument("--trace", default="long", choices=("long", "short"))
    parser.add_argument("--ppm", type=float, default=0.0)
    parser.add_argument("--pattern", default="prbs7", choices=model.PATTERNS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run-ns", type=float, default=28000.0)
    parser.add_argument("--write", action="append", default=[], metavar="REGISTER=VALUE@NS",
                        help="register write, by name or address")
    parser.add_argument("--out", default="build/model/wake", help="run folder")
    parser.add_argument("--record", help="judge this record instead of running")
    parser.add_argument("--sent", help="sent bits of --record")
    arguments = parser.parse_args(argv)

    if arguments.record:
        if not arguments.sent:
            parser.error("--record needs --sent")
        record, sent, cpu = model.read_record(arguments.record), model.read_sent(arguments.sent), None
    else:
        if not arguments.params:
            parser.error("--params is required for a run")
        writes = []
        for text in arguments.write:
            register, _, rest = text.partition("=")
            value, _, at_ns = rest.partition("@")
            register = int(register) if register.isdigit() else register
            writes.append((register, int(value, 0), float(at_ns)))
        scenario = model.Scenario(params=arguments.params, trace=arguments.trace, ppm=arguments.ppm,
                                  pattern=arguments.pattern, seed=arguments.seed, run_ns=arguments.run_ns,
                                  writes=writes)
        folder = Path(arguments.out)
        command = model.build(folder / "build")
        result = model.run_scenario(command, folder, scenario)
        record, sent, cpu = result.record, result.sent, result.cpu_seconds

    result = judge(record, sent)
    print(f"wake (model, {record.run.get('trace', '?')} trace, {record.run.get('ppm', '?')} ppm): {result.summary()}")
    if cpu is not None:
        print(f"model_cpu_seconds = {cpu:.2f}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
