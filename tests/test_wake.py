# Reset-to-lock judgement on synthetic records with known answers

import numpy as np
import pytest

from flexreach import model, wake

UI = 78.125
WORD = 1250.0
START = 1500.0
RELEASE = 100_000.0
# received bit i is sent bit i + DELAY, which puts every word about 20 ns behind the far end
DELAY = 1004


def sent_bits(count, seed=1):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.uint8)


def words_from_bits(bits):
    bits = np.asarray(bits, dtype=np.int64).reshape(-1, 16)
    return (bits << np.arange(16)).sum(axis=1)


def make_run(received, sent, releases=(RELEASE,), pattern="prbs31"):
    """Record of words carrying `received` (bits after the release, whole words) and the sent bits."""
    count = len(received) // 16
    times = RELEASE + WORD * (np.arange(count) + 1)
    events = [model.Event(10_000.0, "cfg_rst_n", (1,))]
    events += [model.Event(time, "rst_n", (1,)) for time in releases]
    record = model.Record({"trace": "long"}, events, model.words_array(times, words_from_bits(received[:16 * count])),
                          times[-1] + WORD)
    return record, model.Sent(pattern, START, UI, 0.0, np.asarray(sent, dtype=np.uint8))


def clean_run(words, seed=1):
    sent = sent_bits(16 * words + DELAY + 200, seed)
    return sent[DELAY:DELAY + 16 * words].copy(), sent


def test_known_lock_time():
    received, sent = clean_run(10_000)
    lock_word = 3000
    received[:16 * (lock_word - 1)] = sent_bits(16 * (lock_word - 1), seed=5)
    # the word before the stretch has one bit in error
    received[16 * (lock_word - 1) + 7] ^= 1
    record, sent = make_run(received, sent)
    verdict = wake.judge(record, sent)
    assert verdict.passed, verdict.reason
    assert verdict.delay_bits == DELAY
    assert verdict.stretch_bits == 16 * (10_000 - lock_word)
    assert verdict.lock_time_ps == pytest.approx(WORD * (lock_word + 1))
    assert verdict.word_errors[lock_word - 1] == 1 and verdict.word_errors[lock_word:].sum() == 0
    assert verdict.summary().startswith("PASS: lock 3.751 us")


def test_stretch_of_exactly_the_limit_passes_and_one_word_less_fails():
    for words, passed in ((6250, True), (6249, False)):
        received, sent = clean_run(words + 100)
        received[:16 * 100] ^= 1
        record, sent = make_run(received, sent)
        verdict = wake.judge(record, sent)
        assert verdict.passed == passed
        assert verdict.stretch_bits == 16 * words


def slipped(received, every):
    """Drop one bit every `every` bits, as a lane that slips at each interpolator wrap."""
    keep = np.ones(received.size, dtype=bool)
    keep[every::every] = False
    return received[keep]


@pytest.mark.parametrize("every", [3000, 6700])
def test_slipping_lane_fails(every):
    received, sent = clean_run(12_000)
    record, sent = make_run(slipped(received, every), sent)
    verdict = wake.judge(record, sent)
    assert not verdict.passed
    assert verdict.lock_time_ps is None
    assert "shorter than 100000" in verdict.reason
    assert verdict.stretch_bits < every
    assert verdict.summary().startswith("FAIL")


def test_the_last_stretch_counts_in_both_orders():
    # long clean stretch, one slip, short clean stretch: fails on the short one
    received, sent = clean_run(12_000)
    bits = np.delete(received, 16 * 10_000 + 15)
    record, sent_record = make_run(bits, sent)
    verdict = wake.judge(record, sent_record)
    assert not verdict.passed and verdict.stretch_bits < 16 * 2_000

    # short clean stretch, one slip, long clean stretch: passes with the lock at the slip
    bits = np.delete(received, 16 * 1_000 + 15)
    record, sent_record = make_run(bits, sent)
    verdict = wake.judge(record, sent_record)
    assert verdict.passed
    assert verdict.lock_time_ps == pytest.approx(WORD * 1_002)


