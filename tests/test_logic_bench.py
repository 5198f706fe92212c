# Helpers of the logic bench: the code range of a warm walk, the circular mean, the nearest trims and
# the grouping of unit testbench checks

import importlib.util
from pathlib import Path

import pytest

from flexreach import rtl

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent.parent / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# between

def test_between_upwards():
    assert [logic.between(0, 30, code) for code in (0, 4, 30, 31, 63)] == [True, True, True, False, False]


def test_between_downwards_through_zero():
    # 0 to 40 is 24 codes down through 63
    assert [logic.between(0, 40, code) for code in (0, 63, 48, 40, 39, 1)] == [True, True, True, True, False, False]


def test_between_both_orders():
    assert logic.between(30, 8, 20) and logic.between(8, 30, 20)
    assert not logic.between(30, 8, 31) and not logic.between(8, 30, 7)


def test_between_rejects_no_code():
    assert not logic.between(0, 8, -1)


# circular mean

def test_circular_mean_across_the_wrap():
    mean = logic.circular_mean([63, 1])
    assert min(mean, 64 - mean) == pytest.approx(0.0, abs=1e-9)
    assert logic.circular_mean([62, 63, 63]) == pytest.approx(62.67, abs=0.01)


def test_circular_mean_plain():
    assert logic.circular_mean([30, 32]) == pytest.approx(31.0)


# nearest trims

PARAMS = "\n".join([f"offset {name} {offset}" for name, offset in
                    (("de", -7.88), ("do", 22.88), ("ee", -28.12), ("eo", 5.62))]
                   + [f"trim_step {name} 1.6" for name in ("de", "do", "ee", "eo")])


def test_expected_trims_round_to_the_nearest_code():
    # 32 - offset / step: 36.93, 17.70, 49.58, 28.49
    assert logic.expected_trims(PARAMS) == {"de": 37, "do": 18, "ee": 50, "eo": 28}


def test_expected_trims_clip_at_the_ends():
    text = PARAMS.replace("offset de -7.88", "offset de -80").replace("offset do 22.88", "offset do 80")
    assert logic.expected_trims(text)["de"] == 63 and logic.expected_trims(text)["do"] == 0


def test_expected_trims_need_every_line():
    with pytest.raises(ValueError):
        logic.expected_trims(PARAMS.replace("trim_step eo 1.6", ""))


# unit testbench groups

@pytest.fixture
def fake_bench(monkeypatch):
    def install(text):
        logic.unit_bench.cache_clear()
        monkeypatch.setattr(logic.rtl, "simulate", lambda *arguments, **keywords: text)
    yield install
    logic.unit_bench.cache_clear()


def test_unit_checks_pass(fake_bench):
    fake_bench("pass one\npass two\ndone\n")
    assert logic.unit_checks("tb_fake", ["one", "two"])[0]


def test_unit_checks_failed_or_missing(fake_bench):
    fake_bench("pass one\nfail two code 3\ndone\n")
    passed, detail = logic.unit_checks("tb_fake", ["one", "two"])
    assert not passed and "code 3" in detail
    passed, detail = logic.unit_checks("tb_fake", ["one", "three"])
    assert not passed and "three" in detail


def test_unit_checks_garbled_output(fake_bench):
    fake_bench("pass one\n")
    assert not logic.unit_checks("tb_fake", ["one"])[0]


def test_unit_checks_name_real_checks():
    # every check that a unit case asks for is printed by its testbench
    for testbench, names, helpers in logic.UNIT_CASES.values():
        bench = rtl.parse_bench(rtl.simulate(testbench, testbench, helpers=helpers))
        assert set(names) <= set(bench.checks), testbench
