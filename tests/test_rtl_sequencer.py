"""Wake-up sequence against the sampler stand-in, rtl/tb/tb_sequencer.sv (Icarus)."""

import pytest

from flexreach import rtl

CHECKS = ["calibrate_after_release", "calibration_under_2us", "trims_inside", "no_flag_inside",
          "acquisition_gains", "acquisition_time", "tracking_gains", "no_track_timeout_locked",
          "mode_write_acquires", "mode_write_reacquire_time", "trims_kept", "trims_beyond",
          "flags_beyond", "acquire_timeout_flag", "track_timeout_flag", "end_code_inside_no_flag",
          "mode_write_restarts_acquisition", "nearest_above_flip", "ctle_search", "ctle_search_negative",
          "ctle_beyond", "ctle_beyond_negative", "common_offset_beyond_samplers", "ctle_timeout",
          "calibration_timeout", "cal_only_while_calibrating", "samplers_held_during_ctle_search"]


@pytest.fixture(scope="module")
def bench():
    return rtl.parse_bench(rtl.simulate("tb_sequencer", "tb_sequencer",
                                        helpers=["sampler_standin"]))


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail


def test_calibration_time(bench):
    # A word for the start pulse. The CTLE search: 64 words of settling, the first 2-word read, 7
    # reads of 8 settling and 2 counted words, the two codes either side of the flip with 8
    # settling and 32 counted words each. Two words for its done flag to start the samplers. Their
    # search: 64 words of settling, the first 8-word read, 7 reads of 8 settling and 8 counted
    # words, the two codes with 8 settling and 128 counted words each. A word to leave.
    ctle = 64 + 2 + 7 * (8 + 2) + 2 * (8 + 32)
    samplers = 64 + 8 + 7 * 16 + 2 * (8 + 128)
    assert bench.values["calibration_words"] == 1 + ctle + 2 + samplers + 1


def test_acquisition_time(bench):
    # the 8 words before the loop starts, then acq_time = 100
    assert bench.values["acquisition_words"] == 108
