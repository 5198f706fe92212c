# Helpers of the logic bench: the code range of a warm walk, the circular mean, the nearest trims, the
# CTLE's code and residuals, and the grouping of unit testbench checks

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


def test_expected_trims_follow_the_ctle():
    # the CTLE's output 3.2 mV up moves every nearest code two codes up, and 3.2 mV down two down
    assert logic.expected_trims(PARAMS, 3.2) == {"de": 39, "do": 20, "ee": 52, "eo": 30}
    assert logic.expected_trims(PARAMS, -3.2) == {"de": 35, "do": 16, "ee": 48, "eo": 26}


def test_compare_resolution_at_the_model_noise():
    # 3 sigma sqrt(pi / 1024): 0.707 mV at the characterised 4.256 mV, 0.166 mV at 1 mV
    assert logic.compare_resolution(PARAMS + "\nnoise_mv 4.256") == pytest.approx(0.7072, abs=1e-4)
    assert logic.compare_resolution(PARAMS + "\nnoise_mv 1.0") == pytest.approx(0.1661, abs=1e-4)
    with pytest.raises(ValueError):
        logic.compare_resolution(PARAMS)


def test_allowed_trims_exact_unless_too_close_to_tell():
    # thresholds at 36.93, 17.70, 49.58 and 28.49 codes: at 1 mV only eo's two codes lie within
    # 0.166 mV of each other (0.78 and 0.82 mV), at 4.256 mV every sampler but de's
    quiet = logic.allowed_trims(PARAMS + "\nnoise_mv 1.0")
    assert quiet == {"de": {37}, "do": {18}, "ee": {50}, "eo": {28, 29}}
    noisy = logic.allowed_trims(PARAMS + "\nnoise_mv 4.256")
    assert noisy == {"de": {37}, "do": {17, 18}, "ee": {49, 50}, "eo": {28, 29}}
    # the CTLE's output 3.2 mV up moves every code two up
    assert logic.allowed_trims(PARAMS + "\nnoise_mv 1.0", 3.2)["de"] == {39}


# the CTLE

CTLE = "\n".join([f"offset {name} 0" for name in ("de", "do", "ee", "eo")]
                 + [f"trim_step {name} 1.5" for name in ("de", "do", "ee", "eo")]
                 + ["ctle_trim_step 3.0", "noise_mv 1.0"])


def test_ctle_shift_from_the_file():
    assert logic.ctle_shift(CTLE, 36) == pytest.approx(12.0)
    assert logic.ctle_shift(CTLE, 28, 5.0) == pytest.approx(-7.0)


def test_ctle_shift_needs_its_step():
    for text in (CTLE.replace("ctle_trim_step 3.0", ""), CTLE.replace("ctle_trim_step 3.0", "ctle_trim_step 3.x"),
                 CTLE + "\nctle_trim_step 3.0"):
        with pytest.raises(ValueError):
            logic.ctle_shift(text, 32)


def test_expected_ctle_both_ways():
    # +40 mV crosses zero between codes 18 (-2 mV) and 19 (+1 mV), -40 mV between 45 (-1) and 46 (+2)
    assert logic.expected_ctle(CTLE, 40.0) == 19
    assert logic.expected_ctle(CTLE, -40.0) == 45
    assert logic.expected_ctle(CTLE) == 32


def test_allowed_ctle_codes():
    # a single crossing allows the nearest code alone, a plateau between +-8 mV every code on it
    assert logic.allowed_ctle(CTLE, 40.0) == {19}
    spread = CTLE.replace("offset de 0", "offset de -20").replace("offset do 0", "offset do -8")
    spread = spread.replace("offset ee 0", "offset ee 8").replace("offset eo 0", "offset eo 20")
    assert logic.allowed_ctle(spread) == {30, 31, 32, 33, 34}
    assert logic.ctle_ones(spread, 32) == pytest.approx(0.5)


def test_residuals_after_trim():
    trims = {"de": 32, "do": 34, "ee": 30, "eo": 40}
    left = logic.residuals(CTLE, 2.0, trims)
    assert left == pytest.approx({"de": 2.0, "do": -1.0, "ee": 5.0, "eo": -10.0})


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
