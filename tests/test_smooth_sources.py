"""Behavioural sources that stand in for PWL sources without breakpoints: pulse charge and edge levels."""

import numpy as np
import pytest

from flexreach import pi_phase, sampler_timing


def evaluate(expression, time):
    """Value of a behavioural-source expression of time, as ngspice reads it."""
    return eval(expression, {"__builtins__": {}}, {"cos": np.cos, "min": np.minimum, "max": np.maximum, "time": time})


def test_pulses_carry_their_charges():
    edges = [100e-12, 256.25e-12, 412.5e-12]
    charges = [24e-15, -6e-15, 0.75e-15]
    text = sampler_timing.smooth_pulses(edges, charges, delay=55e-12, width=20e-12)
    time = np.linspace(0, 600e-12, 600001)
    current = evaluate(text, time)
    for edge, charge in zip(edges, charges):
        inside = (time >= edge + 55e-12) & (time <= edge + 75e-12)
        assert np.trapezoid(current[inside], time[inside]) == pytest.approx(charge, rel=1e-6)
        between = (time > edge + 76e-12) & (time < edge + 150e-12)
        assert np.all(current[between] == 0)
    assert np.all(current[time < edges[0] + 55e-12] == 0)


def test_pulse_charge_on_a_two_picosecond_grid():
    # the trapezoidal rule on the simulator's coarsest grid, at any offset, keeps the charge
    text = sampler_timing.smooth_pulses([0.0], [1e-12], delay=55e-12, width=20e-12)
    for offset in (0.0, 0.3e-12, 1.1e-12, 1.9e-12):
        time = np.arange(40e-12, 100e-12, 2e-12) + offset
        assert np.trapezoid(evaluate(text, time), time) == pytest.approx(1e-12, rel=1e-9)


def test_pulses_reject_garbled_input():
    with pytest.raises(ValueError):
        sampler_timing.smooth_pulses([0.0, 10e-12], [1e-15, 1e-15], width=20e-12)
    with pytest.raises(ValueError):
        sampler_timing.smooth_pulses([0.0, 200e-12], [1e-15])
    assert sampler_timing.smooth_pulses([], []) == "0"


def test_smooth_levels_meet_the_pwl_at_every_corner():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 0.7), (2e-9, 0.7), (2.01e-9, 0.0)]
    text = pi_phase.smooth_levels(points)
    for time, volts in points:
        assert evaluate(text, np.array([time]))[0] == pytest.approx(volts, abs=1e-12)
    middle = evaluate(text, np.array([1.005e-9, 2.005e-9]))
    assert middle == pytest.approx([0.35, 0.35], abs=1e-9)
    ramp = evaluate(text, np.linspace(1e-9, 1.01e-9, 101))
    assert np.all(np.diff(ramp) >= 0)


def test_smooth_levels_in_both_directions_and_held():
    falling = pi_phase.smooth_levels([(0.0, 0.7), (1e-9, 0.7), (1.01e-9, 0.0)])
    assert evaluate(falling, np.array([0.5e-9, 3e-9])) == pytest.approx([0.7, 0.0], abs=1e-12)
    assert pi_phase.smooth_levels([(0.0, 0.7)]) == "0.7"
    with pytest.raises(ValueError):
        pi_phase.smooth_levels([(0.0, 0.0), (1e-9, 0.0), (1e-9, 0.7)])


def test_glitch_lines_cross_half_supply_at_their_skewed_times(monkeypatch):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import pi_glitch
    from flexreach import rtl
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    words = rtl.pi_table()
    events, _ = pi_glitch.schedule(words)
    text = pi_glitch.control_text(words, events)
    lines = {line.split()[1]: line.split(" V=", 1)[1] for line in text.splitlines() if line.startswith("Bc")}
    assert len(lines) == 18
    time, code, skew = next(event for event in events if event[2] and event[1] == 16)
    before = [event[1] for event in events if event[0] < time][-1]
    for bit, shift in skew.items():
        crossing = time + shift + pi_phase.EDGE / 2
        early, late = evaluate(lines[f"c{bit}"], np.array([crossing - 1e-12, crossing + 1e-12]))
        rising = (words[code] >> bit) & 1
        assert rising != (words[before] >> bit) & 1
        assert (early < 0.35 < late) if rising else (early > 0.35 > late)
