# Records, sent bits, eye dumps and sample logs of model runs: round trips and broken files

import numpy as np
import pytest

from flexreach import model

PARAMS = model.ROOT / "tests/cases/model_single_tap.params"

RECORD = """# lane_top record of the lane model closed around cdr_logic
run run_ns 28000.000
run trace long
columns time_ps data code_d code_e freq state cal cal_flag trim_de trim_do trim_ee trim_eo trim_ctle boost checker_lock checker_errors status pi_d_code
event 0.000 cfg_rst_n 0
event 10000.000 cfg_rst_n 1
event 100000.000 rst_n 1
word 101250.000 a5f3 16 32 -12 2 0 0 30 33 29 35 32 6 0 0 0002 16
event 102000.000 write 0 0
word 102500.000 00ff 17 33 -630 3 0 1 30 33 29 35 27 0 1 2 1013 -1
end 103000.000
"""


def write(tmp_path, text, name="record.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_record_fields(tmp_path):
    record = model.read_record(write(tmp_path, RECORD))
    assert record.run == {"run_ns": "28000.000", "trace": "long"}
    assert record.releases() == [100000.0]
    assert record.end_ps == 103000.0
    words = record.words
    assert list(words["data"]) == [0xA5F3, 0x00FF]
    assert list(words["freq"]) == [-12, -630]
    assert list(words["code_e"]) == [32, 33]
    assert list(words["boost"]) == [6, 0]
    assert list(words["trim_ctle"]) == [32, 27]
    assert list(words["cal_flag"]) == [0, 1]
    assert list(words["checker_errors"]) == [0, 2]
    assert list(words["status"]) == [0x0002, 0x1013]
    assert list(words["pi_d_code"]) == [16, -1]
    assert [event.what for event in record.events] == ["cfg_rst_n", "cfg_rst_n", "rst_n", "write"]
    assert record.events[3].values == (0, 0)


def test_record_round_trip(tmp_path):
    record = model.read_record(write(tmp_path, RECORD))
    model.write_record(tmp_path / "again.txt", record)
    again = model.read_record(tmp_path / "again.txt")
    assert np.array_equal(again.words, record.words)
    assert again.events == record.events and again.end_ps == record.end_ps


BROKEN = {
    "no_end": lambda text: text.replace("end 103000.000\n", ""),
    "bad_hex": lambda text: text.replace("a5f3", "a5g3"),
    "short_word": lambda text: text.replace(" 6 0 0 0002 16\n", " 6 0 0002 16\n"),
    "no_code": lambda text: text.replace(" 0002 16\n", " 0002\n"),
    "bad_code": lambda text: text.replace(" 1013 -1\n", " 1013 -x\n"),
    "bad_number": lambda text: text.replace("-630", "-6x0"),
    "unknown_line": lambda text: text.replace("event 0.000", "evnt 0.000"),
    "no_columns": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("columns")),
    "wrong_columns": lambda text: text.replace("boost checker_lock", "checker_lock boost"),
    "no_comment": lambda text: text.split("\n", 1)[1],
    "falling_time": lambda text: text.replace("word 102500.000", "word 101000.000"),
    "after_end": lambda text: text + "word 103500.000 00ff 17 33 -630 3 0 1 30 33 29 35 27 0 1 2 1013 -1\n",
    "bad_status": lambda text: text.replace(" 1013", " 10z3"),
    "no_word": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("word")) + "\n",
    "empty": lambda text: "",
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_record_raises(tmp_path, name):
    with pytest.raises(model.RecordError):
        model.read_record(write(tmp_path, BROKEN[name](RECORD)))


def test_missing_record_raises(tmp_path):
    with pytest.raises(model.RecordError):
        model.read_record(tmp_path / "none.txt")


# 68 bits of a far end that slows down: 78.125 ps a bit up to bit 64, then 78.2 ps
SENT = ("# rx_model sent bits\nsent prbs7 1500.000000 78.101569 300.000000\ntime 0 1500.000000\n" + "01" * 32
        + "\ntime 64 6500.000000\n0110\ntime 68 6812.800000\nend 68\n")


def test_sent_bits(tmp_path):
    sent = model.read_sent(write(tmp_path, SENT, "sent.txt"))
    assert sent.pattern == "prbs7" and sent.ppm == 300.0 and sent.ui_far_ps == 78.101569
    assert sent.bits.size == 68 and list(sent.bits[:4]) == [0, 1, 0, 1] and list(sent.bits[-4:]) == [0, 1, 1, 0]
    assert list(sent.time_index) == [0, 64, 68]
    assert sent.bit_start_ps([0, 32, 64, 66, 70]) == pytest.approx([1500.0, 4000.0, 6500.0, 6656.4, 6969.2])
    assert sent.bit_start_ps(-2) == pytest.approx(1343.75)
    assert list(sent.newest_bit([1499.9, 1500.0, 4000.0, 4078.0, 6656.5, 7000.0])) == [-1, 0, 32, 32, 66, 70]


def test_sent_round_trip_keeps_the_times(tmp_path):
    sent = model.read_sent(write(tmp_path, SENT, "sent.txt"))
    model.write_sent(tmp_path / "again.txt", sent)
    again = model.read_sent(tmp_path / "again.txt")
    assert np.array_equal(again.bits, sent.bits)
    assert np.array_equal(again.time_index, sent.time_index) and np.allclose(again.time_ps, sent.time_ps, atol=1e-6)


def test_sent_without_times_is_written_at_its_constant_rate(tmp_path):
    bits = np.random.default_rng(3).integers(0, 2, 200).astype(np.uint8)
    model.write_sent(tmp_path / "sent.txt", model.Sent("prbs31", 1500.0, 78.125, 0.0, bits))
    sent = model.read_sent(tmp_path / "sent.txt")
    assert list(sent.time_index) == [0, 64, 128, 192, 200]
    assert sent.bit_start_ps([10, 199]) == pytest.approx([2281.25, 17046.875])
    assert list(sent.newest_bit([2281.25, 2281.2])) == [10, 9]


@pytest.mark.parametrize("text", [SENT.replace("end 68", "end 67"), SENT.replace("0110\n", "0120\n"),
                                  SENT.replace("end 68\n", ""), SENT.replace("prbs7", "prbs9"),
                                  SENT.replace("78.101569", "-1"),
                                  SENT.replace("time 64 6500.000000\n", ""),
                                  SENT.replace("time 68 6812.800000\n", ""),
                                  SENT.replace("6500.000000", "65OO.000000"),
                                  SENT.replace("time 64 6500.000000", "time 60 6500.000000"),
                                  SENT.replace("time 64 6500.000000", "time 64"),
                                  SENT.replace("6812.800000", "6400.000000"),
                                  SENT.replace("time 0 1500.000000", "time 0 1501.000000")])
def test_broken_sent_bits_raise(tmp_path, text):
    with pytest.raises(model.RecordError):
        model.read_sent(write(tmp_path, text, "sent.txt"))


EYE = "# rx_model eye dump\neye long 6 10000.000000 1 3 78.125000000 1500.000000 prbs7 0.000000\n0.1\n-0.1\n0.05\n"


def test_eye_file(tmp_path):
    eye = model.read_eye(write(tmp_path, EYE, "eye.txt"))
    assert eye.trace == "long" and eye.boost == 6
    assert np.allclose(eye.times, [10e-9, 10.001e-9, 10.002e-9])
    assert list(eye.volts) == [0.1, -0.1, 0.05]
    assert eye.ui_far == pytest.approx(78.125e-12) and eye.start == pytest.approx(1.5e-9)
    with pytest.raises(model.RecordError):
        model.read_eye(write(tmp_path, EYE + "0.2\n", "long.txt"))
    with pytest.raises(model.RecordError):
        model.read_eye(write(tmp_path, EYE.replace("0.05", "nan"), "nan.txt"))


