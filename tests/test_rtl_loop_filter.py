"""Loop filter gains, saturation, wrap and slew from rtl/tb/tb_loop_filter.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["phase_gain_3", "phase_gain_4", "phase_gain_5", "phase_gain_6", "phase_gain_clamped",
          "freq_gain_0", "freq_gain_1", "freq_gain_2", "freq_gain_3", "late_wraps_down",
          "freq_saturates", "accumulator_wraps", "slew_one_code_a_word", "short_way_round",
          "half_turn_steps_down", "error_to_code_one_word", "disabled_holds",
          "lane_reset_holds_code"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_loop_filter", "tb_loop_filter"))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail
