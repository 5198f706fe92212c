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
