"""Phase detector votes from rtl/tb/tb_phase_detector.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["quiet", "no_transition", "all_early", "all_late", "five_early_three_late",
          "three_early_five_late", "four_each", "wrap_not_in_own_word", "wrap_late_next_word",
          "wrap_early_next_word", "reset_clears_held_bit", "data_order"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_phase_detector", "tb_phase_detector"))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail
