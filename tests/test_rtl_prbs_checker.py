"""PRBS checker cases from rtl/tb/tb_prbs_checker.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["held_off", "prbs7_lock", "single_error", "unlock_after_four", "slip_relock",
          "prbs31_lock", "prbs7_on_prbs31_no_lock", "prbs31_on_prbs7_no_lock", "prbs7_all_zero",
          "prbs7_all_one", "prbs31_all_zero", "prbs31_all_one", "prbs7_inverted",
          "prbs31_inverted", "prbs7_zero_run_of_seven", "prbs7_one_run_of_eight",
          "prbs7_longest_runs_clean"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_prbs_checker", "tb_prbs_checker"))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail


def test_lock_words(bench):
    # one word to fill the history, one to seed, then 16 clean words
    assert bench.values["prbs7_lock_words"] == 18
    assert bench.values["prbs31_lock_words"] == 19
