# Control lines of the transistor lane deck, each behind a driver's resistance

import importlib.util
import re
import sys
from pathlib import Path

from flexreach import front_end

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
spec = importlib.util.spec_from_file_location("lane_bench", Path(__file__).resolve().parent.parent / "benches/lane.py")
lane_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_bench)


def test_each_source_moves_behind_its_resistor():
    assert lane_bench.driven("Vcal cal 0 {vdd*0}\nVpi_d3 pi_d3 0 {vdd*1}") == (
        "Vcal cal_drive 0 {vdd*0}\nRcal cal_drive cal 1000\n"
        "Vpi_d3 pi_d3_drive 0 {vdd*1}\nRpi_d3 pi_d3_drive pi_d3 1000")


def test_other_lines_stay():
    text = "* trims\nRload a b 50\nXlane pad_p pad_n"
    assert lane_bench.driven(text) == text


def test_no_control_source_left_on_a_gate_net():
    sources = "\n".join([front_end.statics(6, 0, {"de": 32, "do": 32, "ee": 31, "eo": 31}),
                         front_end.levels("pi_d", 0x2ffff, 18), front_end.levels("pi_e", 0x10000, 18)])
    driven = lane_bench.driven(sources)
    voltages = re.findall(r"^V\S+ (\S+) 0 ", driven, re.MULTILINE)
    assert len(voltages) == 70
    assert all(node.endswith("_drive") for node in voltages)
    assert len(re.findall(r"^R\S+ \S+_drive \S+ 1000$", driven, re.MULTILINE)) == 70
