"""cdr_logic as a whole: the top-level bench in Icarus and Verilator, the reset test, and the
runner and parsers of flexreach/rtl.py."""

import shutil

import pytest

from flexreach import rtl

CHECKS = ["registers_written_in_reset", "short_boost_in_reset", "calibration_starts",
          "calibration_under_2us", "trims", "cal_flag_beyond_range", "latency",
          "early_raises_code", "late_lowers_code", "lane_reset_keeps_code",
          "mode_write_while_tracking", "tracking_again", "data_order", "checker_locks",
          "status_tracking_locked", "inverted_no_lock", "short_boost_from_first_word",
          "pi_follows_code"]

# From the capture of the older half of a word: 937.5 ps to the word register, a word to
# code_d, half a word to the steering lines.
CODE_LATENCY_PS = 937.5 + 1250.0
LINE_LATENCY_PS = CODE_LATENCY_PS + 625.0

# a deliberate test bug: the frequency register loses its reset
UNRESET_FREQ = ("    if (!rst_n) freq <= '0;\n    else if (load)",
                "    if (load)")


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def bench(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    text = rtl.simulate("tb_cdr_logic", "tb_cdr_logic", request.param, folder,
                        helpers=["sampler_standin"])
    return rtl.parse_bench(text)


def test_checks_printed(bench):
    assert sorted(bench.checks) == sorted(CHECKS)


@pytest.mark.parametrize("name", CHECKS)
def test_check(bench, name):
    passed, detail = bench.checks[name]
    assert passed, detail


def test_latency(bench):
    assert bench.values["latency_ps"] == CODE_LATENCY_PS
    assert bench.values["latency_pi_ps"] == LINE_LATENCY_PS
    assert LINE_LATENCY_PS <= 4 * 1250.0


def test_calibration_time(bench):
    assert 200.0 < bench.values["calibration_ns"] < 2000.0


# reset test

def test_no_unknown_output_after_reset():
    assert rtl.reset_x_outputs() == 0


def test_reset_test_counts_an_unreset_register(tmp_path):
    shutil.copytree(rtl.ROOT / "rtl", tmp_path / "rtl")
    path = tmp_path / "rtl/loop_filter.sv"
    text = path.read_text()
    assert UNRESET_FREQ[0] in text
    path.write_text(text.replace(*UNRESET_FREQ))
    # the 16 bits of freq, and once the loop runs the codes and interpolator lines it steers
    assert rtl.reset_x_outputs(root=tmp_path) == 62


def test_parse_x_outputs():
    assert rtl.parse_x_outputs("x_outputs = 7\nreset_test.sv:60: $finish called at 9 (1fs)\n") == 7


@pytest.mark.parametrize("text", ["", "x_outputs = \n", "x_outputs = 3\nx_outputs = 3\n",
                                  "x_outputs = 0\nwarning: something\n", "x outputs = 0\n"])
def test_parse_x_outputs_rejects(text):
    with pytest.raises(RuntimeError):
        rtl.parse_x_outputs(text)


# runner and bench parser

def test_parse_bench():
    result = rtl.parse_bench("pass one\nfail two code 3\nvalue delay_ps 2187.5\ndone\n")
    assert result.checks == {"one": (True, ""), "two": (False, "code 3")}
    assert result.values == {"delay_ps": 2187.5}
    assert result.failures() == {"two": "code 3"}


@pytest.mark.parametrize("text", ["pass one\n", "pass one\ndone\npass two\n",
                                  "pass one\npass one\ndone\n", "pass one\nERROR: x\ndone\n",
                                  "value a 1\nvalue a 2\ndone\n", "value a 1.2.3\ndone\n"])
def test_parse_bench_rejects(text):
    with pytest.raises(RuntimeError):
        rtl.parse_bench(text)


def test_parse_bench_extra_lines():
    result = rtl.parse_bench("code 1 2\ndone\n", extra=r"^code \d+ \d+$")
    assert result.lines == ["code 1 2"]


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_missing_tools_raise(monkeypatch, simulator):
    monkeypatch.setattr(rtl.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        rtl.simulate("tb_registers", "tb_registers", simulator)


def test_missing_tools_raise_in_reset_test(monkeypatch):
    monkeypatch.setattr(rtl.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        rtl.reset_x_outputs()


def test_build_error_raises(tmp_path):
    shutil.copytree(rtl.ROOT / "rtl", tmp_path / "rtl")
    path = tmp_path / "rtl/registers.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError):
        rtl.reset_x_outputs(root=tmp_path)


def test_unknown_simulator():
    with pytest.raises(ValueError):
        rtl.simulate("tb_registers", "tb_registers", "xcelium")
