"""Pulse fit, clock edge reading and parameter file of the model's characterisation."""

from pathlib import Path

import numpy as np
import pytest

from flexreach import characterise, prbs

UI = characterise.UI
PERIOD = characterise.PERIOD
START = 1.5e-9
DT = 2e-12
CASES = Path(__file__).resolve().parent / "cases"


# pulse fit

def known_pulse(nodes):
    """A pulse with a precursor, a main cursor and a slow tail, 0 at both end knots."""
    lag = (nodes - nodes[0]) / UI
    values = 0.09 * np.exp(-((lag - 3.0) / 0.6) ** 2) - 0.01 * np.exp(-((lag - 2.0) / 0.3) ** 2)
    values += 0.004 * np.exp(-lag / 3.0) * (lag > 3.5)
    values[0] = values[-1] = 0.0
    return values


def synthetic_run(count=40, shift=0, scale=1.0):
    first, bits = characterise.prbs_from_zero(count, START, UI)
    nodes = characterise.knots(200e-12, DT, int(6 * UI / DT), 14 * UI)
    t0, values = characterise.on_grid(nodes, known_pulse(nodes), DT)
    times = np.arange(0.3e-9, START + count * UI, DT)
    volts = characterise.model_waveform(times, first + shift, bits, START, UI, t0, DT, scale * values, -1.5e-3)
    return first, bits, nodes, times, volts


def test_fit_recovers_a_known_pulse_and_dc():
    first, bits, nodes, times, volts = synthetic_run()
    fit = characterise.fit_pulse(times, volts, first, bits, START, UI, nodes)
    truth = known_pulse(nodes)
    assert np.max(np.abs(fit["values"] - truth)) < 1e-6
    assert fit["dc"] == pytest.approx(-1.5e-3, abs=1e-7)
    assert fit["residual"] < 1e-7


def test_fit_follows_a_doubled_pulse():
    first, bits, nodes, times, volts = synthetic_run(scale=2.0)
    fit = characterise.fit_pulse(times, volts, first, bits, START, UI, nodes)
    assert fit["values"].max() == pytest.approx(2 * known_pulse(nodes).max(), rel=1e-4)


def test_fit_moves_with_a_bit_sent_one_ui_late():
    # the waveform carries every bit one UI later than the fit assumes
    first, bits, nodes, times, volts = synthetic_run(shift=1)
    wide = characterise.knots(nodes[0], DT, int(7 * UI / DT), 15 * UI)
    fit = characterise.fit_pulse(times, volts, first, bits, START, UI, wide)
    truth = known_pulse(nodes)
    peak_fit = wide[np.argmax(fit["values"])]
    peak_true = nodes[np.argmax(truth)]
    assert peak_fit - peak_true == pytest.approx(UI, abs=DT)


def test_fit_rejects_a_waveform_with_too_few_samples():
    first, bits, nodes, times, volts = synthetic_run()
    with pytest.raises(ValueError):
        characterise.fit_pulse(times[:100], volts[:100], first, bits, START, UI, nodes)
    with pytest.raises(ValueError):
        characterise.fit_pulse(times, np.where(times > 1e-9, np.nan, volts), first, bits, START, UI, nodes)


def test_bits_before_start_continue_the_pattern():
    first, bits = characterise.prbs_from_zero(10, START, UI)
    period = prbs.prbs7(127)
    assert first == -19
    assert bits[-first:] == period[:10]
    assert bits[-first - 1] == period[126]
    assert len(bits) == 29


def test_model_waveform_puts_bit_k_at_start_plus_k_ui():
    first, bits = characterise.prbs_from_zero(20, START, UI)
    box = np.ones(40)
    box[0] = box[-1] = 0.0
    # a box of 1 V over the UI: the waveform in the middle of slot k is s_k
    middles = START + (np.arange(-5, 20) + 0.5) * UI
    volts = characterise.model_waveform(middles, first, bits, START, UI, 0.0, UI / 39, box, 0.0)
    period = prbs.prbs7(127)
    expected = [2 * period[k % 127] - 1 for k in range(-5, 20)]
    assert volts == pytest.approx(expected, abs=1e-12)


def test_knots_sit_on_the_grid_and_end_at_the_span():
    nodes = characterise.knots(100e-12, DT, 50, 20 * UI)
    offsets = (nodes - nodes[0]) / DT
    assert np.allclose(offsets, np.round(offsets))
    assert np.all(np.diff(nodes) > 0)
    assert np.allclose(np.diff(nodes[:50]), DT)
    assert nodes[-1] - nodes[0] == pytest.approx(round(20 * UI / DT) * DT)


def test_tail_knots_no_wider_than_asked():
    nodes = characterise.knots(0.0, DT, 100, 40 * UI, widest=39)
    steps = np.round(np.diff(nodes) / DT)
    assert steps.max() == 39 and steps[:99].max() == 1
    assert nodes[-1] == pytest.approx(round(40 * UI / DT) * DT)
    sparse = characterise.knots(0.0, DT, 100, 40 * UI)
    assert np.round(np.diff(sparse) / DT).max() > 100
    with pytest.raises(ValueError):
        characterise.knots(0.0, DT, 100, 40 * UI, widest=0)


# fit check

def test_eye_of_a_clean_pulse_train_is_open():
    first, bits, nodes, times, volts = synthetic_run(count=60)
    peak = nodes[np.argmax(known_pulse(nodes))]
    delay, _ = characterise.cursor(times, volts, first, bits, START, UI, 1e-9)
    assert delay == pytest.approx(peak, abs=0.1 * UI)
    window = characterise.eye_slots(times, volts, first, START, UI, delay, START, times[-1])
    eye = characterise.window_eye(times, volts, bits, UI, window)
    assert eye["height"] > 0.1
    assert eye["width"] > 0.5


def test_cursor_finds_an_inverting_front_end():
    first, bits, nodes, times, volts = synthetic_run(count=60)
    upright = characterise.cursor(times, volts, first, bits, START, UI, 1e-9)
    inverted = characterise.cursor(times, -volts, first, bits, START, UI, 1e-9)
    assert upright[1] == 1 and inverted[1] == -1
    assert inverted[0] == pytest.approx(upright[0])
    with pytest.raises(ValueError):
        characterise.cursor(times, 0 * volts, first, bits, START, UI, 1e-9)


def test_a_wrong_slot_index_closes_the_eye():
    first, bits, nodes, times, volts = synthetic_run(count=60)
    delay, _ = characterise.cursor(times, volts, first, bits, START, UI, 1e-9)
    edge, index, count = characterise.eye_slots(times, volts, first, START, UI, delay, START, times[-1])
    right = characterise.window_eye(times, volts, bits, UI, (edge, index, count))
    wrong = characterise.window_eye(times, volts, bits, UI, (edge, index + 1, count))
    assert wrong["height"] < 0 < right["height"]


def test_eye_comparison_fails_both_ways():
    simulated = {"height": 0.100, "width": 0.80}
    height, width = characterise.compare_eyes(simulated, {"height": 0.103, "width": 0.83}, 0.1)
    assert height == pytest.approx(0.03) and width == pytest.approx(0.03)
    for fitted in ({"height": 0.106, "width": 0.80}, {"height": 0.094, "width": 0.80},
                   {"height": 0.100, "width": 0.86}, {"height": 0.100, "width": 0.74}):
        with pytest.raises(ValueError):
            characterise.compare_eyes(simulated, fitted, 0.1)
    with pytest.raises(ValueError):
        characterise.compare_eyes({"height": float("nan"), "width": 0.8}, simulated, 0.1)
    with pytest.raises(ValueError):
        characterise.compare_eyes(simulated, simulated, 0.0)


def test_a_nearly_closed_eye_is_judged_on_height_alone():
    # 7 mV open against a 50 mV peak: a 1 mV change opens 0.08 UI at 0 V
    height, width = characterise.compare_eyes({"height": 0.007, "width": 0.0}, {"height": 0.008, "width": 0.08}, 0.05)
    assert height == pytest.approx(0.02) and width is None
    with pytest.raises(ValueError):
        characterise.compare_eyes({"height": 0.007, "width": 0.0}, {"height": 0.011, "width": 0.0}, 0.05)