def test_errors_after_the_stretch_fail():
    received, sent = clean_run(10_000)
    received[-16 * 5:] ^= 1
    record, sent = make_run(received, sent)
    verdict = wake.judge(record, sent)
    assert not verdict.passed and "ends with 5 words in error" in verdict.reason
    assert verdict.stretch_bits == 16 * 9_995


@pytest.mark.parametrize("value", [0, 1])
def test_constant_data_fail(value):
    received, sent = clean_run(10_000)
    record, sent_record = make_run(np.full(received.size, value, dtype=np.uint8), sent)
    verdict = wake.judge(record, sent_record)
    assert not verdict.passed and "constant" in verdict.reason

    # all-zero data never align as error-free, not even against all-zero sent bits
    record, sent_record = make_run(np.full(received.size, value, dtype=np.uint8),
                                   np.full(sent.size, value, dtype=np.uint8), pattern="zeros")
    verdict = wake.judge(record, sent_record)
    assert not verdict.passed and "sent only" in verdict.reason


def test_inverted_data_fail():
    received, sent = clean_run(10_000)
    record, sent = make_run(1 - received, sent)
    assert not wake.judge(record, sent).passed


def test_lock_counts_from_the_last_release():
    received, sent = clean_run(10_000)
    received[:16 * 2000] ^= 1
    second = RELEASE + WORD * 500
    record, sent = make_run(received, sent, releases=(RELEASE, second))
    verdict = wake.judge(record, sent)
    assert verdict.passed
    assert verdict.release_ps == second
    assert verdict.lock_time_ps == pytest.approx(WORD * 2001 - WORD * 500)


def test_alignment_is_causal_and_bounded():
    received, sent = clean_run(10_000)
    # the same bits sent 3000 bits later would arrive before they left
    record, later = make_run(received, np.concatenate([sent_bits(3000, seed=9), sent]))
    assert not wake.judge(record, later).passed
    # or 3000 bits earlier, 254 ns ahead of the words, past the latency the judge allows
    record, earlier = make_run(received, np.concatenate([sent[3000:], sent_bits(3000, seed=9)]))
    assert not wake.judge(record, earlier).passed


def test_record_without_release_raises():
    received, sent = clean_run(100)
    record, sent = make_run(received, sent, releases=())
    with pytest.raises(model.RecordError):
        wake.judge(record, sent)


