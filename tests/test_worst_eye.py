# Peak-distortion eye of a pulse response

import numpy as np
import pytest

from flexreach import characterise, measure, prbs

UI = 78.125e-12
DT = UI / 40
START = 1.5e-9


def pulse(samples, span=14, cursor=2):
    """A pulse through the given UI-spaced samples, the first at `cursor` UI, straight lines between."""
    times = DT * np.arange(span * 40 + 1)
    samples = [0.0, *samples, 0.0]
    knots = UI * (cursor - 1 + np.arange(len(samples)))
    values = np.interp(times, knots, samples)
    return times, values


def test_known_pulse():
    # cursor 100 mV, a precursor and a tail whose last sample at or above 0.5 mV is 0.8 mV at lag 5
    times, values = pulse([0.002, 0.1, 0.03, -0.02, 0.004, 0.0003, 0.0008, 0.0002], cursor=1)
    found = measure.worst_eye(times, values, UI)
    assert found["height"] == pytest.approx(2 * (0.1 - 0.002 - 0.03 - 0.02 - 0.004 - 0.0003 - 0.0008), abs=1e-9)
    assert found["phase"] == pytest.approx(2 * UI, abs=1e-15)
    assert found["cursor"] == pytest.approx(0.1)
    assert found["reach_ui"] == 5


def test_height_matches_the_eye_of_a_long_pattern():
    # every 7-bit history of both worst cases is in PRBS7, so the folded eye meets the worst case
    times, values = pulse([0.002, 0.1, 0.03, -0.02, 0.004], cursor=1)
    first, bits = characterise.prbs_from_zero(300, START, UI)
    grid = np.arange(START, START + 300 * UI, UI / 64)
    volts = characterise.model_waveform(grid, first, bits, START, UI, 0.0, DT, values, 0.0)
    folded = measure.eye(grid, volts, UI, prbs.prbs7(127), START + 10 * UI)
    assert measure.worst_eye(times, values, UI)["height"] == pytest.approx(folded["height"], abs=0.5e-3)


def test_a_tail_sample_of_either_sign_closes_the_eye():
    clean = measure.worst_eye(*pulse([0.0, 0.1, 0.0, 0.0]), UI)["height"]
    rising = measure.worst_eye(*pulse([0.0, 0.1, 0.0, 0.02]), UI)["height"]
    falling = measure.worst_eye(*pulse([0.0, 0.1, 0.0, -0.02]), UI)["height"]
    assert clean == pytest.approx(0.2)
    assert rising == pytest.approx(0.16) and falling == pytest.approx(0.16)


def test_an_inverting_front_end_reads_the_same():
    times, values = pulse([0.002, 0.1, 0.03, -0.02, 0.004], cursor=1)
    assert measure.worst_eye(times, -values, UI)["height"] == pytest.approx(
        measure.worst_eye(times, values, UI)["height"])


def test_samples_under_the_floor_after_the_tail_settles_are_left_out():
    times, values = pulse([0.1, 0.0006, 0.0004, 0.0004, 0.0004])
    found = measure.worst_eye(times, values, UI)
    assert found["height"] == pytest.approx(2 * (0.1 - 0.0006))
    assert found["reach_ui"] == 1


@pytest.mark.parametrize("order", [(0.1, 0.06), (0.06, 0.1)])
def test_the_best_phase_wins_in_either_order(order):
    # two lobes 2.5 UI apart, each a triangle 1 UI wide at its base, so neither sees the other
    times = DT * np.arange(14 * 40 + 1)
    centres = (3 * UI, 5.5 * UI)
    values = sum(peak * np.clip(1 - np.abs(times - centre) / (UI / 2), 0, None)
                 for peak, centre in zip(order, centres))
    found = measure.worst_eye(times, values, UI)
    assert found["height"] == pytest.approx(0.2)
    assert found["phase"] == pytest.approx(centres[order.index(0.1)], abs=DT / 2)


def test_a_tail_that_is_not_pinned_fails():
    times = DT * np.arange(14 * 40 + 1)
    slow = np.where(times > 2 * UI, 0.1 * np.exp(-(times - 2 * UI) / (4 * UI)), 0.0)
    slow[-1] = 0.0
    # 0.1 V * exp(-10) is 4.5 mV at the end of the record, pinned to 0 only at its last point
    with pytest.raises(ValueError, match="not pinned"):
        measure.worst_eye(times, slow, UI)
    # the same tail read with a floor above it passes
    assert measure.worst_eye(times, slow, UI, floor=0.01)["height"] < 0.2


@pytest.mark.parametrize("garble", ["nan", "empty", "length", "backwards", "coarse", "short", "zero"])
def test_a_garbled_pulse_fails(garble):
    times, values = pulse([0.002, 0.1, 0.03, -0.02, 0.004], cursor=1)
    if garble == "nan":
        values[100] = np.nan
    elif garble == "empty":
        times, values = np.array([]), np.array([])
    elif garble == "length":
        values = values[:-1]
    elif garble == "backwards":
        times = times[::-1]
    elif garble == "coarse":
        times, values = times[::10], values[::10]
    elif garble == "short":
        times, values = times[:120], values[:120]
    elif garble == "zero":
        values = 0 * values
    with pytest.raises(ValueError):
        measure.worst_eye(times, values, UI)
