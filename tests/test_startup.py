# start-up bench: settling, per-edge sampling, calibration timing and the summary

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches/startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)


# settling time

def test_settle_time_of_an_exponential():
    tau, start, final, tolerance = 14e-6, 0.0, 0.48, 5e-3
    times = np.linspace(0, 150e-6, 30001)
    wave = final - (final - start) * np.exp(-times / tau)
    expected = tau * math.log((final - start) / tolerance)
    assert startup.settle_time(times, wave, [final], tolerance) == pytest.approx(expected, rel=1e-4)


def test_settle_time_takes_the_slowest_column():
    times = np.linspace(0, 100e-6, 20001)
    fast = 0.5 - 0.5 * np.exp(-times / 5e-6)
    slow = 0.5 + 0.3 * np.exp(-times / 10e-6)
    settled = startup.settle_time(times, np.column_stack([fast, slow]), [0.5, 0.5], 1e-3)
    assert settled == pytest.approx(10e-6 * math.log(300), rel=1e-4)


def test_settle_time_from_the_start():
    times = np.linspace(0, 1e-6, 11)
    assert startup.settle_time(times, np.full(11, 0.481), [0.48], 5e-3) == 0.0


def test_unsettled_run_fails():
    times = np.linspace(0, 20e-6, 2001)
    wave = 0.48 - 0.48 * np.exp(-times / 14e-6)
    with pytest.raises(ValueError, match="end of the run"):
        startup.settle_time(times, wave, [0.48], 5e-3)


@pytest.mark.parametrize("times, wave, finals", [
    (np.linspace(0, 1, 5), np.array([0, 1, np.nan, 1, 1.0]), [1.0]),
    (np.linspace(0, 1, 5), np.ones(4), [1.0]),
    (np.array([0, 1, 1, 2, 3.0]), np.ones(5), [1.0]),
    (np.linspace(0, 1, 5), np.ones((5, 2)), [1.0]),
])
def test_garbled_settling_input_fails(times, wave, finals):
    with pytest.raises(ValueError):
        startup.settle_time(times, wave, finals, 5e-3)


# per-edge sampling

def square_clock(times, period, high=0.7):
    """A clock rising through high/2 at period/4 + k*period, with 10 ps edges."""
    phase = np.mod(times, period) / period
    ramp = np.clip((phase - 0.25) / (10e-12 / period) + 0.5, 0, 1)
    fall = np.clip((phase - 0.75) / (10e-12 / period) + 0.5, 0, 1)
    return high * (ramp - fall)


def test_samples_just_before_each_rising_edge():
    period, lead = 156.25e-12, 2e-12
    times = np.arange(0, 20 * period, 0.5e-12)
    clock = square_clock(times, period)
    volts = 1e-3 * np.sin(2 * np.pi * times / 3e-9)
    edges, values = startup.edge_samples(times, volts, clock, 0.35, lead)
    expected = period / 4 + period * np.arange(20)
    assert edges == pytest.approx(expected, abs=1e-14)
    assert values == pytest.approx(1e-3 * np.sin(2 * np.pi * (expected - lead) / 3e-9), abs=1e-9)


def test_a_kickback_spike_after_the_edge_is_not_sampled():
    period, lead = 156.25e-12, 2e-12
    times = np.arange(0, 10 * period, 0.5e-12)
    clock = square_clock(times, period)
    after = np.mod(times - period / 4, period)
    volts = 0.2e-3 + np.where((after > 1e-12) & (after < 20e-12), 5e-3, 0.0)
    _, values = startup.edge_samples(times, volts, clock, 0.35, lead)
    assert values == pytest.approx(np.full(values.size, 0.2e-3))


def test_a_dead_clock_fails():
    times = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        startup.edge_samples(times, np.zeros(101), np.zeros(101), 0.35, 2e-12)


def test_window_and_block_means():
    edges = np.arange(0, 100) * 1e-9
    values = np.where(edges < 50e-9, 1.0, 3.0)
    assert startup.window(edges, values, 10e-9, 20e-9).size == 11
    starts, means = startup.block_means(edges, values, 0, 100e-9, 25e-9)
    assert starts == pytest.approx([0, 25e-9, 50e-9, 75e-9])
    assert means[0] == 1.0 and means[-1] == 3.0
    with pytest.raises(ValueError):
        startup.window(edges, values, 200e-9, 300e-9)