# clock edges

def square_wave(rise, fall, cycles=6, edge=4e-12):
    """0 to 0.7 V, rising at rise + n*PERIOD and falling at fall + n*PERIOD (50 % points)."""
    events = sorted((n * PERIOD + moment, high) for n in range(-1, cycles + 1)
                    for moment, high in ((rise, True), (fall, False)))
    points = []
    for moment, high in events:
        points += [(moment - edge / 2, 0.0 if high else 0.7), (moment + edge / 2, 0.7 if high else 0.0)]
    times, volts = zip(*points)
    grid = np.arange(0.0, cycles * PERIOD, 0.25e-12)
    return grid, np.interp(grid, times, volts)


def test_last_crossings_of_a_square_wave():
    times, clock = square_wave(20e-12, 96e-12)
    windows = [(PERIOD, 2.5 * PERIOD), (3 * PERIOD, 4 * PERIOD)]
    rises = characterise.last_crossings(times, clock, 0.35, "rise", windows)
    falls = characterise.last_crossings(times, clock, 0.35, "fall", windows)
    # the last of two in the first window, the only one in the second
    assert rises == pytest.approx([2 * PERIOD + 20e-12, 3 * PERIOD + 20e-12], abs=1e-15)
    assert falls == pytest.approx([PERIOD + 96e-12, 3 * PERIOD + 96e-12], abs=1e-15)


def test_a_window_without_a_crossing_fails():
    times, clock = square_wave(20e-12, 96e-12)
    with pytest.raises(ValueError):
        characterise.last_crossings(times, clock, 0.35, "fall", [(PERIOD, PERIOD + 50e-12)])
    with pytest.raises(ValueError):
        characterise.last_crossings(times, clock, 0.9, "rise", [(0.0, 4 * PERIOD)])


def test_delays_from_the_reference_and_the_second_edge():
    times, clock = square_wave(150e-12, 70e-12)
    reference = np.sin(2 * np.pi * times / PERIOD)
    windows = [(2 * PERIOD, 3.5 * PERIOD)]
    rise = characterise.after_reference(times, reference, characterise.last_crossings(times, clock, 0.35, "rise", windows))
    fall = characterise.after_reference(times, reference, characterise.last_crossings(times, clock, 0.35, "fall", windows))
    assert rise == pytest.approx([150e-12], abs=1e-15)
    assert fall == pytest.approx([70e-12], abs=1e-15)
    # the fall wraps into the next cycle, so it follows the rise by 76.25 ps and not -80 ps
    assert characterise.follow(rise, rise, fall, PERIOD) == pytest.approx([226.25e-12], abs=1e-15)
    with pytest.raises(ValueError):
        characterise.after_reference(times, reference, [-1e-12])


def test_sweep_windows_follow_the_codes():
    measured = list(range(0, 64, 4))
    windows = characterise.sweep_windows(measured, 2, 4, PERIOD, 100e-12)
    starts = [begin for begin, _ in windows]
    # code 0 is read at its repeat, after the last code
    assert starts[0] == max(starts)
    assert np.all(np.diff(starts[1:]) > 0)
    assert all(end - begin == pytest.approx(PERIOD + PERIOD / 16) for begin, end in windows)


# parameter file

def good_tables():
    decision = 40e-12 + np.arange(64) * PERIOD / 64
    decisions = {"de": decision, "ee": decision, "do": decision + UI, "eo": decision + UI}
    offsets = {stream: 0.1e-3 for stream in characterise.STREAMS}
    steps = {stream: 1.6e-3 for stream in characterise.STREAMS}
    pulses = {("long", 6): (840e-12, DT, np.array([0.0, 0.05, 0.09, 0.01, 0.0]), -1e-3)}
    return pulses, decisions, offsets, steps


def params(**change):
    pulses, decisions, offsets, steps = good_tables()
    arguments = {"title": "# test", "corner": "tt", "pulses": pulses, "decisions": decisions,
                 "offsets": offsets, "steps": steps, "cal_residual": 1e-8, "cal_dc": -1e-9,
                 "delays": {"long": 1099.4e-12}, "cursors": {("long", 6): 1092e-12}, "ctle_step": 2.02e-3}
    arguments.update(change)
    return characterise.params_text(**arguments)


def test_parameter_file_lines():
    lines = params().splitlines()
    assert lines[0] == "# test"
    words = {line.split()[0]: line.split() for line in lines[1:]}
    assert words["pulse"][:6] == ["pulse", "long", "6", "840.0000", "2.0000", "5"]
    assert len(words["pulse"]) == 6 + 5
    assert words["dc"] == ["dc", "long", "6", "-1.0000"]
    decisions = [line.split() for line in lines if line.startswith("decision ")]
    assert [line[1] for line in decisions] == list(characterise.STREAMS)
    assert all(len(line) == 2 + 64 for line in decisions)
    assert float(decisions[1][2]) == pytest.approx(40 + 78.125)
    assert words["noise_mv"] == ["noise_mv", "1"] and words["jitter_ui"] == ["jitter_ui", "0.01"]
    assert words["ctle_trim_step"] == ["ctle_trim_step", "2.0200"]


def test_parameter_file_needs_a_rising_ctle_trim():
    arguments = {"title": "# test", "corner": "tt", "cal_residual": 1e-8, "cal_dc": -1e-9,
                 "delays": {"long": 1099.4e-12}, "cursors": {("long", 6): 1092e-12}}
    arguments.update(zip(("pulses", "decisions", "offsets", "steps"), good_tables()))
    with pytest.raises(TypeError):
        characterise.params_text(**arguments)
    for step in (0.0, -2e-3, float("nan"), "2e-3", None):
        with pytest.raises(ValueError):
            params(ctle_step=step)


def test_decision_table_reads_back_each_stream():
    text = params()
    assert characterise.decision_table(text, "de")[1] == pytest.approx(40e-12 + PERIOD / 64, abs=1e-16)
    assert characterise.decision_table(text, "do")[0] == pytest.approx(40e-12 + UI, abs=1e-16)


def test_pulse_table_reads_back_and_fails_on_a_bad_line():
    text = params()
    times, values = characterise.pulse_table(text, "long", 6)
    assert times == pytest.approx(840e-12 + DT * np.arange(5), abs=1e-18)
    assert values == pytest.approx([0.0, 0.05, 0.09, 0.01, 0.0])
    with pytest.raises(ValueError):
        characterise.pulse_table(text, "long", 0)
    with pytest.raises(ValueError):
        characterise.pulse_table(text.replace(" 5 0.000000e+00", " 6 0.000000e+00"), "long", 6)
    with pytest.raises(ValueError):
        characterise.pulse_table(text.replace("9.000000e-02", "nan"), "long", 6)


def test_decision_table_fails_on_a_missing_or_short_line():
    text = params()
    with pytest.raises(ValueError):
        characterise.decision_table(text.replace("decision eo", "# decision eo"), "eo")
    short = "\n".join(" ".join(line.split()[:40]) if line.startswith("decision de") else line
                      for line in text.splitlines())
    with pytest.raises(ValueError):
        characterise.decision_table(short, "de")


def test_parameter_file_rejects_nan():
    pulses, decisions, offsets, steps = good_tables()
    bad = {("long", 6): (840e-12, DT, np.array([0.0, np.nan, 0.0]), -1e-3)}
    with pytest.raises(ValueError):
        params(pulses=bad)
    with pytest.raises(ValueError):
        params(pulses={("long", 6): (840e-12, DT, np.zeros(3), float("nan"))})
    with pytest.raises(ValueError):
        params(offsets=dict(offsets, do=float("nan")))
    nan_decision = dict(decisions, ee=np.where(np.arange(64) == 5, np.nan, decisions["ee"]))
    with pytest.raises(ValueError):
        params(decisions=nan_decision)
    with pytest.raises(ValueError):
        params(cal_residual=float("nan"))


