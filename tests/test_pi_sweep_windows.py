"""Read windows of the interpolator sweep, one and two cycles a code, and the edge path's load."""

import numpy as np
import pytest

from flexreach import pi_phase, rtl, spice

PERIOD = pi_phase.PERIOD


def test_two_cycle_windows_close_at_the_next_change():
    hold = 2 * PERIOD + PERIOD / 64
    changes = [1e-9 + index * hold for index in range(4)]
    windows = pi_phase.read_windows(changes, 2, hold)
    assert len(windows) == 3
    assert windows[0] == pytest.approx((changes[1] + PERIOD, changes[2]))
    assert windows[-1] == pytest.approx((changes[3] + PERIOD, changes[3] + hold))


def test_one_cycle_windows_reach_past_the_next_change():
    hold = PERIOD + PERIOD / 64
    changes = [1e-9 + index * hold for index in range(4)]
    windows = pi_phase.read_windows(changes, 1, hold)
    for change, (begin, end) in zip(changes[1:], windows):
        assert begin == pytest.approx(change + PERIOD)
        assert end == pytest.approx(change + 2 * PERIOD)


def test_windows_reject_a_bad_schedule():
    with pytest.raises(ValueError):
        pi_phase.read_windows([1e-9], 1, PERIOD)
    with pytest.raises(ValueError):
        pi_phase.read_windows([1e-9, 2e-9], 0, PERIOD)


def one_cycle_edges(delays, lag=16e-12):
    """ck edges of a one-cycle sweep: each code shows first at the crossing a cycle after its change."""
    hold = PERIOD + PERIOD / 64
    changes = [2e-9 + index * hold for index in range(len(delays) + 1)]
    reference = np.arange(0, changes[-1] + 4 * PERIOD, PERIOD)
    edges = []
    previous = delays[0]
    for change, delay in zip(changes[1:], delays[1:] + delays[:1]):
        # the crossing where the rank takes the code still carries the code before
        for moment, value in ((change + PERIOD / 2 + lag, previous), (change + 1.5 * PERIOD + lag, delay)):
            base = reference[reference <= moment][-1]
            edges.append(base + value)
        previous = delay
    return np.array(sorted(edges)), reference, changes, hold


def test_one_cycle_read_takes_the_code_and_not_the_one_before():
    delays = [20e-12, 23e-12, 31e-12, 26e-12]
    edges, reference, changes, hold = one_cycle_edges(delays)
    windows = pi_phase.read_windows(changes, 1, hold)
    codes = [1, 2, 3, 0]
    raw = pi_phase.window_delays(reference, edges, windows, codes)
    assert np.allclose(raw, delays[1:] + delays[:1], atol=1e-15)


def test_one_cycle_read_in_the_other_order():
    delays = [31e-12, 26e-12, 20e-12, 23e-12]
    edges, reference, changes, hold = one_cycle_edges(delays)
    raw = pi_phase.window_delays(reference, edges, pi_phase.read_windows(changes, 1, hold), [1, 2, 3, 0])
    assert np.allclose(raw, delays[1:] + delays[:1], atol=1e-15)


def test_missing_edge_or_reference_fails():
    delays = [20e-12, 23e-12, 31e-12]
    edges, reference, changes, hold = one_cycle_edges(delays)
    windows = pi_phase.read_windows(changes, 1, hold)
    begin, end = windows[1]
    with pytest.raises(spice.SpiceError):
        pi_phase.window_delays(reference, edges[(edges <= begin) | (edges > end)], windows, [1, 2, 0])
    with pytest.raises(spice.SpiceError):
        pi_phase.window_delays(reference[reference > changes[-1]], edges, windows, [1, 2, 0])


def test_edge_chain_loads_one_sampler_a_clock():
    text, outputs = pi_phase.edge_chain()
    lines = text.splitlines()
    for clock in ("ck", "ckb"):
        assert sum(1 for line in lines if line.endswith(" sampler") and f" {clock} " in line) == 1
        assert sum(1 for line in lines if line.endswith(" trim_dac") and f" {clock} " in line) == 1
    assert not any(line.endswith(" divider") for line in lines) and outputs == []
    text, outputs = pi_phase.edge_chain(divider=True)
    assert sum(1 for line in text.splitlines() if line.startswith("X") and line.endswith(" divider")) == 1
    assert any(name.endswith("ck1g6") for name in outputs)


