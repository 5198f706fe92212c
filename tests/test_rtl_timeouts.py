"""Sequencer time-outs forced short, relock, spread-spectrum gains and the warm start's states,
from rtl/tb/tb_timeouts.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["cal_timeout_acquires", "cal_timeout_keeps_codes", "acq_timeout_near_limit",
          "acq_inside_no_flag", "acq_timeout_ssc", "track_timeout_flag_only", "relock_off",
          "relock_on", "relock_needs_lock", "relock_count_saturates", "ssc_gains",
          "ssc_change_acquires", "fixed_gains", "warm_order"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_timeouts", "tb_timeouts", helpers=["sampler_standin"]))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail
