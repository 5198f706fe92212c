"""Interpolator line ordering, from every change of the lines in rtl/tb/tb_pi_control.sv."""

import re
from itertools import combinations

import pytest

from flexreach import rtl

HALF_WORD = 625
WORD = 1250
STEERING = (1 << 16) - 1
I_SIGN = 1 << 16
Q_SIGN = 1 << 17
EVENT = r"^(code \d+ \d+|pi [de] \d+ [0-9a-f]{5})$"


def decode_word(word):
    """The code whose phase the 18 lines give, or None for a word that is no phase at all.

    The sign of a pair that carries no current is ignored (I with all 16 cells on Q, Q with none).
    """
    lines = word & STEERING
    count = bin(lines).count("1")
    if lines != (1 << count) - 1 or word >> 18:
        return None
    i_sign, q_sign = bool(word & I_SIGN), bool(word & Q_SIGN)
    if count == 0:
        return 32 if i_sign else 0
    if count == 16:
        return 48 if q_sign else 16
    if not i_sign and not q_sign:
        return count
    if i_sign and not q_sign:
        return 32 - count
    if i_sign and q_sign:
        return 32 + count
    return 64 - count


def parse_events(lines):
    """Code changes [(time, code)] and line changes {'d': [(time, word)], 'e': [...]}."""
    codes, words = [], {"d": [], "e": []}
    for line in lines:
        fields = line.split()
        if fields[0] == "code":
            codes.append((int(fields[1]), int(fields[2])))
        else:
            words[fields[1]].append((int(fields[2]), int(fields[3], 16)))
    return codes, words


def mixes(before, after):
    """Every word that a rank could catch while the lines go from BEFORE to AFTER."""
    changed = [1 << bit for bit in range(18) if (before ^ after) >> bit & 1]
    for size in range(len(changed) + 1):
        for subset in combinations(changed, size):
            yield before ^ sum(subset)


def ordering_faults(codes, words, offset):
    """Faults of one interpolator whose code is code_d + OFFSET, as readable strings."""
    faults = []
    steps = [(time, (code + offset) % 64) for time, code in codes]
    for (time, word), (previous_time, previous_word) in zip(words[1:], words):
        index = max(i for i, (step_time, _) in enumerate(steps) if step_time <= time)
        new = steps[index][1]
        old = steps[index - 1][1] if index > 0 else new
        for caught in mixes(previous_word, word):
            if decode_word(caught) not in (old, new):
                faults.append(f"{time} ps: {caught:05x} between {previous_word:05x} and "
                              f"{word:05x} is not code {old} or {new}")
                break

        change = previous_word ^ word
        since_step = time - steps[index][0]
        if change & STEERING and since_step != HALF_WORD:
            faults.append(f"{time} ps: steering moved {since_step} ps after the code")
        if change & (I_SIGN | Q_SIGN) and since_step % WORD != 0:
            faults.append(f"{time} ps: a sign moved off the word edge")
        if change & I_SIGN and not (previous_word & STEERING == STEERING == word & STEERING):
            faults.append(f"{time} ps: I sign moved while its pair carried current")
        if change & Q_SIGN and not (previous_word & STEERING == 0 == word & STEERING):
            faults.append(f"{time} ps: Q sign moved while its pair carried current")
    return faults


def settled_faults(codes, words, offset, table):
    """Words that differ from the decoder's table two words after the last code change."""
    faults = []
    for (time, code), (next_time, _) in zip(codes, codes[1:] + [(None, None)]):
        if next_time is not None and next_time - time < 2 * WORD:
            continue
        moment = time + 2 * WORD - 1
        word = [w for t, w in words if t <= moment][-1]
        if word != table[(code + offset) % 64]:
            faults.append(f"{moment} ps: {word:05x} for code {(code + offset) % 64}")
    return faults


@pytest.fixture(scope="module")
def run():
    result = rtl.parse_bench(rtl.simulate("tb_pi_control", "tb_pi_control"), extra=EVENT)
    return parse_events(result.lines)