class Deck(Exception):
    pass


def captured_deck(monkeypatch, **kwargs):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        raise Deck

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(Deck):
        pi_phase.sweep("/nonexistent", "* deck\n", rtl.pi_table(), **kwargs)
    return decks[0]


def test_sweep_keeps_the_bench_chain_by_default(monkeypatch):
    deck = captured_deck(monkeypatch)
    assert pi_phase.pi_chain()[0] in deck
    hold = 2 * PERIOD + PERIOD / 64
    assert f".tran 2e-12 {16 * PERIOD + 65 * hold + pi_phase.CHANGE_PHASE:.4e}" in deck


def test_one_cycle_sweep_runs_two_periods_past_its_last_change(monkeypatch):
    chain = pi_phase.edge_chain()[0]
    deck = captured_deck(monkeypatch, cycles=1, chain=chain)
    assert chain in deck and pi_phase.pi_chain()[0] not in deck
    last = 16 * PERIOD + 64 * (PERIOD + PERIOD / 64) + pi_phase.CHANGE_PHASE
    assert f".tran 2e-12 {last + 2 * PERIOD:.4e}" in deck


def test_measures_move_into_the_control_block(monkeypatch):
    # a dot .meas line makes ngspice repeat the transient in batch mode
    deck = captured_deck(monkeypatch, measures="meas tran extra when v(ckb)=0.35 rise=1\n")
    assert ".meas" not in deck
    control = deck[deck.index(".control"):]
    assert control.index("run\n") < control.index("meas tran ipi avg i(vdd_pi)") < control.index("meas tran extra")
    assert control.index("meas tran extra") < control.index("wrdata")
    assert ".meas tran ipi avg i(vdd_pi)" in captured_deck(monkeypatch)


def test_sweep_takes_the_given_bench_clocks(monkeypatch):
    assert pi_phase.bench_clocks() in captured_deck(monkeypatch)
    clocks = pi_phase.bench_clocks(common_mode=0.42, amplitude=0.16, source_ohms=200, quadrature_deg=3.0)
    deck = captured_deck(monkeypatch, clocks=clocks)
    assert clocks in deck and pi_phase.bench_clocks() not in deck
    assert deck.count("* bench clocks") == 1


def test_sweep_writes_extra_vectors_and_runs_past_its_windows(monkeypatch):
    hold = 2 * PERIOD + PERIOD / 64
    end = 16 * PERIOD + 65 * hold + pi_phase.CHANGE_PHASE
    plain = captured_deck(monkeypatch)
    assert "wrdata pi_phase.txt v(ck_i)-v(ck_ib) v(ck) v(pi_p)-v(pi_n)\n" in plain
    assert f".tran 2e-12 {end:.4e} " in plain
    deck = captured_deck(monkeypatch, vectors=("v(ckb)",), past=1)
    assert "wrdata pi_phase.txt v(ck_i)-v(ck_ib) v(ck) v(pi_p)-v(pi_n) v(ckb)\n" in deck
    assert f".tran 2e-12 {end + PERIOD:.4e} " in deck
    # the supply is still averaged over the windows alone
    assert f"to={end:.4e}\n" in deck and f"to={end:.4e}\n" in plain


def test_sweep_refuses_to_stop_before_its_last_window(monkeypatch):
    with pytest.raises(ValueError, match="past"):
        captured_deck(monkeypatch, past=-1)


def test_sweep_reads_the_extra_column(monkeypatch, tmp_path):
    # a file of the plain sweep, time and three vectors, where two more were asked for
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "ipi = -1e-3\n")
    monkeypatch.setattr(spice, "measures", lambda log, names: {"ipi": -1e-3})
    np.savetxt(tmp_path / "pi_phase.txt", np.zeros((4, 4)))
    with pytest.raises(spice.SpiceError, match="4 columns, expected 6"):
        pi_phase.sweep(tmp_path, "* deck\n", rtl.pi_table(), vectors=("v(ckb)", "v(ckx)"))
