# measurement code against signals with known answers

import math

import numpy as np
import pytest

from flexreach import measure
from flexreach.prbs import prbs7

UI = 78.125e-12
PATTERN = prbs7(127)


def nrz(levels, ui=UI, edge=2e-12, start=0.0, shifts=None):
    """Corner points of a waveform holding levels[i] over bit i, each edge moved by shifts[i]."""
    shifts = np.zeros(len(levels)) if shifts is None else shifts
    times, volts = [start], [levels[0]]
    for i in range(1, len(levels)):
        centre = start + i * ui + shifts[i]
        times += [centre - edge / 2, centre + edge / 2]
        volts += [levels[i - 1], levels[i]]
    times.append(start + len(levels) * ui)
    volts.append(levels[-1])
    return np.array(times), np.array(volts)


def sampled(times, volts, step=0.5e-12, jitter=0.0, seed=1):
    """The waveform on a grid of `step`, each point moved by up to `jitter` steps (non-uniform)."""
    grid = np.arange(times[0], times[-1], step)
    if jitter:
        grid = grid + np.random.default_rng(seed).uniform(-jitter, jitter, grid.size) * step
        grid = np.sort(np.clip(grid, times[0], times[-1]))
    return grid, np.interp(grid, times, volts)


# bit comparison

def test_compare_exact_after_rotation():
    received = prbs7(300)[37:]
    result = measure.compare_bits(received, PATTERN)
    assert result == {"errors": 0, "bits_compared": 263, "offset": 37}


def test_compare_one_flipped_bit():
    for position in (0, 130, 253):
        received = prbs7(254 + 5)[5:]
        received[position] ^= 1
        result = measure.compare_bits(received, PATTERN)
        assert result["errors"] == 1 and result["offset"] == 5


def test_compare_constant_streams_fail():
    # 254 bits hold 128 ones and 126 zeros whatever the rotation
    assert measure.compare_bits([0] * 254, PATTERN)["errors"] == 128
    assert measure.compare_bits([1] * 254, PATTERN)["errors"] == 126


def test_compare_inverted_stream_fails():
    received = [1 - bit for bit in prbs7(254)]
    assert measure.compare_bits(received, PATTERN)["errors"] > 100


def test_compare_one_period_is_enough():
    assert measure.compare_bits(prbs7(127), PATTERN)["errors"] == 0
    with pytest.raises(ValueError):
        measure.compare_bits(prbs7(126), PATTERN)


@pytest.mark.parametrize("received, pattern", [
    ([], PATTERN), (None, PATTERN), ([0, 1, 2] * 100, PATTERN), ([0.5] * 200, PATTERN),
    ([float("nan")] + [0] * 200, PATTERN), (["1", "0"] * 100, PATTERN), ([[0, 1]] * 200, PATTERN),
    ([0] * 254, [1] * 127), ([0] * 254, []),
])
def test_compare_garbled(received, pattern):
    with pytest.raises(ValueError):
        measure.compare_bits(received, pattern)


# edge samples

def test_edges_known_answer():
    data = [0, 0, 1, 1, 0, 0]
    # equal pairs at 0, 2 and 4; edges taken at transitions are free
    assert measure.check_edges(data, [0, 1, 1, 0, 0, 1]) == {"edge_errors": 0, "edges_checked": 3}
    assert measure.check_edges(data, [0, 0, 1, 1, 0]) == {"edge_errors": 0, "edges_checked": 3}
    assert measure.check_edges(data, [0, 0, 0, 1, 0, 0]) == {"edge_errors": 1, "edges_checked": 3}
    assert measure.check_edges(data, [1, 0, 0, 1, 1, 0]) == {"edge_errors": 3, "edges_checked": 3}


def test_edges_from_the_previous_bit_fail():
    data = prbs7(254)
    good = measure.check_edges(data, data)
    early = measure.check_edges(data, [0] + data[:-1])
    assert good["edge_errors"] == 0 and good["edges_checked"] > 100
    assert early["edge_errors"] > 20


