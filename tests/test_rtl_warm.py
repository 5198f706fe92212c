"""Warm starts through cdr_logic, the rendered code of pi_d on every edge, rtl/tb/tb_warm.sv (Icarus)."""

import pytest

from flexreach import rtl

TARGETS = ["8", "30", "40", "56", "again_30", "again_56", "again_8", "again_40", "again_2", "again_33"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_warm", "tb_warm", helpers=["sampler_standin"]))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(f"warm_{target}" for target in TARGETS)


@pytest.mark.parametrize("target", TARGETS)
def test_warm_start(bench, target):
    passed, detail = bench.checks[f"warm_{target}"]
    assert passed, detail


def test_walk_lengths(bench):
    # four codes a word with quadrant stops, from code 0: 8 takes 2 words, 30 takes 8 (4, 8, ...,
    # 28, 30), 40 takes 6 down through 0 (60, 56, 52, 48, 44, 40) and 56 takes 2
    assert [bench.values[f"warm_words_{target}"] for target in TARGETS[:4]] == [2, 8, 6, 2]


def test_walk_from_a_held_code_of_2(bench):
    # 2 to 33 stops at 16 and 32: 6, 10, 14, 16, 20, 24, 28, 32, 33, the longest walk
    assert bench.values["warm_words_again_33"] == 9
