# Lane bench arithmetic: sampling margin, delay interpolation, word unpacking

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
