"""Channel models in ngspice: loss, delay, pulse response and freshness of the generated files."""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flexreach.spice import read_wrdata, run  # noqa: E402

loader = importlib.util.spec_from_file_location("channel_generator", ROOT / "channels/generate.py")
generate = importlib.util.module_from_spec(loader)
loader.loader.exec_module(generate)

UI = 78.125e-12
EDGE = 15e-12
PULSE_START = 20e-12
STEP = 10e6
TOP = 100e9

# 5 ps of delay alone gives about 1 % RMS on the long trace
PEAK_TOLERANCE = 0.01
RMS_TOLERANCE = 0.005

LOSS = {"short": 4.0, "long": 16.0}


def bench(name, analysis, probe):
    return f"""channel {name} {analysis.split()[0]}
.include {ROOT / 'channels' / (name + '.sp')}
Vp sp 0 dc 0 {probe[0]}
Vn sn 0 dc 0 {probe[1]}
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn channel_{name}
Rlp outp 0 50
Rln outn 0 50
{analysis}
.control
run
{probe[2]}
.endc
.end
"""


def pulse_spectrum(freq):
    """One-UI trapezoid of 1 V, 50 % crossings UI apart."""
    centre = PULSE_START + EDGE / 2 + UI / 2
    return UI * np.sinc(freq * UI) * np.sinc(freq * EDGE) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, response):
    """Far-end differential pulse for a 1 V launch, 50 ohm both ends (half of S21)."""
    points = 2 * (len(freq) - 1)
    wave = np.fft.irfft(response * pulse_spectrum(freq) / 2, points) * points * STEP
    return np.arange(points) / (points * STEP), wave


def pulse_error(reference, other):
    peak = reference.max()
    return abs(other.max() / peak - 1), math.sqrt(np.mean((other - reference) ** 2)) / peak


@pytest.fixture(scope="module", params=["short", "long"])
def channel(request, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    name = request.param
    folder = tmp_path_factory.mktemp(name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    points = round(TOP / STEP) + 1
    probe = ("ac 1", "ac 1 180",
             "let h = v(outp) - v(outn)\nlet hr = real(h)\nlet hi = imag(h)\nwrdata ac.txt hr hi")
    run(bench(name, f".ac lin {points} 0 {TOP:g}", probe), folder, "ac")
    freq, columns = read_wrdata(folder / "ac.txt", 2)
    response = columns[:, 0] + 1j * columns[:, 1]
    assert len(freq) == points and abs(freq[1] - STEP) < 1

    stop = generate.CHANNELS[name]["length"] * math.sqrt(generate.DK) / generate.LIGHT + 2e-9
    pulse = f"pulse(0 {{v}} {PULSE_START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 1u)"
    probe = (pulse.format(v=0.5), pulse.format(v=-0.5),
             "let y = v(outp) - v(outn)\nwrdata tran.txt y")
    run(bench(name, f".tran 0.5p {stop:g} 0 0.5p", probe), folder, "tran")
    time, wave = read_wrdata(folder / "tran.txt", 1)
    assert time[-1] >= stop * 0.999
    return {"name": name, "freq": freq, "s21": response, "time": time, "wave": wave[:, 0], "stop": stop}


def at(channel, frequency):
    return channel["s21"][round(frequency / STEP)]


def test_loss_at_6g4(channel):
    loss = -20 * math.log10(abs(at(channel, 6.4e9)))
    assert abs(loss - LOSS[channel["name"]]) <= 0.3


def test_dc_loss_is_trace_resistance(channel):
    resistance = generate.R_DC * generate.CHANNELS[channel["name"]]["length"]
    expected = 100 / (100 + resistance)
    assert abs(at(channel, 0).real / expected - 1) < 1e-4


def test_loss_rises_with_frequency(channel):
    loss = -20 * np.log10(np.abs(channel["s21"][: round(20e9 / STEP) + 1]))
    assert np.all(np.diff(loss) > -0.05)
    assert loss[round(3.2e9 / STEP)] < loss[round(6.4e9 / STEP)] < loss[round(12.8e9 / STEP)]


def test_delay_is_the_trace_delay(channel):
    expected = generate.CHANNELS[channel["name"]]["length"] * math.sqrt(generate.DK) / generate.LIGHT
    phase = np.unwrap(np.angle(channel["s21"][: round(6.4e9 / STEP) + 1]))
    delay = -phase[-1] / (2 * np.pi * 6.4e9)
    assert abs(delay / expected - 1) < 0.02


def test_pulse_matches_fft_of_s21(channel):
    time, reference = pulse_from_s21(channel["freq"], channel["s21"])
    window = time <= channel["stop"]
    simulated = np.interp(time[window], channel["time"], channel["wave"])
    peak_error, rms_error = pulse_error(reference[window], simulated)
    assert peak_error < PEAK_TOLERANCE
    assert rms_error < RMS_TOLERANCE


def test_pulse_tolerances_catch_loss_and_delay_slips(channel):
    freq, response = channel["freq"], channel["s21"]
    time, reference = pulse_from_s21(freq, response)
    window = time <= channel["stop"]

    _, double_loss = pulse_from_s21(freq, response * np.abs(response))
    peak_error, rms_error = pulse_error(reference[window], double_loss[window])
    assert peak_error > PEAK_TOLERANCE and rms_error > RMS_TOLERANCE

    for shift in (UI / 8, -UI / 8):
        _, late = pulse_from_s21(freq, response * np.exp(-2j * np.pi * freq * shift))
        assert pulse_error(reference[window], late[window])[1] > RMS_TOLERANCE


def test_generated_files_are_current(tmp_path):
    for path in generate.write(tmp_path):
        committed = ROOT / "channels" / path.name
        assert committed.read_text() == path.read_text(), f"{committed} is stale: run channels/generate.py"


# traces of other lengths

def generate_command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "channels/generate.py"), *arguments], capture_output=True,
                          text=True)


def test_default_run_writes_the_committed_traces(tmp_path):
    result = generate_command("--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["long.sp", "short.sp"]
    for name in ("long.sp", "short.sp"):
        assert (tmp_path / name).read_bytes() == (ROOT / "channels" / name).read_bytes()


def test_named_trace_has_its_own_subcircuit_and_header(tmp_path):
    result = generate_command("--name", "user_200", "--length-mm", "200", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["user_200.sp"]
    lines = (tmp_path / "user_200.sp").read_text().splitlines()
    assert lines[0] == (ROOT / "channels/long.sp").read_text().splitlines()[0]
    assert lines[1].startswith("* user_200 host trace: 200 mm stripline a side") and "20 dB at 6.4 GHz" in lines[1]
    assert ".subckt channel_user_200 inp inn outp outn" in lines
    assert not any("channel_long" in line for line in lines)


def test_named_trace_loss_and_delay_follow_its_length():
    spec = generate.trace_spec(0.2)
    assert spec["loss"] == pytest.approx(20.0) and spec["ladder_delay"] == pytest.approx(218e-12)
    _, values = generate.fit_channel(spec)
    response = generate.s21(values, np.linspace(0, 6.4e9, 641))
    assert -20 * math.log10(abs(response[-1])) == pytest.approx(20.0, abs=0.05)
    delay = -np.unwrap(np.angle(response))[-1] / (2 * np.pi * 6.4e9)
    assert delay / (0.2 * math.sqrt(generate.DK) / generate.LIGHT) == pytest.approx(1, abs=0.02)


def test_committed_lengths_give_the_committed_traces(tmp_path):
    for name, length in (("long", "160"), ("short", "40")):
        result = generate_command("--name", name, "--length-mm", length, "--out", str(tmp_path))
        assert result.returncode == 0, result.stderr
        assert (tmp_path / f"{name}.sp").read_bytes() == (ROOT / "channels" / f"{name}.sp").read_bytes()


@pytest.mark.parametrize("arguments", [("--name", "9x", "--length-mm", "200"), ("--name", "a-b", "--length-mm", "200"),
                                       ("--name", "user",), ("--length-mm", "200"),
                                       ("--name", "user", "--length-mm", "0.1"),
                                       ("--name", "user", "--length-mm", "nan")])
def test_bad_options_write_nothing(tmp_path, arguments):
    result = generate_command(*arguments, "--out", str(tmp_path))
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())
