# Lane bench arithmetic: code choice, delay interpolation, word unpacking

import numpy as np
import pytest

from flexreach import lane

UI = lane.UI
PERIOD = lane.PERIOD


def linear_decisions(offset):
    return offset + np.arange(64) * PERIOD / 64


def test_data_code_lands_on_the_centre():
    decision = linear_decisions(10e-12)
    centre = 10e-12 + 20 * PERIOD / 64
    code_d, code_e, miss_d, miss_e = lane.choose_codes(decision, centre)
    assert code_d in (20, 52)
    assert miss_d < 1e-15
    assert code_e == (code_d + 16) % 64
    assert abs(miss_e) < 1e-15


def test_centre_is_judged_modulo_one_ui():
    decision = linear_decisions(0.0)
    # a centre one UI later is the same place for the odd samplers
    first = lane.choose_codes(decision, 5 * PERIOD / 64)
    second = lane.choose_codes(decision, 5 * PERIOD / 64 + UI)
    assert first[0] == second[0]


def test_nearest_code_wins_in_both_orders():
    decision = linear_decisions(0.0)
    step = PERIOD / 64
    assert lane.choose_codes(decision, 7 * step + 0.3 * step)[0] % 32 == 7
    assert lane.choose_codes(decision, 7 * step + 0.7 * step)[0] % 32 == 8


def test_edge_miss_has_its_sign():
    decision = linear_decisions(0.0)
    # the edge interpolator one code slow: its decision half a code late against half a UI
    decision[16:] += 0.5 * PERIOD / 64
    _, code_e, _, miss_e = lane.choose_codes(decision, 0.0)
    assert code_e == 16
    assert miss_e == pytest.approx(0.5 * PERIOD / 64)


def test_choose_codes_rejects_garbled_input():
    with pytest.raises(ValueError):
        lane.choose_codes(np.arange(63) * 1e-12, 0.0)
    with pytest.raises(ValueError):
        lane.choose_codes(linear_decisions(0.0), float("nan"))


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