@pytest.fixture(scope="module")
def table():
    return rtl.pi_table()


# inverse decoding

def test_decode_inverts_the_table(table):
    assert [decode_word(word) for word in table] == list(range(64))


def test_idle_sign_is_ignored(table):
    assert decode_word(table[16] ^ I_SIGN) == 16
    assert decode_word(table[48] ^ I_SIGN) == 48
    assert decode_word(table[0] ^ Q_SIGN) == 0
    assert decode_word(table[32] ^ Q_SIGN) == 32
    assert [decode_word(word) for word in (0x0FFFF, 0x10000, 0x20000, 0x3FFFF)] == [16, 32, 0, 48]


def test_busy_sign_is_not_ignored(table):
    assert decode_word(table[15] ^ I_SIGN) == 17
    assert decode_word(table[33] ^ Q_SIGN) == 31


def test_decode_rejects_broken_words():
    assert decode_word(0x00002) is None
    assert decode_word(0x0F0F0) is None
    assert decode_word(1 << 18) is None


# the analysis on made-up line histories

def test_analysis_accepts_the_proposed_order(table):
    # 15 -> 16: steering half a word after the code, the I sign at the next word edge
    codes = [(0, 15), (WORD, 16)]
    words = [(0, table[15]), (WORD + HALF_WORD, 0x0FFFF), (2 * WORD, table[16])]
    assert ordering_faults(codes, words, 0) == []


def test_analysis_catches_sign_first(table):
    codes = [(0, 15), (WORD, 16)]
    words = [(0, table[15]), (WORD, table[15] | I_SIGN), (WORD + HALF_WORD, table[16])]
    faults = ordering_faults(codes, words, 0)
    assert any("not code 15 or 16" in fault for fault in faults)
    assert any("I sign moved while its pair carried current" in fault for fault in faults)


def test_analysis_catches_two_lines_at_once(table):
    codes = [(0, 15), (WORD, 16)]
    words = [(0, table[15]), (WORD + HALF_WORD, table[16])]
    assert any("not code 15 or 16" in fault for fault in ordering_faults(codes, words, 0))


def test_analysis_catches_late_steering(table):
    codes = [(0, 3), (WORD, 4)]
    words = [(0, table[3]), (WORD + WORD, table[4])]
    assert any("steering moved 1250 ps" in fault for fault in ordering_faults(codes, words, 0))


def test_settled_catches_a_wrong_word(table):
    codes = [(0, 5)]
    assert settled_faults(codes, [(0, table[5])], 0, table) == []
    assert settled_faults(codes, [(0, table[6])], 0, table) != []


# the logic

def test_reset_words(run, table):
    codes, words = run
    assert codes[0][1] == 0
    assert words["d"][0][1] == table[0]
    assert words["e"][0][1] == table[16]


def test_every_step_and_reversal_driven(run):
    codes, _ = run
    sequence = [code for _, code in codes]
    times = [time for time, _ in codes]
    steps = {(a, b) for a, b in zip(sequence, sequence[1:])}
    for code in range(64):
        assert (code, (code + 1) % 64) in steps
        assert (code, (code - 1) % 64) in steps
    reversals = set()
    for n in range(2, len(sequence)):
        if sequence[n] == sequence[n - 2] != sequence[n - 1]:
            reversals.add((sequence[n - 2], sequence[n - 1], times[n] - times[n - 1]))
    for code in range(64):
        for other in ((code + 1) % 64, (code - 1) % 64):
            assert (code, other, WORD) in reversals
            assert (code, other, 2 * WORD) in reversals


@pytest.mark.parametrize("name, offset", [("d", 0), ("e", 16)])
def test_no_word_outside_the_step(run, name, offset):
    codes, words = run
    assert len(words[name]) > 600
    assert ordering_faults(codes, words[name], offset) == []


@pytest.mark.parametrize("name, offset", [("d", 0), ("e", 16)])
def test_settled_words_match_the_decoder(run, table, name, offset):
    codes, words = run
    assert settled_faults(codes, words[name], offset, table) == []
