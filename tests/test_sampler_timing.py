import numpy as np
import pytest

from flexreach import sampler_timing as st

PERIOD = st.PERIOD
VDD = 0.7


def square(time, start, high):
    return np.where((time >= start) & (time < start + high), VDD, 0.0)


def latch_waves(time, edges, delays):
    """outp toggles at each edge plus its delay and outn follows 2 ps later, so outn sets the delay."""
    outp = np.zeros_like(time)
    level = 0.0
    marks = [edge + delay for edge, delay in zip(edges, delays)]
    for index, mark in enumerate(marks):
        stop = marks[index + 1] if index + 1 < len(marks) else time[-1] + 1
        level = VDD - level
        outp[(time >= mark) & (time < stop)] = level
    outn = np.interp(time - 2e-12, time, VDD - outp)
    return outp, outn


# clock to output

def test_clock_to_output_known_delay():
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    clock = sum(square(time, k * PERIOD + 20e-12, PERIOD / 2) for k in range(6))
    edges = [k * PERIOD + 20e-12 for k in range(6)]
    outp, outn = latch_waves(time, edges, [30e-12] * 6)
    delays = st.clock_to_output(time, clock, outp, outn, VDD, 0.0)
    assert delays == pytest.approx(np.full(len(delays), 32e-12), abs=0.3e-12)


@pytest.mark.parametrize("order", [(25e-12, 40e-12), (40e-12, 25e-12)])
def test_clock_to_output_worst_in_both_orders(order):
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    clock = sum(square(time, k * PERIOD + 20e-12, PERIOD / 2) for k in range(6))
    edges = [k * PERIOD + 20e-12 for k in range(6)]
    outp, outn = latch_waves(time, edges, [order[k % 2] for k in range(6)])
    delays = st.clock_to_output(time, clock, outp, outn, VDD, 0.0)
    assert delays.max() == pytest.approx(42e-12, abs=0.3e-12)


def test_clock_to_output_fails_when_latch_holds():
    time = np.arange(0, 4 * PERIOD, 0.25e-12)
    clock = sum(square(time, k * PERIOD + 20e-12, PERIOD / 2) for k in range(4))
    with pytest.raises(ValueError):
        st.clock_to_output(time, clock, np.full_like(time, VDD), np.zeros_like(time), VDD, 0.0)


# input load

def test_charge_per_volt_known_capacitor():
    cap = 3e-15
    time = np.linspace(0, 2e-9, 4001)
    slope = 40e-3 / 1e-9
    kick = 5e-6 * np.sin(2 * np.pi * time / PERIOD)
    current = np.where(time < 1e-9, cap * slope, -cap * slope) + kick + 0.2e-6
    value = st.charge_per_volt(time, current, [((0, 1e-9), (1e-9, 2e-9), 40e-3)])[0]
    assert value == pytest.approx(cap, rel=0.05)


def test_charge_per_volt_rejects_empty_window():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        st.charge_per_volt(time, np.zeros_like(time), [((2e-9, 3e-9), (0, 1e-9), 0.04)])


# trim figures

def test_trim_figures_known_line():
    thresholds = (np.arange(64) - 32) * 1.5e-3 + 0.2e-3
    figures = st.trim_figures(thresholds)
    assert figures["trim_step_min"] == pytest.approx(1.5e-3)
    assert figures["trim_step_max"] == pytest.approx(1.5e-3)
    assert figures["trim_range"] == pytest.approx(63 * 1.5e-3)
    assert figures["offset_at_32"] == pytest.approx(0.2e-3)


@pytest.mark.parametrize("small_first", [True, False])
def test_trim_figures_worst_steps_in_both_orders(small_first):
    steps = np.full(63, 1.5e-3)
    steps[10], steps[50] = (1.1e-3, 2.0e-3) if small_first else (2.0e-3, 1.1e-3)
    thresholds = np.concatenate([[0.0], np.cumsum(steps)]) - 48e-3
    figures = st.trim_figures(thresholds)
    assert figures["trim_step_min"] == pytest.approx(1.1e-3)
    assert figures["trim_step_max"] == pytest.approx(2.0e-3)


def test_trim_figures_sign_of_range():
    falling = -(np.arange(64) - 32) * 1.5e-3
    assert st.trim_figures(falling)["trim_range"] < 0


@pytest.mark.parametrize("bad", [np.zeros(63), np.full(64, np.nan), np.zeros((8, 8))])
def test_trim_figures_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        st.trim_figures(bad)


# decision instant

def test_step_to_clock_known_offset():
    time = np.arange(0, 2 * PERIOD, 0.1e-12)
    expected = PERIOD
    clock = square(time, expected, PERIOD / 2)
    difference = np.clip((time - (expected + 4e-12)) / 15e-12, -0.5, 0.5) * 80e-3
    assert st.step_to_clock(time, difference, clock, VDD, expected) == pytest.approx(4e-12, abs=0.1e-12)


def test_step_to_clock_late_clock_gives_negative():
    time = np.arange(0, 2 * PERIOD, 0.1e-12)
    clock = square(time, PERIOD + 6e-12, PERIOD / 2)
    difference = np.clip((time - PERIOD) / 15e-12, -0.5, 0.5) * 80e-3
    assert st.step_to_clock(time, difference, clock, VDD, PERIOD) == pytest.approx(-6e-12, abs=0.1e-12)


def test_step_to_clock_fails_without_step():
    time = np.arange(0, 2 * PERIOD, 0.1e-12)
    clock = square(time, PERIOD, PERIOD / 2)
    with pytest.raises(Exception):
        st.step_to_clock(time, np.full_like(time, -0.04), clock, VDD, PERIOD)


# deck parts

def test_code_schedule_levels():
    text = st.code_schedule([(0.0, 5), (1e-9, 32)])
    lines = text.splitlines()
    assert len(lines) == 6
    assert lines[0].startswith("Vt0 t0 0 PWL(0.00000e+00 {vdd*1}") and "{vdd*0}" in lines[0]
    assert lines[5] == "Vt5 t5 0 PWL(0.00000e+00 {vdd*0} 1.00000e-09 {vdd*0} 1.00500e-09 {vdd*1})"


@pytest.mark.parametrize("code", [-1, 64, 3.0, "7"])
def test_codes_out_of_range_fail(code):
    with pytest.raises(ValueError):
        st.code_sources(code)


def test_pwl_rejects_falling_times():
    with pytest.raises(ValueError):
        st.pwl([(0, 0), (2e-12, 1), (1e-12, 0)])


def test_update_pulse_area_moves_accumulator_by_step():
    text = st.update_pulses([100e-12], [4e-3])
    numbers = [float(value) for value in text[4:-1].split()]
    times, amps = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(amps, times) / st.ACCUMULATOR_FARADS == pytest.approx(4e-3)
