# Lane bench arithmetic: sampling margin, delay interpolation, word unpacking

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from flexreach import lane

UI = lane.UI
PERIOD = lane.PERIOD


def test_margin_of_a_centred_sample_is_half_the_width():
    eye = {"centre": 30e-12, "width": 0.6}
    assert lane.sampling_margin(eye, [30e-12]) == pytest.approx(0.3)
    # one UI later is the same place in the eye
    assert lane.sampling_margin(eye, [30e-12 + UI]) == pytest.approx(0.3)


def test_margin_takes_the_worse_sampler_in_both_orders():
    eye = {"centre": 30e-12, "width": 0.6}
    early, late = 30e-12 - 0.1 * UI, 30e-12 + 0.25 * UI
    assert lane.sampling_margin(eye, [early, late]) == pytest.approx(0.05)
    assert lane.sampling_margin(eye, [late, early]) == pytest.approx(0.05)


def test_margin_goes_negative_outside_the_eye_and_wraps():
    eye = {"centre": 5e-12, "width": 0.2}
    assert lane.sampling_margin(eye, [5e-12 + 0.3 * UI]) == pytest.approx(-0.2)
    # across the UI boundary
    assert lane.sampling_margin(eye, [5e-12 - 0.05 * UI + UI]) == pytest.approx(0.05)
    assert lane.sampling_margin({"centre": float("nan"), "width": 0.0}, [0.0]) == -0.5


def test_margin_rejects_garbled_input():
    with pytest.raises(ValueError):
        lane.sampling_margin({"centre": 0.0, "width": 0.5}, [])
    with pytest.raises(ValueError):
        lane.sampling_margin({"centre": 0.0, "width": 0.5}, [float("nan")])
    with pytest.raises(ValueError):
        lane.sampling_margin({"centre": 0.0, "width": 2.0}, [0.0])


def test_interpolation_between_measured_codes():
    measured = list(range(0, 64, 4))
    true = 3e-12 + np.arange(64) * PERIOD / 64 + 1e-12 * np.sin(np.arange(64) * 2 * np.pi / 64)
    result = lane.interpolate_delays(measured, true[measured])
    assert np.allclose(result[measured], true[measured])
    assert np.max(np.abs(result - true)) < 0.02e-12
    # code 62 lies between code 60 and code 0 of the next turn
    expected = true[60] + (true[0] + PERIOD - true[60]) / 2
    assert result[62] == pytest.approx(expected)


def test_interpolation_rejects_falling_or_garbled_delays():
    measured = [0, 16, 32, 48]
    with pytest.raises(ValueError):
        lane.interpolate_delays(measured, [0.0, 60e-12, 50e-12, 120e-12])
    with pytest.raises(ValueError):
        lane.interpolate_delays(measured, [0.0, 40e-12, 80e-12])
    with pytest.raises(ValueError):
        lane.interpolate_delays([4, 16, 32, 48], [0.0, 40e-12, 80e-12, 120e-12])
    with pytest.raises(ValueError):
        lane.interpolate_delays(measured, [0.0, float("nan"), 80e-12, 120e-12])


def words_from(samples):
    """Pack a time-ordered sample list (ee0 do0 eo0 de0 ee1 ...) into rows of q_de, q_do, q_ee, q_eo."""
    rows = []
    for start in range(0, len(samples), 16):
        chunk = samples[start:start + 16]
        columns = {name: [] for name in lane.STREAMS}
        for index in range(4):
            for place, name in enumerate(lane.WORD_ORDER):
                columns[name].append(chunk[4 * index + place])
        rows.append(sum((columns[name] for name in lane.STREAMS), []))
    return rows


def test_unpack_puts_every_bit_back_in_time_order():
    samples = [(7 * k + k // 5) % 3 % 2 for k in range(48)]
    data, edges = lane.unpack_words(words_from(samples))
    assert data == samples[1::2]
    assert edges == samples[2::2]


def test_unpack_tells_data_even_from_data_odd():
    data_bits = [1, 0, 0, 0, 0, 0, 0, 0]
    samples = []
    for bit in data_bits:
        samples += [0, bit]
    data, _ = lane.unpack_words(words_from(samples))
    assert data == data_bits
    # the same word with de and do swapped gives another sequence
    swapped = words_from(samples)[0]
    swapped = swapped[4:8] + swapped[0:4] + swapped[8:]
    assert lane.unpack_words([swapped])[0] != data_bits


def test_unpack_rejects_garbled_words():
    with pytest.raises(ValueError):
        lane.unpack_words([[0] * 15])
    with pytest.raises(ValueError):
        lane.unpack_words([[0] * 15 + [2]])
    with pytest.raises(ValueError):
        lane.unpack_words([])


# the piece plans of the lane benches

def lane_bench():
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location("lane_bench", root / "benches/lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_each_plan_compares_what_its_rows_ask(monkeypatch):
    bench = lane_bench()
    monkeypatch.delenv("PIECES", raising=False)
    monkeypatch.delenv("LANE_JOBS", raising=False)
    for default, least in ((bench.LANE_PIECES, 254), (bench.SSC_PIECES, 127)):
        pieces, jobs = bench.piece_plan(default)
        assert pieces == default >= 2
        assert 1 <= jobs <= min(pieces, bench.MAX_JOBS)
        bits = [8 * words for words in lane.piece_words(bench.COMPARE_WORDS, pieces)]
        assert sum(bits) >= least
        # a piece must be long enough to place in the pattern, and its spare word must hold a slip of a few bits
        assert min(bits) >= 32 and bench.SPARE_WORDS >= 1


def test_plan_overrides_and_refusals(monkeypatch):
    bench = lane_bench()
    monkeypatch.setenv("PIECES", "4")
    monkeypatch.setenv("LANE_JOBS", "2")
    assert bench.piece_plan(2) == (4, 2)
    monkeypatch.setenv("PIECES", "6")
    monkeypatch.delenv("LANE_JOBS")
    assert bench.piece_plan(2) == (6, bench.MAX_JOBS)
    for value in ("0", "two", "-1"):
        monkeypatch.setenv("PIECES", value)
        with pytest.raises(ValueError):
            bench.piece_plan(2)


class FakeLoop:
    """A piece whose start of tracking depends on its name and far end as `track` says."""

    def __init__(self, track, name, ppm, shared, ssc=False, compare_words=0, whole=0):
        self.name, self.handover = name, type("Handover", (), {"whole": whole})()
        self.track_planned = track(name, whole)


def pieces_with(bench, track, monkeypatch):
    monkeypatch.setattr(bench, "ClosedLoop", lambda *args, **kwargs: FakeLoop(track, *args, **kwargs))
    pieces = bench.Pieces.__new__(bench.Pieces)
    pieces.name, pieces.jobs, pieces.shared, pieces.words = "lane_ssc", 2, None, [16, 16]
    return pieces


def test_a_piece_tracking_later_starts_its_far_end_later(monkeypatch):
    bench = lane_bench()
    word = bench.WORD

    def track(name, whole):
        # the second piece walks two words longer
        return 15.125e-9 + (2 * word if name.endswith("_1") else 0.0)

    pieces = pieces_with(bench, track, monkeypatch)
    loops = pieces.handovers(-5000, [0, 126], True)
    # 32 UI of local time hold 31.84 far-end bits at -5,000 ppm, so 32 more bits of delay
    assert [loop.handover.whole for loop in loops] == [0, (126 + 32) % 127]


def test_starts_that_never_settle_fail(monkeypatch):
    bench = lane_bench()

    def track(name, whole):
        return 15e-9 + (whole % 5) * bench.WORD if name.endswith("_1") else 15e-9

    pieces = pieces_with(bench, track, monkeypatch)
    with pytest.raises(RuntimeError):
        pieces.handovers(300, [0, 126], False)