# calibration timing from the RTL

def test_calibration_timing_from_the_package():
    timing = startup.calibration_timing((ROOT / "rtl/cdr_pkg.sv").read_text())
    assert timing["words"] == 1 + 64 + 8 + 7 * 16 + 1
    assert timing["cal_rise"] == pytest.approx(3.75e-9)
    assert timing["first_decision"] == pytest.approx(82.5e-9)
    assert timing["cal_drop"] == pytest.approx(236.25e-9)


def test_package_without_vote_words_fails():
    text = (ROOT / "rtl/cdr_pkg.sv").read_text().replace("VOTE_WORDS", "VOTES")
    with pytest.raises(ValueError, match="VOTE_WORDS"):
        startup.calibration_timing(text)


# summary of the runs

def write_log(folder, run, figures):
    path = folder / run / "spec/startup/ss/command.log"
    path.parent.mkdir(parents=True)
    path.write_text("# a comment\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def settle_figures(settle):
    return {name: 1.0 for name in startup.SUMMARY_FIGURES["settle"]} | {"settle_us": settle}


def clocked_figures(drift):
    return {name: 1.0 for name in startup.SUMMARY_FIGURES["clocked"]} | {"startup_diff_drift_mv": drift}


def test_summary_of_the_runs(tmp_path):
    write_log(tmp_path, "settle-ss", settle_figures(80.4))
    write_log(tmp_path, "settle-ff", settle_figures(49.4))
    write_log(tmp_path, "clocked-ss", clocked_figures(0.01))
    text = startup.summary(tmp_path, ["settle-ss", "settle-ff", "clocked-ss"])
    assert "80.4 us" in text and "settled through calibration" in text
    assert (tmp_path / "summary.txt").read_text() == text


def test_summary_says_when_not_settled(tmp_path):
    write_log(tmp_path, "settle-ss", settle_figures(80.4))
    write_log(tmp_path, "clocked-ss", clocked_figures(0.2))
    assert "NOT settled" in startup.summary(tmp_path, ["settle-ss", "clocked-ss"])


def test_summary_with_a_missing_run_or_figure_fails(tmp_path):
    write_log(tmp_path, "settle-ss", settle_figures(80.4))
    with pytest.raises(ValueError, match="bench logs"):
        startup.summary(tmp_path, ["settle-ss", "clocked-ff"])
    figures = clocked_figures(0.01)
    del figures["startup_vcm_drop_error_mv"]
    write_log(tmp_path, "clocked-ff", figures)
    with pytest.raises(ValueError, match="startup_vcm_drop_error_mv"):
        startup.summary(tmp_path, ["settle-ss", "clocked-ff"])


# decks

def test_settling_deck_holds_reset_with_scaled_coupling(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
    deck = startup.settle_deck("long")
    assert "Cacp chp pad_p {100n*cscale}" in deck and "Cacn chn pad_n {100n*cscale}" in deck
    assert "Vrst rst_n 0 0" in deck and "Xterm pad_p pad_n vcm vbn rst_n vdd 0 rx_term" in deck
    assert "channels/long.sp" in deck


def test_every_rx_term_instance_has_the_new_port():
    ports = re.search(r"^\.subckt rx_term (.*)$", (ROOT / "circuits/rx_term.sp").read_text(), re.MULTILINE).group(1).split()
    assert "rst_n" in ports
    sources = list((ROOT / "benches").glob("*.py")) + list((ROOT / "flexreach").glob("*.py")) + [ROOT / "circuits/rx_lane.sp"]
    instances = []
    for path in sources:
        instances += re.findall(r"^\s*\"?(X\w+ [^\"\n]*? rx_term)\"?,?\s*$", path.read_text(), re.MULTILINE)
    assert len(instances) >= 7
    for line in instances:
        assert len(line.split()) == len(ports) + 2, line