@pytest.mark.parametrize("data, edges", [
    ([0, 0, 1], [0]), ([0, 0, 1], [0, 0, 1, 1]), ([0, 1, 0, 1], [0, 1, 0, 1]), ([], []),
    ([0, 0, 1], [0, 2, 1]), ([0, 0, 1], [0, float("inf"), 1]),
])
def test_edges_garbled(data, edges):
    with pytest.raises(ValueError):
        measure.check_edges(data, edges)


# eye

def test_eye_clean_nrz_with_latency():
    start = 3 * UI + 17e-12
    levels = [0.25 if bit else -0.25 for bit in prbs7(2 * 127 + 3)]
    times, volts = sampled(*nrz(levels, edge=15e-12, start=start), jitter=0.4)
    result = measure.eye(times, volts, UI, PATTERN, start + 2 * UI)
    assert result["height"] == pytest.approx(0.5, abs=1e-3)
    assert result["width"] >= 1 - 2 / measure.PHASES
    assert result["latency"] == pytest.approx(start, abs=0.3e-12)
    assert result["centre"] == pytest.approx((start + UI / 2) % UI, abs=UI / 128)


def test_eye_latency_of_a_rotated_pattern():
    # the sequence starts 10 bits into the pattern, so bit 0 began 10 UI before start
    start = 40e-12
    levels = [0.2 if bit else -0.2 for bit in prbs7(2 * 127 + 10)[10:]]
    times, volts = sampled(*nrz(levels, start=start))
    result = measure.eye(times, volts, UI, PATTERN, start)
    assert result["latency"] == pytest.approx((start - 10 * UI) % (127 * UI), abs=0.3e-12)


def test_eye_height_with_isi():
    # main cursor 0.3 and post-cursor 0.1 leave 2 * (0.3 - 0.1) of inner height
    signs = 2 * np.array(prbs7(2 * 127 + 1)) - 1
    levels = 0.3 * signs[1:] + 0.1 * signs[:-1]
    times, volts = sampled(*nrz(levels, edge=1e-12))
    result = measure.eye(times, volts, UI, PATTERN, UI)
    assert result["height"] == pytest.approx(0.4, abs=1e-3)
    assert result["width"] > 0.95


def test_eye_width_with_crossing_spread():
    # rising edges 10 ps late and falling edges 10 ps early leave ui - 20 ps open
    bits = prbs7(2 * 127)
    levels = [0.25 if bit else -0.25 for bit in bits]
    shifts = np.array([10e-12 if bit else -10e-12 for bit in bits])
    start = 11e-12
    times, volts = sampled(*nrz(levels, edge=4e-12, start=start, shifts=shifts))
    result = measure.eye(times, volts, UI, PATTERN, start + UI)
    assert result["width"] == pytest.approx((UI - 20e-12) / UI, abs=2 / measure.PHASES)
    assert result["height"] == pytest.approx(0.5, abs=1e-3)
    assert result["centre"] == pytest.approx((start + UI / 2) % UI, abs=UI / 128)


@pytest.mark.parametrize("position", [5, 200])
@pytest.mark.parametrize("bit", [0, 1])
def test_eye_one_weak_bit_closes_it(position, bit):
    # one lone bit held at 0.05 V of the wrong sign closes the eye, early or late in the record
    bits = prbs7(2 * 127)
    position = next(i for i in range(position, len(bits) - 1) if bits[i - 1] != bit == bits[i] != bits[i + 1])
    levels = [0.25 if b else -0.25 for b in bits]
    levels[position] = -0.05 if bit else 0.05
    times, volts = sampled(*nrz(levels))
    result = measure.eye(times, volts, UI, PATTERN, 0.0)
    assert result["height"] == pytest.approx(0.2, abs=1e-3)
    assert result["width"] == 0
    assert math.isnan(result["centre"])


def test_eye_with_an_offset_is_closed():
    # a 0.3 V offset keeps the inner height but leaves no phase open at 0 V
    bits = prbs7(2 * 127)
    result = measure.eye(*sampled(*nrz([0.55 if b else 0.05 for b in bits])), UI, PATTERN, 0.0)
    assert result["height"] == pytest.approx(0.5, abs=1e-3)
    assert result["width"] == 0


