"""Register block from rtl/tb/tb_registers.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["reset_values", "write_read_back", "boost_follows_mode", "boost_follows_field",
          "status_read_back", "control_read_back", "ssc_change_strobe", "status_read_only",
          "reset_restores"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_registers", "tb_registers"))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail
