"""Placement of the edge samplers after the data samplers, from clock crossings and from decision tables."""

import numpy as np
import pytest

from flexreach import lane

UI = lane.UI
PERIOD = lane.PERIOD
STEP = 0.25e-12


def clocks(delay, stop=3e-9):
    """A 6.4 GHz rail-to-rail sine and a copy `delay` later, 0.7 V supply."""
    time = np.arange(0.0, stop, STEP)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * time / PERIOD), 0.35 + 0.35 * np.sin(2 * np.pi * (time - delay) / PERIOD)


def test_edge_half_a_ui_after_data():
    time, data, edge = clocks(UI / 2)
    assert lane.edge_place(time, data, edge, 0.35) == pytest.approx(0.5, abs=2e-3)


def test_other_delays_and_swapped_clocks():
    time, data, edge = clocks(0.3 * UI)
    assert lane.edge_place(time, data, edge, 0.35) == pytest.approx(0.3, abs=2e-3)
    # the data clock seen from the edge clock lies the rest of the period later
    assert lane.edge_place(time, edge, data, 0.35) == pytest.approx(1.7, abs=2e-3)


def test_missing_or_garbled_clocks_fail():
    time, data, edge = clocks(UI / 2)
    with pytest.raises(ValueError):
        lane.edge_place(time, data, np.zeros_like(edge), 0.35)
    with pytest.raises(ValueError):
        lane.edge_place(time, data, edge[:-1], 0.35)
    garbled = edge.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        lane.edge_place(time, data, garbled, 0.35)
    # a data clock that skips a cycle
    stalled = data.copy()
    stalled[(time > 1.0e-9) & (time < 1.0e-9 + PERIOD)] = 0.0
    with pytest.raises(ValueError):
        lane.edge_place(time, stalled, edge, 0.35)


def tables(start=20e-12):
    data = start + np.arange(64) * PERIOD / 64
    return data, data.copy()


def test_decision_tables_place_the_edge_half_a_ui_after():
    data, edge = tables()
    assert lane.decision_place(data, edge, 10, 26) == pytest.approx(0.5)
    # code_e wraps past 63 into the next turn
    assert lane.decision_place(data, edge, 48, 0) == pytest.approx(0.5)
    # an edge table 2.44 ps early
    assert lane.decision_place(data, edge - PERIOD / 64, 48, 0) == pytest.approx(0.5 - 1 / 32)
    # codes the other way round
    assert lane.decision_place(data, edge, 0, 48) == pytest.approx(1.5)


def test_decision_tables_reject_bad_input():
    data, edge = tables()
    with pytest.raises(ValueError):
        lane.decision_place(data[:63], edge, 0, 16)
    with pytest.raises(ValueError):
        lane.decision_place(data, np.full(64, np.nan), 0, 16)
    with pytest.raises(ValueError):
        lane.decision_place(data, edge, 0, 64)
    with pytest.raises(ValueError):
        lane.decision_place(data, edge, 16.0, 32)
