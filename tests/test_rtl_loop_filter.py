"""Loop filter gains, saturation, slew, clamp, loads and presets from rtl/tb/tb_loop_filter.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["phase_gain_3", "phase_gain_4", "phase_gain_5", "phase_gain_6", "phase_gain_clamped",
          "freq_gain_0", "freq_gain_1", "freq_gain_2", "freq_gain_3", "late_wraps_down",
          "freq_saturates", "accumulator_wraps", "slew_one_code_a_word", "short_way_round",
          "half_turn_steps_down", "error_to_code_one_word", "disabled_holds",
          "lane_reset_holds_code", "freq_gain_ssc_4", "freq_gain_ssc_5", "freq_gain_ssc_6",
          "freq_gain_ssc_7", "freq_gain_clamped", "freq_saturates_ssc", "freq_limit_follows_mode",
          "slew_four_codes_ssc", "slew_four_codes_down_ssc", "quadrant_stops",
          "clamp_half_turn_ahead", "clamp_half_turn_behind", "clamp_fixed_mode", "load_and_walk",
          "load_saturates", "preset_ssc", "walk_every_pair"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_loop_filter", "tb_loop_filter"))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail
