"""Multi-code loads of the pi_glitch schedule, checked against the decoder's words."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pi_glitch  # noqa: E402
from flexreach import rtl  # noqa: E402

STEERING = 0xFFFF
I_SIGN = 1 << 16
Q_SIGN = 1 << 17


@pytest.fixture(scope="module")
def words():
    return rtl.pi_table()


@pytest.fixture(scope="module")
def multi(words):
    whole, _ = pi_glitch.schedule(words)
    events, _, loads, passes = pi_glitch.boundary_schedule(words, 31, 0.0)
    assert [event[1:] for event in whole[-len(events):]] == [event[1:] for event in events]
    return whole[-len(events):], loads, passes


def test_every_load_meets_every_boundary_both_ways(words, multi):
    events, loads, passes = multi
    seen = set()
    for (_, arrive, _), (_, sign, _), (_, leave, _) in zip(events, events[1:], events[2:]):
        if isinstance(arrive, tuple) and isinstance(sign, tuple) and arrive[0] == sign[0]:
            boundary, start = arrive
            load = (boundary - start) % 64
            upward = load <= 4
            load = load if upward else 64 - load
            assert leave == (boundary + (load if upward else -load)) % 64
            seen.add((boundary, load, upward))
    assert seen == {(boundary, load, upward) for boundary in (0, 16, 32, 48) for load in (2, 3, 4)
                    for upward in (True, False)}
    assert passes == 24
    assert loads == 48


def test_signs_change_only_over_an_idle_pair(words, multi):
    events, _, _ = multi
    before = words[31]
    for _, state, _ in events:
        after = pi_glitch.word_of(words, state)
        changed = before ^ after
        if changed & I_SIGN:
            assert before & STEERING == STEERING and after & STEERING == STEERING
        if changed & Q_SIGN:
            assert before & STEERING == 0 and after & STEERING == 0
        assert bin(changed & STEERING).count("1") <= 4
        before = after


def test_sign_follows_half_a_word_later(multi):
    events, _, _ = multi
    arrivals = [(time, state) for time, state, skew in events if isinstance(state, tuple) and skew]
    signs = [(time, state) for time, state, skew in events if isinstance(state, tuple) and not skew]
    assert len(arrivals) == len(signs) == 24
    for (arrive, first), (sign, second) in zip(arrivals, signs):
        assert sign - arrive == pytest.approx(pi_glitch.HALF_WORD)
        assert first[0] == second[0]


def test_multi_code_steps_are_skewed_both_ways(words, multi):
    events, _, _ = multi
    leads = set()
    for _, _, skew in events:
        if len(skew) > 1:
            assert sorted(set(skew.values())) == [-pi_glitch.SKEW, pi_glitch.SKEW]
            leads.add(skew[min(skew)])
    assert leads == {-pi_glitch.SKEW, pi_glitch.SKEW}


def test_multi_code_load_count_known_answer(words):
    events = [(1e-9, 1, {0: -1e-11}), (2e-9, 5, {1: -1e-11, 4: 1e-11}), (3e-9, 9, {}), (4e-9, 10, {9: 1e-11})]
    start = pi_glitch.TRANSITIONS[0][0]
    events = [(0.5e-9, start, {})] + [(time, code, skew) for time, code, skew in events]
    assert pi_glitch.multi_code_loads(words, events) == 1


def test_walk_across_a_boundary_fails():
    with pytest.raises(ValueError):
        pi_glitch.quadrant_walk(14, 18)
    assert pi_glitch.quadrant_walk(36, 46) == [40, 44, 46]
    assert pi_glitch.quadrant_walk(12, 4) == [8, 4]


def test_a_pass_through_a_code_that_is_no_boundary_fails(words):
    with pytest.raises(ValueError):
        pi_glitch.boundary_case(words, 8, 4, True)
