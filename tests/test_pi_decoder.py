"""Interpolator control words from the decoder RTL."""

import pytest

from flexreach import rtl

STEERING = (1 << 16) - 1
I_SIGN = 1 << 16
Q_SIGN = 1 << 17

@pytest.fixture(scope="module")
def table():
    return rtl.pi_table()


def steered(word):
    return bin(word & STEERING).count("1")


def test_sixty_four_words(table):
    assert len(table) == 64
    assert all(0 <= word < 1 << 18 for word in table)


def test_steering_is_thermometer(table):
    for word in table:
        count = steered(word)
        assert word & STEERING == (1 << count) - 1


def test_steered_count(table):
    for code, word in enumerate(table):
        quadrant, position = divmod(code, 16)
        expected = position if quadrant % 2 == 0 else 16 - position
        assert steered(word) == expected, code


def test_signs(table):
    for code, word in enumerate(table):
        assert bool(word & I_SIGN) == (16 <= code <= 47), code
        assert bool(word & Q_SIGN) == (code >= 32), code


def test_one_line_a_step(table):
    for code in range(64):
        before, after = table[code], table[(code + 1) % 64]
        change = before ^ after
        assert bin(change & STEERING).count("1") == 1, code
        if (code + 1) % 16 == 0:
            assert bin(change & (I_SIGN | Q_SIGN)).count("1") == 1, code
        else:
            assert change & (I_SIGN | Q_SIGN) == 0, code


def test_sign_flips_on_idle_pair(table):
    # I flips only with all 16 cells on Q, and Q only with none
    for code in range(64):
        before, after = table[code], table[(code + 1) % 64]
        if (before ^ after) & I_SIGN:
            assert steered(after) == 16, code
        if (before ^ after) & Q_SIGN:
            assert steered(after) == 0, code


def test_words_by_hand(table):
    assert table[0] == 0x00000
    assert table[1] == 0x00001
    assert table[8] == 0x000FF
    assert table[15] == 0x07FFF
    assert table[16] == 0x1FFFF
    assert table[17] == 0x17FFF
    assert table[31] == 0x10001
    assert table[32] == 0x30000
    assert table[40] == 0x300FF
    assert table[48] == 0x2FFFF
    assert table[63] == 0x20001


def test_parse_rejects_short_dump():
    text = "\n".join(f"{code} 00000" for code in range(63))
    with pytest.raises(RuntimeError):
        rtl.parse_table(text)


def test_parse_rejects_garbled_word():
    lines = [f"{code} 00000" for code in range(64)]
    lines[5] = "5 0x0zz"
    with pytest.raises(RuntimeError):
        rtl.parse_table("\n".join(lines))


def test_parse_rejects_wide_word():
    lines = [f"{code} 00000" for code in range(64)]
    lines[9] = "9 7ffff"
    with pytest.raises(RuntimeError):
        rtl.parse_table("\n".join(lines))


def test_missing_tools_raise(monkeypatch):
    monkeypatch.setattr(rtl.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        rtl.pi_table()