def test_sample_log(tmp_path):
    text = "de 3 528.0625 528.1 16 -1 100.0 1.5 0.2 1\neo 3 645.3 645.2 32 0 -100.0 0.0 -0.7 0\n"
    samples = model.read_samples(write(tmp_path, text, "samples.txt"))
    assert list(samples["stream"]) == ["de", "eo"] and list(samples["turns"]) == [-1, 0]
    with pytest.raises(model.RecordError):
        model.read_samples(write(tmp_path, text.replace("eo", "ex"), "bad.txt"))


def test_scenario_plusargs(tmp_path):
    scenario = model.Scenario(params=PARAMS, trace="short", ppm=-300, writes=[("mode", 0, 50), (4, 1, 60)],
                              rst_pulses=[(12000, 5)])
    arguments = scenario.plusargs("r.txt", "s.txt")
    address = model.register_addresses()["mode"]
    assert arguments["write0"] == f"{address},0,50"
    assert arguments["write1"] == "4,1,60"
    assert arguments["rst_pulse0"] == "12000,5"
    assert arguments["trace"] == "short" and arguments["ppm"] == "-300"
    with pytest.raises(ValueError):
        model.Scenario(params=PARAMS, writes=[("nonsense", 1, 5)]).plusargs("r", "s")
    with pytest.raises(ValueError, match="'medium' is not in .*, which carries long, short"):
        model.Scenario(params=PARAMS, trace="medium").plusargs("r", "s")
    with pytest.raises(ValueError, match="does not exist"):
        model.Scenario(params=tmp_path / "none.params").plusargs("r", "s")


def test_scenario_takes_any_trace_of_its_parameter_file(tmp_path):
    params = tmp_path / "three.params"
    text = PARAMS.read_text()
    third = [line.replace(" long 6 ", " user_200 7 ") for line in text.splitlines()
             if line.startswith(("pulse long 6 ", "dc long 6 "))]
    params.write_text(text + "\n".join(third) + "\n")
    assert model.parameter_traces(params) == ["long", "short", "user_200"]
    assert model.Scenario(params=params, trace="user_200").plusargs("r", "s")["trace"] == "user_200"
    with pytest.raises(ValueError, match="'user_300' is not in"):
        model.Scenario(params=params, trace="user_300").plusargs("r", "s")


def test_missing_tools_raise(monkeypatch, tmp_path):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError):
        model.build(tmp_path, top="open_loop_tb", sources=[])


# scenario plusargs

def test_max_step_follows_the_control_writes():
    control = model.register_addresses()["control"]
    cases = (([], 1), ([("mode", 0, 50.0)], 1), ([("control", 1, 50.0)], 4), ([("control", 2, 50.0)], 4),
             ([("control", 4, 50.0)], 1), ([(control, 3, 50.0)], 4), ([(control - 1, 3, 50.0)], 1),
             ([("mode", 0, 50.0), ("control", 0x101, 60.0)], 4))
    for writes, step in cases:
        scenario = model.Scenario(params=PARAMS, writes=writes)
        assert scenario.plusargs("r", "s")["max_step"] == step, writes
    assert model.Scenario(params=PARAMS, writes=[("control", 1, 50.0)], max_step=2).plusargs("r", "s")["max_step"] == 2


def test_sweep_plusargs():
    plain = model.Scenario(params=PARAMS).plusargs("r", "s")
    assert not {"ssc_khz", "ssc_ppm", "ssc_start", "far_phase_ui"} & set(plain)
    swept = model.Scenario(params=PARAMS, ssc_khz=33, ssc_start=0.125, far_phase_ui=0.75).plusargs("r", "s")
    assert (swept["ssc_khz"], swept["ssc_ppm"], swept["ssc_start"], swept["far_phase_ui"]) == ("33", "-5000", "0.125",
                                                                                                "0.75")
    for settings in ({"ssc_khz": 33, "ssc_start": 1.0}, {"ssc_khz": -1}, {"max_step": 0}, {"max_step": 17}):
        with pytest.raises(ValueError):
            model.Scenario(params=PARAMS, **settings).plusargs("r", "s")
