# The logic built for d_cosim and run in ngspice: a warm start through the bridges

import subprocess

import numpy as np
import pytest

from flexreach import cosim, lane, model

WORD = 16 * lane.UI


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("cosim") / "build")


def test_build_gives_the_wrapper_ports(build):
    _, inputs, outputs = build
    assert {name for name, _, _ in inputs} == set(cosim.LANE_INPUTS + cosim.CONTROLS)
    assert {name for name, _, _ in outputs} == set(cosim.DRIVEN + cosim.WATCHED)
    # Verilator puts the 16-bit write data after every narrower input
    assert inputs[-1][0] == "reg_wdata"


def test_warm_start_lands_through_the_bridges(build, tmp_path):
    library, inputs, outputs = build
    # trims 31/33 and 30/34, CTLE trim 27, frequency register -600, then warm with warm_phase 6
    addresses = model.register_addresses()
    writes = [(addresses["warm_trim_data"], 31 | 33 << 8), (addresses["warm_trim_edge"], 30 | 34 << 8),
              (addresses["prbs"], 27 << 8), (addresses["warm_freq"], -600 & 0xFFFF),
              (addresses["control"], 0b10 | 6 << 8)]
    levels = cosim.schedule(0.4e-9, writes, 4e-9, 1.5e-9, 12e-9)
    watched = cosim.watched_nets(outputs)
    trims = [f"trim_{stream}{bit}" for stream in ("de", "do", "ee", "eo", "ctle") for bit in range(6)]
    pins = [f"pi_{side}{bit}" for side in "de" for bit in range(18)] + trims + ["boost0", "boost1", "boost2", "cal"]
    shown = [net for nets in watched.values() for net in nets] + trims
    deck = "\n".join([
        "* logic through d_cosim, ideal ck1g6 and quiet samplers",
        ".param vdd=0.7",
        "Vck ck1g6 0 PULSE(0 0.7 0.7n 20p 20p 292.5p 625p)",
        *[f"Vq_{stream}{bit} q_{stream}{bit} 0 0" for stream in ("de", "do", "ee", "eo") for bit in range(4)],
        cosim.control_sources(levels),
        cosim.logic_block(library, inputs, outputs),
        *[f"Cpin_{pin} {pin} 0 1f" for pin in pins],
        ".tran 2p 24n",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata logic.txt " + " ".join(f"v({net})" for net in shown),
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "logic.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "logic.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(tmp_path / "logic.txt")
    time = data[:, 0]
    column = {net: data[:, 1 + index] for index, net in enumerate(shown)}
    ticks, codes, states, _ = lane.watched_words(time, column[watched["word_clk"][0]],
                                                 [column[net] for net in watched["code_d"]],
                                                 [column[net] for net in watched["state"]],
                                                 column[watched["checker_lock"][0]], 0.35)
    # held in reset, then the warm walk (state 4), then tracking from the loaded phase
    assert set(states[ticks < 12e-9]) == {0}
    assert 4 in states and states[-1] == 3
    tracking = np.nonzero(states == 3)[0]
    assert codes[tracking[0]] == 6
    assert np.all(np.diff(codes[ticks > 12e-9]) <= 4)
    # with no data the loaded frequency register alone moves the code, downwards for a negative value
    assert np.all(np.diff(codes[tracking]) <= 0) and codes[-1] < 6
    end = -1
    for stream, value in (("de", 31), ("do", 33), ("ee", 30), ("eo", 34), ("ctle", 27)):
        read = sum(int(column[f"trim_{stream}{bit}"][end] > 0.35) << bit for bit in range(6))
        assert read == value, stream
