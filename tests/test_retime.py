"""Timing measurements of the retime bench on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import retime  # noqa: E402

PERIOD = 100e-12


def square(time, rise, fall, period):
    phase = np.mod(time - rise, period)
    return np.where(phase < fall - rise, 1.0, 0.0)


def test_duty_cycle_of_a_known_clock():
    time = np.arange(0, 20 * PERIOD, 0.1e-12)
    volts = square(time, 10e-12, 40e-12, PERIOD)
    assert retime.duty(time, volts, 0.5, 2 * PERIOD) == pytest.approx(0.30, abs=0.005)


def test_retime_window_known_answer():
    fires = np.arange(10) * PERIOD
    clocks = fires + 50e-12
    # bit k changes 20 ps after its firing, so setup is 30 ps and hold 70 ps
    data = fires[1:-1] + 20e-12
    setup, hold, count = retime.retime_window(fires, data, clocks, PERIOD)
    assert setup == pytest.approx(30e-12)
    assert hold == pytest.approx(70e-12)
    assert count == len(data)


def test_retime_window_takes_the_worst_in_either_order():
    fires = np.arange(10) * PERIOD
    clocks = fires + 50e-12
    late = fires[1:-1] + np.where(np.arange(8) % 2, 20e-12, 35e-12)
    early = fires[1:-1] + np.where(np.arange(8) % 2, 35e-12, 20e-12)
    for data in (late, early):
        setup, hold, _ = retime.retime_window(fires, data, clocks, PERIOD)
        assert setup == pytest.approx(15e-12)
        assert hold == pytest.approx(70e-12)


def test_late_decision_shows_as_negative_setup():
    fires = np.arange(10) * PERIOD
    clocks = fires + 50e-12
    data = fires[1:-1] + 20e-12
    data[3] = fires[4] + 60e-12
    setup, _, _ = retime.retime_window(fires, data, clocks, PERIOD)
    assert setup == pytest.approx(-10e-12)


def test_no_transition_fails():
    fires = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        retime.retime_window(fires, np.array([]), fires + 50e-12, PERIOD)


def test_glitch_fails():
    fires = np.arange(10) * PERIOD
    data = np.array([fires[3] + 20e-12, fires[3] + 25e-12])
    with pytest.raises(ValueError):
        retime.retime_window(fires, data, fires + 50e-12, PERIOD)


def test_capture_window_known_answer():
    captures = np.array([100e-12, 300e-12])
    data = np.array([60e-12, 180e-12, 280e-12, 390e-12])
    setup, hold = retime.capture_window(captures, data)
    assert setup == pytest.approx(20e-12)
    assert hold == pytest.approx(80e-12)


def words(decided, first, count):
    """q values in the fixed order for captures whose q_de3 holds de bit first + 4 * row."""
    out = {}
    for name, shift in retime.WORD_ORDER.items():
        out[name] = np.array([[decided[name][first + 4 * row + shift - (3 - bit)] for bit in range(4)]
                              for row in range(count)])
    return out


def random_streams(seed=1):
    generator = np.random.default_rng(seed)
    return {name: {index: int(generator.integers(2)) for index in range(40)} for name in retime.STREAMS}


def test_word_order_clean():
    decided = random_streams()
    assert retime.word_errors(words(decided, 10, 5), decided) == (0, 0, 5)


def test_word_order_catches_a_stream_one_bit_off():
    decided = random_streams()
    q_values = words(decided, 10, 5)
    shifted = {index - 1: bit for index, bit in decided["eo"].items()}
    q_values["eo"] = words({**decided, "eo": shifted}, 10, 5)["eo"]
    errors, _, _ = retime.word_errors(q_values, decided)
    assert errors > 0


def test_word_order_catches_a_slip():
    decided = random_streams()
    q_values = words(decided, 10, 5)
    later = words(decided, 12, 5)
    for name in q_values:
        q_values[name][3:] = later[name][2:4]
    _, slips, _ = retime.word_errors(q_values, decided)
    assert slips > 0


def test_word_order_skips_a_capture_older_than_the_streams():
    decided = random_streams()
    q_values = words(decided, 6, 5)
    for name in q_values:
        q_values[name][0] = [1, 0, 0, 1]
    # the first word holds edge and data odd bits 2 to 5, before the first decided firing
    later = {name: {index: bit for index, bit in bits.items() if index >= 4} for name, bits in decided.items()}
    assert retime.word_errors(q_values, later) == (0, 0, 4)


def test_constant_outputs_fail_the_word_order():
    decided = random_streams()
    q_values = {name: np.zeros((5, 4), dtype=int) for name in retime.STREAMS}
    errors, _, checked = retime.word_errors(q_values, decided)
    assert checked > 0
    assert errors > 0


SHIFT = retime.CODE_STEP_SHIFT
STEP_PERIOD = retime.PERIOD


def rise(clock, cycle):
    return retime.step_edge(clock, cycle, "rise")


def test_a_step_moves_only_the_later_edges_of_its_own_clock():
    steps = [("d", 5, "rise", SHIFT)]
    assert retime.advance(steps, "d", rise("d", 5)) == 0
    assert retime.advance(steps, "d", rise("d", 5) + STEP_PERIOD / 2) == pytest.approx(SHIFT)
    assert retime.advance(steps, "d", rise("d", 9)) == pytest.approx(SHIFT)
    assert retime.advance(steps, "e", rise("e", 9)) == 0


def test_step_after_the_rising_crossing_takes_de_setup_and_do_hold():
    steps = [("d", 8, "rise", SHIFT), ("e", 8, "rise", SHIFT)]
    assert retime.step_losses("de", 8, steps) == pytest.approx((SHIFT, 0))
    assert retime.step_losses("do", 8, steps) == pytest.approx((0, SHIFT))
    assert retime.step_losses("ee", 8, steps) == pytest.approx((SHIFT, 0))
    assert retime.step_losses("de", 9, steps) == pytest.approx((0, 0))


def test_step_after_the_falling_crossing_swaps_them():
    steps = [("d", 8, "fall", SHIFT), ("e", 8, "fall", SHIFT)]
    assert retime.step_losses("de", 8, steps) == pytest.approx((0, 0))
    assert retime.step_losses("do", 8, steps) == pytest.approx((SHIFT, 0))
    assert retime.step_losses("de", 9, steps) == pytest.approx((0, SHIFT))
    assert retime.step_losses("eo", 8, steps) == pytest.approx((SHIFT, 0))


def test_edge_clock_first_takes_edge_stream_hold():
    steps = [("e", 8, "rise", SHIFT), ("d", 9, "rise", SHIFT)]
    assert retime.step_losses("eo", 8, steps) == pytest.approx((0, SHIFT))
    assert retime.step_losses("ee", 9, steps) == pytest.approx((0, SHIFT))


def test_a_longer_cycle_only_gives_margin():
    steps = [("d", 8, "rise", -SHIFT), ("e", 8, "rise", -SHIFT)]
    for name in retime.STREAMS:
        for index in range(6, 11):
            assert max(retime.step_losses(name, index, steps)) <= 0


def test_bench_steps_shorten_a_cycle_for_every_stream():
    for name in retime.STREAMS:
        signs, _ = retime.stream_bits(name)
        losses = [retime.step_losses(name, k) for k in range(5, 21) if signs[k] != signs[k - 1]]
        assert max(setup for setup, _ in losses) == pytest.approx(SHIFT)
        assert max(hold for _, hold in losses) == pytest.approx(SHIFT)
        assert max(max(pair) for pair in losses) < 1.5 * SHIFT


def source_crossings(steps, clock):
    """Rising crossings of the behavioural clock source that the deck writes for these steps."""
    time = np.arange(0, 20 * STEP_PERIOD, 0.02e-12)
    names = {"cos": np.cos, "min": np.minimum, "max": np.maximum, "time": time}
    shift = eval(retime.phase_text(steps, clock), {"__builtins__": {}}, names)
    phase = 360 * retime.CLOCK_LEAD - (90 if clock == "e" else 0)
    volts = np.sin(2 * np.pi * retime.FREQUENCY * (time + shift) + np.radians(phase))
    return retime.measure.crossings(time, volts, 0.0, "rise")


def test_source_phase_step_is_one_shift_early():
    plain = source_crossings([], "d")
    stepped = source_crossings([("d", 6, "rise", SHIFT), ("d", 10, "fall", SHIFT)], "d")
    moved = (plain - stepped) / SHIFT
    assert np.allclose(moved[plain < rise("d", 6) + 1e-12], 0, atol=1e-3)
    assert np.allclose(moved[(plain > rise("d", 7) - 1e-12) & (plain < rise("d", 10) + 1e-12)], 1, atol=1e-3)
    assert np.allclose(moved[plain > rise("d", 11) - 1e-12], 2, atol=1e-3)


def test_firing_index_after_the_clock_has_moved():
    steps = [("d", 5, "rise", SHIFT), ("d", 8, "rise", SHIFT), ("d", 11, "rise", SHIFT),
             ("d", 14, "rise", SHIFT), ("d", 16, "rise", SHIFT), ("d", 18, "rise", SHIFT)]
    for index in range(2, 21):
        fire = retime.nominal_fire("de", index) + 5e-12 - retime.advance(steps, "d", retime.nominal_fire("de", index))
        assert retime.firing_index("de", fire, steps) == index


def test_shortened_picks_the_stepped_windows_in_either_order():
    steps = [("d", 8, "rise", SHIFT), ("e", 8, "rise", SHIFT)]
    indices = list(range(4, 14))
    position = indices.index(8)
    for first, second in ((30e-12, 40e-12), (40e-12, 30e-12)):
        timed = [(position, first, 90e-12), (position - 1, second, 95e-12), (position + 1, 60e-12, 70e-12)]
        short = retime.shortened("de", timed, indices, steps)
        assert short["setup"] == [(position, first)]
        assert short["hold"] == []


def test_duty_leaves_out_a_shortened_cycle():
    time = np.arange(0, 20 * PERIOD, 0.1e-12)
    volts = square(time, 10e-12, 40e-12, PERIOD)
    for cycle in (6, 10, 14):
        late = time > cycle * PERIOD + 20e-12
        volts[late] = square(time[late] + 9.8e-12 * (cycle - 2) / 4, 10e-12, 40e-12, PERIOD)
    assert retime.duty(time, volts, 0.5, 2 * PERIOD) == pytest.approx(0.30, abs=0.001)


def test_unknown_step_fails():
    with pytest.raises(ValueError):
        retime.step_edge("x", 4, "rise")
    with pytest.raises(ValueError):
        retime.step_edge("d", 4, "middle")