def test_eye_differs_from_a_weaker_copy():
    bits = prbs7(2 * 127)
    strong = measure.eye(*sampled(*nrz([0.3 if b else -0.3 for b in bits])), UI, PATTERN, 0.0)
    weak = measure.eye(*sampled(*nrz([0.15 if b else -0.15 for b in bits])), UI, PATTERN, 0.0)
    assert strong["height"] == pytest.approx(2 * weak["height"], rel=1e-3)


def eye_garbled_cases():
    times, volts = sampled(*nrz([0.25 if b else -0.25 for b in prbs7(2 * 127)]))
    noise = np.random.default_rng(3).normal(0, 0.1, times.size)
    return [
        (times, -volts, UI, PATTERN, 0.0),  # inverted
        (times, noise, UI, PATTERN, 0.0),  # does not carry the pattern
        (times, np.full(times.size, 0.1), UI, PATTERN, 0.0),  # flat
        (times, volts, UI, PATTERN, 150 * UI),  # less than a period after start
        (times, volts[:-1], UI, PATTERN, 0.0),
        (times[::-1], volts, UI, PATTERN, 0.0),
        (times, np.where(times > 1e-9, np.nan, volts), UI, PATTERN, 0.0),
        (times, volts, 0.0, PATTERN, 0.0),
        (times, volts, UI, [1] * 127, 0.0),
        (times, volts, UI, PATTERN, float("nan")),
        ([], [], UI, PATTERN, 0.0),
    ]


@pytest.mark.parametrize("case", range(11))
def test_eye_garbled(case):
    with pytest.raises(ValueError):
        measure.eye(*eye_garbled_cases()[case])


# energy

def test_energy_of_a_constant_current():
    # 1 mA from 0.7 V over 10 ns is 7 pJ, or 0.0546875 pJ over 128 bits
    times = np.sort(np.random.default_rng(2).uniform(0, 10e-9, 500))
    times[0], times[-1] = 0.0, 10e-9
    assert measure.energy_per_bit(times, np.full(times.size, 1e-3), 0.7, 128) == pytest.approx(0.0546875, rel=1e-9)


def test_energy_of_a_ramp():
    # 0 to 2 mA over 10 ns averages 1 mA
    times = np.linspace(0, 10e-9, 11)
    assert measure.energy_per_bit(times, np.linspace(0, 2e-3, 11), 0.7, 128) == pytest.approx(0.0546875, rel=1e-9)


@pytest.mark.parametrize("current, vdd, bits", [
    (-1e-3, 0.7, 128), (1e-3, 0.7, 0), (1e-3, 0.7, -5), (1e-3, 0.0, 128),
    (1e-3, float("nan"), 128), (1e-3, 0.7, float("inf")),
])
def test_energy_garbled(current, vdd, bits):
    times = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, np.full(11, current), vdd, bits)


def test_energy_mis_shaped():
    times = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, np.full(10, 1e-3), 0.7, 128)
    with pytest.raises(ValueError):
        measure.energy_per_bit(times, np.full((11, 2), 1e-3), 0.7, 128)
    with pytest.raises(ValueError):
        measure.energy_per_bit([], [], 0.7, 128)


# crossings and clocked timing

def clock_wave(period=1e-9, cycles=4, edge=20e-12):
    """A square clock rising at every whole period and falling half a period later."""
    times, volts = [-period], [0.0]
    for cycle in range(cycles):
        for moment, level in ((cycle * period, 0.7), (cycle * period + period / 2, 0.0)):
            times += [moment - edge / 2, moment + edge / 2]
            volts += [0.7 - level, level]
    return np.array(times), np.array(volts)


def on_grid(times, volts, grid):
    return np.interp(grid, times, volts)


# the grid starts mid-edge, so the clock's first rising crossing is at 1 ns
GRID = np.arange(0, 4e-9, 1e-12)
CLOCK = on_grid(*clock_wave(), GRID)


def test_crossings_of_a_triangle():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(times, volts, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(times, volts, 0.25, "fall"), [1.75, 3.75])
    assert measure.crossings(times, volts, 2.0, "rise").size == 0


