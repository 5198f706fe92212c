# Records, sent bits, eye dumps and sample logs of model runs: round trips and broken files

import numpy as np
import pytest

from flexreach import model

RECORD = """# lane_top record of the lane model closed around cdr_logic
run run_ns 28000.000
run trace long
columns time_ps data code_d code_e freq state cal cal_flag trim_de trim_do trim_ee trim_eo boost checker_lock checker_errors status
event 0.000 cfg_rst_n 0
event 10000.000 cfg_rst_n 1
event 100000.000 rst_n 1
word 101250.000 a5f3 16 32 -12 2 0 0 30 33 29 35 6 0 0 0002
event 102000.000 write 0 0
word 102500.000 00ff 17 33 -630 3 0 1 30 33 29 35 0 1 2 1013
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
    assert list(words["cal_flag"]) == [0, 1]
    assert list(words["checker_errors"]) == [0, 2]
    assert list(words["status"]) == [0x0002, 0x1013]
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
    "short_word": lambda text: text.replace(" 6 0 0 0002\n", " 6 0 0002\n"),
    "bad_number": lambda text: text.replace("-630", "-6x0"),
    "unknown_line": lambda text: text.replace("event 0.000", "evnt 0.000"),
    "no_columns": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("columns")),
    "wrong_columns": lambda text: text.replace("boost checker_lock", "checker_lock boost"),
    "no_comment": lambda text: text.split("\n", 1)[1],
    "falling_time": lambda text: text.replace("word 102500.000", "word 101000.000"),
    "after_end": lambda text: text + "word 103500.000 00ff 17 33 -630 3 0 1 30 33 29 35 0 1 2 1013\n",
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


SENT = "# rx_model sent bits\nsent prbs7 1500.000000 78.101569 300.000000\n" + "01" * 32 + "\n0110\nend 68\n"


def test_sent_bits(tmp_path):
    sent = model.read_sent(write(tmp_path, SENT, "sent.txt"))
    assert sent.pattern == "prbs7" and sent.ppm == 300.0 and sent.ui_far_ps == 78.101569
    assert sent.bits.size == 68 and list(sent.bits[:4]) == [0, 1, 0, 1] and list(sent.bits[-4:]) == [0, 1, 1, 0]
    model.write_sent(tmp_path / "again.txt", sent)
    assert np.array_equal(model.read_sent(tmp_path / "again.txt").bits, sent.bits)


@pytest.mark.parametrize("text", [SENT.replace("end 68", "end 67"), SENT.replace("0110\n", "0120\n"),
                                  SENT.replace("end 68\n", ""), SENT.replace("prbs7", "prbs9"),
                                  SENT.replace("78.101569", "-1")])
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
    scenario = model.Scenario(params="p.params", trace="short", ppm=-300, writes=[("mode", 0, 50), (4, 1, 60)],
                              rst_pulses=[(12000, 5)])
    arguments = scenario.plusargs("r.txt", "s.txt")
    address = model.register_addresses()["mode"]
    assert arguments["write0"] == f"{address},0,50"
    assert arguments["write1"] == "4,1,60"
    assert arguments["rst_pulse0"] == "12000,5"
    assert arguments["trace"] == "short" and arguments["ppm"] == "-300"
    with pytest.raises(ValueError):
        model.Scenario(params="p", writes=[("nonsense", 1, 5)]).plusargs("r", "s")
    with pytest.raises(ValueError):
        model.Scenario(params="p", trace="medium").plusargs("r", "s")


def test_missing_tools_raise(monkeypatch, tmp_path):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError):
        model.build(tmp_path, top="open_loop_tb", sources=[])