def test_parameter_file_rejects_a_missing_stream():
    pulses, decisions, offsets, steps = good_tables()
    for table, name in ((decisions, "decisions"), (offsets, "offsets"), (steps, "steps")):
        with pytest.raises(ValueError):
            params(**{name: {key: value for key, value in table.items() if key != "eo"}})
    with pytest.raises(ValueError):
        params(pulses={})


def test_parameter_file_rejects_a_wrong_count_of_codes():
    pulses, decisions, offsets, steps = good_tables()
    with pytest.raises(ValueError):
        params(decisions=dict(decisions, do=decisions["do"][:63]))
    with pytest.raises(ValueError):
        params(decisions=dict(decisions, de=np.append(decisions["de"], 200e-12)))
    # instants that fall back or wrap over a whole turn
    with pytest.raises(ValueError):
        params(decisions=dict(decisions, de=decisions["de"][::-1]))


def test_parameter_file_rejects_a_bad_front_end_or_title():
    pulses, _, _, _ = good_tables()
    with pytest.raises(ValueError):
        params(pulses={("medium", 6): pulses[("long", 6)]}, cursors={("medium", 6): 1e-9})
    with pytest.raises(ValueError):
        params(pulses={("long", 8): pulses[("long", 6)]}, cursors={("long", 8): 1e-9})
    with pytest.raises(ValueError):
        params(title="no comment")


# traces and their delays

def test_a_third_trace_goes_into_the_file():
    pulses, _, _, _ = good_tables()
    text = params(pulses={**pulses, ("user_200", 7): pulses[("long", 6)]},
                  delays={"long": 1099.4e-12, "user_200": 1366.4e-12},
                  cursors={("long", 6): 1092e-12, ("user_200", 7): 1356e-12})
    assert characterise.traces(text) == ["long", "user_200"]
    assert "trace_delay_ps user_200 1366.4000" in text.splitlines()
    assert "cursor_ps user_200 7 1356.0000" in text.splitlines()
    assert characterise.pulse_table(text, "user_200", 7)[1] == pytest.approx([0.0, 0.05, 0.09, 0.01, 0.0])


def test_every_pulse_needs_its_trace_delay_and_cursor():
    pulses, _, _, _ = good_tables()
    with pytest.raises(ValueError):
        params(delays={})
    with pytest.raises(ValueError):
        params(cursors={})
    with pytest.raises(ValueError):
        params(cursors={("long", 6): 1092e-12, ("long", 0): 1092e-12})
    with pytest.raises(ValueError):
        params(cursors={("long", 6): -1092e-12})
    with pytest.raises(ValueError):
        params(delays={"long": 1099.4e-12, "user-200": 1e-9})
    with pytest.raises(ValueError):
        params(delays={"long": float("nan")})
    many = {f"trace{index}": 1e-9 for index in range(characterise.MAX_TRACES)}
    with pytest.raises(ValueError):
        params(delays=dict(many, long=1099.4e-12))


def test_cursor_delay_reads_back():
    text = params()
    assert characterise.cursor_delay(text, "long", 6) == pytest.approx(1092e-12, abs=1e-16)
    assert characterise.trace_delay(text, "long") == pytest.approx(1099.4e-12, abs=1e-16)


def test_cursor_delay_fails_when_missing_or_garbled():
    text = params()
    with pytest.raises(ValueError, match="0 cursor_ps long 0 lines"):
        characterise.cursor_delay(text, "long", 0)
    with pytest.raises(ValueError, match="0 cursor_ps short 6 lines"):
        characterise.cursor_delay(text, "short", 6)
    for garbled in ("cursor_ps long 6 1092.0x", "cursor_ps long 6 nan", "cursor_ps long 6 -1092",
                    "cursor_ps long 6 0", "cursor_ps long 6", "cursor_ps long 6 1092 1093"):
        broken = text.replace("cursor_ps long 6 1092.0000", garbled)
        assert broken != text
        with pytest.raises(ValueError):
            characterise.cursor_delay(broken, "long", 6)
    with pytest.raises(ValueError, match="2 cursor_ps long 6 lines"):
        characterise.cursor_delay(text + "cursor_ps long 6 1093\n", "long", 6)
    with pytest.raises(ValueError):
        characterise.trace_delay(text.replace("trace_delay_ps long", "# trace_delay_ps long"), "long")