def test_judge_from_files(tmp_path):
    received, sent = clean_run(8_000)
    record, sent = make_run(received, sent)
    model.write_record(tmp_path / "record.txt", record)
    model.write_sent(tmp_path / "sent.txt", sent)
    assert wake.main(["--record", str(tmp_path / "record.txt"), "--sent", str(tmp_path / "sent.txt")]) == 0
    # a truncated record raises instead of judging what is there
    lines = (tmp_path / "record.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(model.RecordError):
        wake.main(["--record", str(tmp_path / "cut.txt"), "--sent", str(tmp_path / "sent.txt")])
    with pytest.raises(model.RecordError):
        wake.main(["--record", str(tmp_path / "none.txt"), "--sent", str(tmp_path / "sent.txt")])


# A far end sweeping from 0 down to -5,000 ppm and back at 33 kHz, whose bits the judge finds by
# their own times. Over 56 us its mean of -2,500 ppm leaves about 1,800 bits fewer than a count at
# the nominal rate.

SWEEP_KHZ = 33.0
SWEEP_PPM = -5000.0
LATENCY_PS = 20_000.0


def sweep_times(count):
    """Start of bits 0..count, the rate taken at each bit's nominal time."""
    nominal = START + UI * np.arange(count)
    phase = (nominal * SWEEP_KHZ * 1e-9) % 1.0
    ppm = SWEEP_PPM * np.where(phase < 0.5, 2.0 * phase, 2.0 * (1.0 - phase))
    return np.concatenate([[START], START + np.cumsum(UI / (1.0 + ppm * 1e-6))])


def sweep_run(received, sent, delay, offset_ps=LATENCY_PS):
    """Record whose word w holds received bits 16w.. and leaves offset_ps after the start of sent bit 16w + 15 + delay."""
    times = sweep_times(sent.size)
    index = np.arange(0, times.size - 1, model.TIME_EVERY).tolist() + [times.size - 1]
    sent_record = model.Sent("prbs31", START, UI, 0.0, np.asarray(sent, dtype=np.uint8), np.array(index),
                             times[index])
    count = received.size // 16
    word_times = sent_record.bit_start_ps(16 * np.arange(count) + 15 + delay) + offset_ps
    events = [model.Event(10_000.0, "cfg_rst_n", (1,)), model.Event(word_times[0] - WORD, "rst_n", (1,))]
    record = model.Record({"trace": "long"}, events, model.words_array(word_times, words_from_bits(received)),
                          word_times[-1] + WORD)
    return record, sent_record


def sweep_bits(words, delay, seed=2):
    sent = sent_bits(16 * words + delay + 400, seed)
    return sent[delay:delay + 16 * words].copy(), sent


def test_sweep_aligns_by_the_bit_times():
    words = 44_800  # 56 us
    received, sent = sweep_bits(words, DELAY)
    lock_word = 3000
    received[:16 * lock_word] = sent_bits(16 * lock_word, seed=5)
    record, sent_record = sweep_run(received, sent, DELAY)
    assert sent_record.bit_start_ps(sent.size) - START - UI * sent.size > 1700 * UI
    verdict = wake.judge(record, sent_record)
    assert verdict.passed, verdict.reason
    assert verdict.delay_bits == DELAY
    assert verdict.stretch_bits == 16 * (words - lock_word)
    assert verdict.lock_time_ps == pytest.approx(record.words["time_ps"][lock_word] - verdict.release_ps)


def test_sweep_delay_is_found_to_the_bit():
    received, sent = sweep_bits(20_000, DELAY + 1)
    record, sent_record = sweep_run(received, sent, DELAY + 1)
    verdict = wake.judge(record, sent_record)
    assert verdict.passed and verdict.delay_bits == DELAY + 1
    # one bit off, about half the bits of every word are wrong
    errors = wake.word_errors(wake.received_bits(record.words["data"]), sent_record.bits, DELAY)
    assert 7.0 < errors.mean() < 9.0


def test_sweep_causal_bound_is_taken_from_the_bit_times():
    received, sent = sweep_bits(20_000, DELAY)
    # each word leaves half a bit after its newest bit started, or half a bit before
    record, sent_record = sweep_run(received, sent, DELAY, offset_ps=0.5 * UI)
    assert wake.judge(record, sent_record).passed
    record, sent_record = sweep_run(received, sent, DELAY, offset_ps=-0.5 * UI)
    verdict = wake.judge(record, sent_record)
    assert not verdict.passed and verdict.delay_bits != DELAY


def test_sweep_slip_half_way_fails_with_its_stretch():
    words = 12_000
    received, sent = sweep_bits(words + 1, DELAY)
    slipped_bits = np.delete(received, 16 * (words // 2) + 5)[:16 * words]
    record, sent_record = sweep_run(slipped_bits, sent, DELAY + 1)
    verdict = wake.judge(record, sent_record)
    assert not verdict.passed and verdict.lock_time_ps is None
    assert verdict.delay_bits == DELAY + 1
    assert verdict.stretch_bits == 16 * (words // 2 - 1)
    assert "shorter than 100000" in verdict.reason
    assert verdict.word_errors[:words // 2].min() > 0


def test_sweep_judged_from_files_and_broken_files_raise(tmp_path):
    received, sent = sweep_bits(8_000, DELAY)
    record, sent_record = sweep_run(received, sent, DELAY)
    model.write_record(tmp_path / "record.txt", record)
    model.write_sent(tmp_path / "sent.txt", sent_record)
    assert wake.main(["--record", str(tmp_path / "record.txt"), "--sent", str(tmp_path / "sent.txt")]) == 0
    lines = (tmp_path / "sent.txt").read_text().splitlines()
    (tmp_path / "no_time.txt").write_text("\n".join(line for line in lines if not line.startswith("time 640 ")) + "\n")
    (tmp_path / "garbled.txt").write_text("\n".join(lines).replace("time 640 ", "time 64O ") + "\n")
    for name in ("no_time.txt", "garbled.txt", "none.txt"):
        with pytest.raises(model.RecordError):
            wake.main(["--record", str(tmp_path / "record.txt"), "--sent", str(tmp_path / name)])


# frequency register settling and the worst of several runs

def freq_record(freq, releases=(RELEASE,)):
    times = RELEASE + WORD * (np.arange(len(freq)) + 1)
    events = [model.Event(time, "rst_n", (1,)) for time in releases]
    words = model.words_array(times, np.zeros(len(freq), dtype=np.int64), freq=np.asarray(freq, dtype=np.int64))
    return model.Record({}, events, words, times[-1] + WORD)


def settling_freq(final=629, sign=1):
    # 8000 words (10 us): a ramp over 1600 words, one word 40 off (6.4 %) at word 3000, then +-10 about final
    freq = np.full(8000, final) + np.where(np.arange(8000) % 2 == 0, 10, -10)
    freq[:1600] = np.linspace(0, final, 1600)
    freq[3000] = final + 40
    return sign * freq


@pytest.mark.parametrize("sign", [1, -1])
def test_freq_settle_time(sign):
    settle, final = wake.freq_settle_time(freq_record(settling_freq(sign=sign)))
    assert final == pytest.approx(sign * 629, abs=0.1)
    assert settle == pytest.approx(WORD * 3002)
    # a band twice as wide passes over the 40 and ends with the ramp
    wide, final = wake.freq_settle_time(freq_record(settling_freq(sign=sign)), band=0.1)
    ramp = settling_freq(sign=sign)[:1600]
    assert wide == pytest.approx(WORD * (np.flatnonzero(np.abs(ramp - final) > 0.1 * abs(final))[-1] + 2))
    assert 1400 * WORD < wide < 1500 * WORD


def test_freq_settle_counts_from_the_last_release_and_may_never_come():
    freq = settling_freq()
    settle, _ = wake.freq_settle_time(freq_record(freq, releases=(RELEASE, RELEASE + WORD * 1000)))
    assert settle == pytest.approx(WORD * 2002)
    freq[-1] = 0
    assert wake.freq_settle_time(freq_record(freq))[0] is None


def test_freq_settle_needs_a_release_a_final_window_and_a_final_value():
    with pytest.raises(model.RecordError):
        wake.freq_settle_time(freq_record(settling_freq(), releases=()))
    with pytest.raises(model.RecordError):
        wake.freq_settle_time(freq_record(settling_freq()[:1000]))
    with pytest.raises(ValueError):
        wake.freq_settle_time(freq_record(np.zeros(8000)))


def test_worst_picks_in_both_orders_and_both_ways():
    for values in ({"a": 0.25, "b": 4.1, "c": 1.0}, {"c": 1.0, "b": 4.1, "a": 0.25}):
        assert wake.worst(values) == ("b", 4.1)
        assert wake.worst(values, largest=False) == ("a", 0.25)
    assert wake.worst({("long", -300, 0.5): -1.0, ("short", 300, 0.0): -2.0}) == (("long", -300, 0.5), -1.0)
    with pytest.raises(ValueError):
        wake.worst({"a": 1.0, "b": None})
    with pytest.raises(ValueError):
        wake.worst({})