def test_crossings_garbled():
    times = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        measure.crossings(times, [0, 1, 0], 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings(times, [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [0, 1, 0], 0.5, "rise")
    with pytest.raises(ValueError):
        measure.crossings(times, [0, 1, 0], float("nan"), "rise")


def step_line(moments, grid=GRID, edge=10e-12):
    """A 0 to 0.7 V line toggling at each moment, its crossings exactly there."""
    times, volts, level = [0.0], [0.0], 0.0
    for moment in moments:
        times += [moment - edge / 2, moment + edge / 2]
        volts += [level, 0.7 - level]
        level = 0.7 - level
    times.append(grid[-1])
    volts.append(level)
    return np.interp(grid, times, volts)


def test_launch_delays_from_the_right_edge():
    # falling clock edges at 0.5, 1.5, 2.5 ns; the 80 ps launch comes first, then 30 ps and 45 ps
    first = step_line([0.58e-9, 2.53e-9])
    second = step_line([1.545e-9])
    outputs = np.column_stack([first, second])
    result = measure.launch_delays(GRID, CLOCK, outputs, 0.35, "fall")
    assert result["min"] == pytest.approx(30e-12, abs=0.01e-12)
    assert result["max"] == pytest.approx(80e-12, abs=0.01e-12)
    assert result["transitions"] == 3

    swapped = measure.launch_delays(GRID, CLOCK, outputs[:, ::-1], 0.35, "fall")
    assert (swapped["min"], swapped["max"]) == (result["min"], result["max"])

    rising = measure.launch_delays(GRID, CLOCK, outputs, 0.35, "rise")
    assert rising["min"] == pytest.approx(530e-12, abs=0.01e-12)
    assert rising["max"] == pytest.approx(545e-12, abs=0.01e-12)
    assert rising["transitions"] == 2


def test_launch_delays_skip_moves_before_the_first_edge():
    line = step_line([0.2e-9, 0.54e-9])
    result = measure.launch_delays(GRID, CLOCK, line, 0.35, "fall")
    assert result == {"min": pytest.approx(40e-12, abs=0.01e-12), "max": pytest.approx(40e-12, abs=0.01e-12),
                      "transitions": 1}


def test_launch_delays_garbled():
    with pytest.raises(ValueError):
        measure.launch_delays(GRID, CLOCK, np.zeros(GRID.size), 0.35, "fall")
    with pytest.raises(ValueError):
        measure.launch_delays(GRID, np.zeros(GRID.size), step_line([1e-9]), 0.35, "fall")
    with pytest.raises(ValueError):
        measure.launch_delays(GRID, CLOCK, step_line([1e-9])[:-1], 0.35, "fall")
    with pytest.raises(ValueError):
        measure.launch_delays(GRID, CLOCK, step_line([1e-9]), 0.35, "both")


def test_sample_bus_known_answer():
    # rising edges at 1, 2 and 3 ns, falling ones at 0.5, 1.5, 2.5 and 3.5 ns
    lines = np.column_stack([step_line([0.7e-9, 1.7e-9, 2.2e-9]), step_line([2.7e-9])])
    assert measure.sample_bus(GRID, CLOCK, lines, 0.35, "rise").tolist() == [[1, 0], [0, 0], [1, 1]]
    assert measure.sample_bus(GRID, CLOCK, lines, 0.35, "fall").tolist() == [[0, 0], [1, 0], [1, 0], [1, 1]]


def test_sample_bus_garbled():
    line = step_line([1.7e-9])
    with pytest.raises(ValueError):
        measure.sample_bus(GRID, CLOCK, line, 0.35, "rise")
    with pytest.raises(ValueError):
        measure.sample_bus(GRID, CLOCK, np.column_stack([line, line])[:-1], 0.35, "rise")
    with pytest.raises(ValueError):
        measure.sample_bus(GRID, np.full(GRID.size, 0.7), np.column_stack([line]), 0.35, "rise")
    with pytest.raises(ValueError):
        measure.sample_bus(GRID, CLOCK, np.column_stack([np.where(GRID > 2e-9, np.nan, line)]), 0.35, "rise")
