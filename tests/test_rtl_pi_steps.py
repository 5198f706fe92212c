"""Multi-code loads through the loop filter's walk and pi_control, rtl/tb/tb_pi_steps.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["every_step_taken"] + [f"{kind}_{side}" for kind in
                                 ("thermometer", "edges", "signs", "step", "between", "settled")
                                 for side in "de"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_pi_steps", "tb_pi_steps"))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail


def test_partial_words_checked(bench):
    # a four-code step alone gives 14 partial words, so thousands are expected
    assert bench.values["subsets_checked"] > 5000