def bit_at_trace_end(delay, start=20e-12, width=UI, step=0.5e-12, stop=4e-9):
    """A smooth pulse peaking `delay` after start, on an uneven time grid."""
    times = np.cumsum(np.where(np.arange(int(stop / step)) % 3 == 0, 0.3 * step, 1.35 * step))
    volts = 0.18 * np.exp(-0.5 * ((times - start - delay) / (0.6 * width)) ** 2)
    return times, volts


def test_peak_delay_of_a_known_pulse():
    times, volts = bit_at_trace_end(1099.4e-12)
    assert characterise.peak_delay(times, volts, 20e-12) == pytest.approx(1099.4e-12, abs=0.05e-12)
    times, volts = bit_at_trace_end(2 * 1099.4e-12)
    assert characterise.peak_delay(times, volts, 20e-12) == pytest.approx(2 * 1099.4e-12, abs=0.05e-12)
    # a later launch reads as a shorter delay
    assert characterise.peak_delay(times, volts, 100e-12) == pytest.approx(2 * 1099.4e-12 - 80e-12, abs=0.05e-12)


def test_peak_delay_fails_on_a_bad_record():
    times, volts = bit_at_trace_end(1099.4e-12)
    with pytest.raises(ValueError, match="no positive pulse"):
        characterise.peak_delay(times, -volts, 20e-12)
    cut = times < 20e-12 + 1099.4e-12 + 10e-12
    with pytest.raises(ValueError, match="record ends"):
        characterise.peak_delay(times[cut], volts[cut], 20e-12)
    with pytest.raises(ValueError):
        characterise.peak_delay(times, np.where(np.arange(times.size) == 50, np.nan, volts), 20e-12)
    with pytest.raises(ValueError):
        characterise.peak_delay(times[:-1], volts, 20e-12)
    with pytest.raises(ValueError):
        characterise.peak_delay(times[::-1], volts, 20e-12)
    with pytest.raises(ValueError, match="before it was sent"):
        characterise.peak_delay(times, volts, 2e-9)


# the committed tt file

def test_committed_tt_file_holds_every_front_end():
    lines = (CASES / "model_tt.params").read_text().splitlines()
    assert lines[0].startswith("# generated by make model-params") and "tt characterisation of the schematic" in lines[0]
    rows = [line.split() for line in lines if line and not line.startswith("#")]
    pulses = {(row[1], int(row[2])): row for row in rows if row[0] == "pulse"}
    assert set(pulses) == {("long", 0), ("long", 6), ("short", 0), ("short", 6)}
    for row in pulses.values():
        assert int(row[5]) == len(row) - 6
        assert np.all(np.isfinite(np.array(row[6:], float)))
    decisions = {row[1]: np.array(row[2:], float) for row in rows if row[0] == "decision"}
    assert set(decisions) == set(characterise.STREAMS)
    assert all(values.size == 64 and np.all(np.diff(values) > 0) for values in decisions.values())
    # a file written before the delays were measured carries neither delay line
    keys = {row[0] for row in rows}
    assert keys - {"trace_delay_ps", "cursor_ps"} == {"corner", "ui_ps", "ck_period_ps", "start_ps", "pulse", "dc",
                                                      "decision", "offset", "trim_step", "ctle_trim_step",
                                                      "cal_residual_mvpp", "cal_dc_mv", "noise_mv", "jitter_ui"}
    ctle_steps = [float(row[1]) for row in rows if row[0] == "ctle_trim_step"]
    assert len(ctle_steps) == 1 and ctle_steps[0] > 0
    if keys & {"trace_delay_ps", "cursor_ps"}:
        for channel, boost in pulses:
            assert characterise.cursor_delay("\n".join(lines), channel, boost) > 0
            assert characterise.trace_delay("\n".join(lines), channel) > 0
