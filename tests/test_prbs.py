# PRBS7 generator and far-end PWL sources

import shutil
import subprocess

import numpy as np
import pytest

from flexreach import measure
from flexreach.prbs import prbs7, prbs9, pwl_points, pwl_source

UI = 78.125e-12


def run_lengths(bits):
    """Lengths of the runs of ones and of zeros in one period, taken circularly."""
    start = next(i for i in range(len(bits)) if bits[i] != bits[i - 1])
    rolled = bits[start:] + bits[:start]
    runs = {0: [], 1: []}
    count = 1
    for previous, bit in zip(rolled, rolled[1:] + rolled[:1]):
        if bit == previous:
            count += 1
        else:
            runs[previous].append(count)
            count = 1
    return runs


# sequence

def test_first_bits_from_all_ones():
    # r[n] = r[n-6] ^ r[n-7] with seven ones before the start
    assert prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_seed_sets_the_history():
    # seed 1 is a single one as the most recent bit
    assert prbs7(7, seed=0x01) == [0, 0, 0, 0, 0, 1, 1]


def test_recurrence():
    bits = prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))


def test_period_and_balance():
    bits = prbs7(3 * 127)
    period = bits[:127]
    assert bits[127:254] == period and bits[254:] == period
    assert sum(period) == 64 and period.count(0) == 63

    runs = run_lengths(period)
    assert max(runs[1]) == 7 and max(runs[0]) == 6
    assert len(runs[0]) + len(runs[1]) == 64


def test_every_seed_gives_a_rotation():
    reference = prbs7(127)
    for seed in (0x01, 0x40, 0x55):
        assert measure.compare_bits(prbs7(127, seed), reference)["errors"] == 0


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (1.5, 0x7F), (10, 0), (10, 128), (10, -3), (10, True)])
def test_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed)


def test_zero_count():
    assert prbs7(0) == []


def test_prbs9_recurrence_period_and_runs():
    # five zeros from all ones, since r[n-5] and r[n-9] are both one
    assert prbs9(8) == [0, 0, 0, 0, 0, 1, 1, 1]
    bits = prbs9(2 * 511)
    assert all(bits[n] == bits[n - 5] ^ bits[n - 9] for n in range(9, len(bits)))
    period = bits[:511]
    assert bits[511:] == period and sum(period) == 256
    runs = run_lengths(period)
    assert max(runs[1]) == 9 and max(runs[0]) == 8
    # a prbs7 stretch is no part of it
    assert measure.compare_bits(bits[:127], prbs7(127))["errors"] > 30


@pytest.mark.parametrize("count, seed", [(-1, 0x1FF), (10, 0), (10, 512), (10, True)])
def test_prbs9_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs9(count, seed)


# waveform points

def test_points_known_answer():
    points = pwl_points([0, 1, 1, 0], ui=100.0, edge=20.0, high=1.0, low=-1.0, start=5.0)
    assert points == [(5.0, -1.0), (95.0, -1.0), (115.0, 1.0), (295.0, 1.0), (315.0, -1.0), (405.0, -1.0)]


def test_points_complementary():
    bits = prbs7(40)
    positive = pwl_points(bits, UI, 15e-12, 0.3, -0.3, 0.0)
    negative = pwl_points(bits, UI, 15e-12, -0.3, 0.3, 0.0)
    assert [time for time, _ in positive] == [time for time, _ in negative]
    assert all(p == -n for (_, p), (_, n) in zip(positive, negative))


@pytest.mark.parametrize("bits, ui, edge", [([], UI, 15e-12), ([0, 2, 1], UI, 15e-12), ([0, 1], UI, 0.0),
                                            ([0, 1], UI, UI), ([0, 1], float("nan"), 15e-12)])
def test_points_bad_arguments(bits, ui, edge):
    with pytest.raises(ValueError):
        pwl_points(bits, ui, edge, 0.3, -0.3, 0.0)


# source line

def parse_source(text):
    words = " ".join(line.lstrip("+") for line in text.splitlines()).replace("PWL(", "PWL( ").replace(")", " ")
    words = words.split()
    values = [float(word) for word in words[4:]]
    return words[:4], list(zip(values[0::2], values[1::2]))


def test_source_lines():
    points = pwl_points(prbs7(254), UI, 15e-12, 0.3, -0.3, 1e-10)
    text = pwl_source("far_p", "tx_p", "0", points)
    lines = text.splitlines()
    assert len(lines) > 10
    assert all(len(line) <= 200 for line in lines)
    assert all(line.startswith("+ ") for line in lines[1:])

    head, parsed = parse_source(text)
    assert head == ["Vfar_p", "tx_p", "0", "PWL("]
    assert np.allclose(parsed, points, rtol=1e-11, atol=0)


def test_source_bad_points():
    with pytest.raises(ValueError):
        pwl_source("vx", "a", "0", [(0.0, 0.0), (1e-12, 0.1), (1e-12, 0.2)])
    with pytest.raises(ValueError):
        pwl_source("vx", "a", "0", [(0.0, 0.0)])
    with pytest.raises(ValueError):
        pwl_source("vx", "a", "0", [(0.0, 0.0), (1e-12, float("inf"))])


def test_source_runs_in_ngspice(tmp_path):
    # two complementary sides behind 50 ohm into a matched 100 ohm load give 600 mVppd
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    bits = prbs7(254)
    stop = 100e-12 + 254 * UI
    deck = "\n".join([
        "far end into a matched load",
        pwl_source("vfar_p", "tx_p", "0", pwl_points(bits, UI, 15e-12, 0.3, -0.3, 100e-12)),
        pwl_source("vfar_n", "tx_n", "0", pwl_points(bits, UI, 15e-12, -0.3, 0.3, 100e-12)),
        "rsp tx_p pad_p 50", "rsn tx_n pad_n 50", "rload pad_p pad_n 100",
        f".tran 1p {stop:.6g}",
        ".control", "run", "wrdata load.txt v(pad_p,pad_n)", ".endc", ".end", ""])
    (tmp_path / "load.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "load.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    data = np.loadtxt(tmp_path / "load.txt")
    result = measure.eye(data[:, 0], data[:, 1], UI, prbs7(127), 200e-12)
    assert result["height"] == pytest.approx(0.6, abs=1e-3)
    assert result["latency"] == pytest.approx(100e-12, abs=0.2e-12)
