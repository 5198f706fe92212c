"""Phase, linearity, pulse and slip measurements of the interpolator benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pi as pi_bench  # noqa: E402
import pi_glitch  # noqa: E402
from flexreach import measure, pi_phase  # noqa: E402

PERIOD = pi_phase.PERIOD


def test_crossings_of_a_sine():
    time = np.linspace(0, 3 * PERIOD, 3001)
    value = np.sin(2 * np.pi * time / PERIOD - 0.5)
    rising = measure.crossings(time, value, 0.0, "rise")
    falling = measure.crossings(time, value, 0.0, "fall")
    first = 0.5 / (2 * np.pi) * PERIOD
    assert rising[0] == pytest.approx(first, abs=1e-15)
    assert falling[0] == pytest.approx(first + PERIOD / 2, abs=1e-15)
    assert len(rising) == 3 and len(falling) == 3


def test_unwrap_across_a_turn():
    true = 20e-12 + np.arange(64) * PERIOD / 64
    raw = true % PERIOD
    assert np.allclose(pi_phase.unwrap(raw), true)


def test_unwrap_keeps_a_step_back():
    true = np.array([150e-12, 153e-12, 152e-12, 156e-12, 159e-12])
    assert np.allclose(pi_phase.unwrap(true % PERIOD), true)


def test_linearity_of_an_ideal_interpolator():
    figures = pi_bench.linearity(np.arange(64) * PERIOD / 64)
    assert figures["inl_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["min_step_deg"] == pytest.approx(5.625)
    assert figures["max_step_deg"] == pytest.approx(5.625)


def test_linearity_finds_a_bow_and_a_step_back():
    phase = np.arange(64) * 5.625 + 4.0 * np.sin(np.arange(64) * 2 * np.pi / 64)
    phase[10] = phase[9] - 1.0
    figures = pi_bench.linearity(phase / 360 * PERIOD)
    assert figures["min_step_deg"] < 0
    assert figures["inl_deg"] > 4.0
    assert figures["max_step_deg"] > 5.625 * 2


def test_linearity_includes_the_wrap():
    phase = np.arange(64) * 5.5
    figures = pi_bench.linearity(phase / 360 * PERIOD)
    assert figures["max_step_deg"] == pytest.approx(360 - 63 * 5.5)
    assert figures["min_step_deg"] == pytest.approx(5.5)


def test_linearity_rejects_a_short_or_broken_sweep():
    with pytest.raises(ValueError):
        pi_bench.linearity(np.arange(63) * 1e-12)
    broken = np.arange(64) * 1e-12
    broken[3] = np.nan
    with pytest.raises(ValueError):
        pi_bench.linearity(broken)


def test_pulse_widths_find_a_runt():
    time = np.linspace(0, 400e-12, 40001)
    value = (np.sin(2 * np.pi * time / PERIOD) > 0).astype(float)
    value[(time > 100e-12) & (time < 104e-12)] = 1.0
    widths = pi_glitch.pulse_widths(time, value, 0.5)
    assert np.min(widths) == pytest.approx(4e-12, abs=0.05e-12)
    assert np.max(widths) <= PERIOD / 2 + 0.05e-12


def test_slips_on_a_steady_and_a_slipped_divider():
    clock = 5e-12 + PERIOD * np.arange(80) + 20e-12 * np.arange(80) / 80
    steady = clock[::4][1:] + 30e-12
    assert pi_glitch.slips(steady, clock, 4) == 0
    slipped = np.sort(np.append(steady, steady[6] + 2 * PERIOD))
    assert pi_glitch.slips(slipped, clock, 4) == 2
    missing = np.delete(steady, 9)
    assert pi_glitch.slips(missing, clock, 4) == 1


def test_slips_reject_a_dead_divider():
    with pytest.raises(ValueError):
        pi_glitch.slips(np.array([1e-9]), np.arange(10) * PERIOD, 4)


def test_skew_groups_both_orders(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    from flexreach import rtl
    words = rtl.pi_table()
    events, _ = pi_glitch.schedule(words)
    boundary = [skew for _, code, skew in events if code == 16 and skew]
    leads = {tuple(sorted(skew.items())) for skew in boundary}
    assert len(leads) == 2
    for skew in boundary:
        assert sorted(skew) == [15, 16]
        assert sorted(skew.values()) == [-10e-12, 10e-12]
