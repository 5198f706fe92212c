# Statistical eye, lock point and margin terms against pulses with known answers

import math

import numpy as np
import pytest
from scipy import integrate, optimize
from scipy.special import ndtr

from flexreach import characterise, margin, model

UI = margin.UI
DT = UI / 40
K = margin.rate_multiple()


def trapezoid(rise, top, fall, height=0.1, centre=10 * UI, span=20):
    """A pulse rising over `rise` UI to a flat top of `top` UI and falling over `fall` UI."""
    times = DT * np.arange(span * 40 + 1)
    knots = centre + UI * np.array([-top / 2 - rise, -top / 2, top / 2, top / 2 + fall])
    return times, np.interp(times, knots, [0.0, height, height, 0.0])


def skewed(peak=6 * UI, rise=0.3, tail=0.8, height=0.1, span=20):
    """A pulse with a Gaussian rise of `rise` UI and an exponential tail of `tail` UI."""
    times = DT * np.arange(span * 40 + 1)
    lag = (times - peak) / UI
    return times, height * np.where(lag < 0, np.exp(-0.5 * (lag / rise) ** 2), np.exp(-lag / tail))


def ramp_crossing(rise, top, height, level):
    """Distance from the centre of a symmetric trapezoid to where it falls to `level`."""
    return (top / 2 + rise * (1 - level / height)) * UI


# parameter text around a pulse

def parameter_text(times, pulse, noise_mv=5.0, wide_code=None, extra=()):
    """A parameter file around the pulse, its decision instants a 64th of a period apart.

    wide_code (code, ps) widens the step into that code and shares the difference among the others.
    """
    steps = np.full(64, margin.PERIOD / 64)
    if wide_code:
        code, width = wide_code
        steps += (steps[code] - width * 1e-12) / 63
        steps[code] = width * 1e-12
    instants = 100e-12 + np.concatenate([[0.0], np.cumsum(steps[1:])])
    decisions = {stream: instants for stream in characterise.STREAMS}
    text = characterise.params_text(
        "# test parameters", "ss", {("long", 6): (times[0], times[1] - times[0], pulse, 0.0)}, decisions,
        {stream: 0.0 for stream in characterise.STREAMS}, {stream: 1.5e-3 for stream in characterise.STREAMS},
        0.0, 0.0, noise_mv * 1e-3, 0.01, delays={"long": 1e-9}, cursors={("long", 6): 1e-9}, ctle_step=1e-3)
    return text + "".join(f"{line}\n" for line in extra)


def replaced(text, name, line):
    kept = [row for row in text.splitlines() if row.split()[:1] != [name]]
    return "\n".join(kept + ([line] if line else [])) + "\n"


# interference

def test_two_taps_give_four_equal_points():
    values, mass = margin.interference([0.01, -0.004], 1e-4)
    assert mass.sum() == pytest.approx(1.0)
    assert np.dot(mass, values) == pytest.approx(0.0, abs=1e-12)
    assert np.dot(mass, values**2) == pytest.approx(0.01**2 + 0.004**2, rel=1e-6)
    for point in (0.014, 0.006, -0.006, -0.014):
        assert mass[np.argmin(np.abs(values - point))] == pytest.approx(0.25)


def test_tap_between_bins_keeps_its_spread():
    values, mass = margin.interference([0.00025], 1e-4)
    assert np.dot(mass, values**2) == pytest.approx(0.00025**2, rel=0.2)
    assert mass[np.abs(values) > 0.00031].sum() == 0


# single cursor, no intersymbol interference

def test_trapezoid_window_is_analytic():
    # the neighbours' samples stay off the pulse wherever the cursor reaches K sigma, so the
    # window runs between the ramps' K-sigma points and the loop centres on the flat top
    times, pulse = trapezoid(0.4, 0.3, 0.4)
    noise = 5e-3
    found = margin.statistical_window(times, pulse, noise, jitter_ui=0.0)
    side = ramp_crossing(0.4, 0.3, 0.1, K * noise)
    assert found["lock"] == pytest.approx(10 * UI, abs=1e-3 * UI)
    assert found["lock"] - found["left"] == pytest.approx(side, abs=2e-3 * UI)
    assert found["right"] - found["lock"] == pytest.approx(side, abs=2e-3 * UI)


def test_trapezoid_with_jitter_matches_quadrature():
    # the jitter reaches phases where a neighbour's ramp adds to the cursor, so both neighbours
    # take both signs in the integral
    times, pulse = trapezoid(0.4, 0.3, 0.4)
    noise, jitter = 5e-3, 0.02

    def rate(phase):
        def integrand(offset):
            moment = phase + offset * UI
            level = np.interp(moment, times, pulse)
            before, after = np.interp([moment + UI, moment - UI], times, pulse)
            rates = [ndtr(-(level + first * before + second * after) / noise) for first in (1, -1) for second in (1, -1)]
            return np.mean(rates) * math.exp(-0.5 * (offset / jitter) ** 2) / (jitter * math.sqrt(2 * math.pi))
        return integrate.quad(integrand, -10 * jitter, 10 * jitter, points=[0.0], limit=400)[0]

    expected = optimize.brentq(lambda phase: math.log(rate(phase)) - math.log(1e-12), 10.2 * UI, 10.5 * UI,
                               xtol=1e-16)
    found = margin.statistical_window(times, pulse, noise, jitter_ui=jitter)
    assert found["right"] == pytest.approx(expected, abs=2e-3 * UI)
    alone = margin.statistical_window(times, pulse, noise, jitter_ui=0.0)
    assert alone["right"] > found["right"] + 0.05 * UI


def test_peak_distortion_is_the_limit():
    # with a few taps and almost no noise, any phase where the worst pattern fails has an error
    # rate near 2^-taps, far above 1e-12, so the window is where the peak-distortion eye is open
    samples = [0.005, 0.1, 0.03, -0.02]
    knots = UI * (2 + np.arange(len(samples) + 2))
    times = DT * np.arange(14 * 40 + 1)
    pulse = np.interp(times, knots, [0.0, *samples, 0.0])
    phases = 4 * UI + UI * np.arange(-margin.PHASES_PER_UI, margin.PHASES_PER_UI + 1) / margin.PHASES_PER_UI
    phases, rates = margin.error_rates(times, pulse, 1e-5, 0.0, 0.0, phases)
    left, right = margin.open_window(phases, rates, 4 * UI)
    lags, taps = margin.symbol_samples(times, pulse, phases)
    opening = taps[:, lags == 0][:, 0] - np.abs(taps[:, lags != 0]).sum(axis=1)
    open_phases = phases[opening > 0]
    assert left == pytest.approx(open_phases[0], abs=2 / margin.PHASES_PER_UI * UI)
    assert right == pytest.approx(open_phases[-1], abs=2 / margin.PHASES_PER_UI * UI)
    assert right - left > 0.3 * UI


def test_inverting_front_end_reads_the_same():
    times, pulse = trapezoid(0.4, 0.3, 0.4)
    upright = margin.statistical_window(times, pulse, 5e-3)
    inverted = margin.statistical_window(times, -pulse, 5e-3)
    assert (inverted["left"], inverted["right"]) == pytest.approx((upright["left"], upright["right"]), abs=1e-15)


# lock point

def test_lock_sits_on_the_median_crossing_not_the_eye_centre():
    # a Gaussian rise and an exponential tail: the edge settles where the pulse meets its copy a
    # UI later, 0.125 UI after the peak for these two, while the window's centre lies earlier
    times, pulse = skewed()
    noise = 3e-3
    found = margin.lock_phase(times, pulse, noise, jitter_ui=0.0)

    def difference(phase):
        return np.interp(phase, times, pulse) - np.interp(phase - UI, times, pulse)

    edge = optimize.brentq(difference, 6 * UI, 7 * UI, xtol=1e-16)
    assert found == pytest.approx(edge - UI / 2, abs=1e-3 * UI)
    assert found == pytest.approx(6.125 * UI, abs=2e-3 * UI)
    window = margin.statistical_window(times, pulse, noise, jitter_ui=0.0)
    assert found - (window["left"] + window["right"]) / 2 > 0.02 * UI


def test_offset_narrows_the_window_but_leaves_the_lock():
    times, pulse = trapezoid(0.4, 0.3, 0.4)
    plain = margin.statistical_window(times, pulse, 5e-3, jitter_ui=0.0)
    offset = margin.statistical_window(times, pulse, 5e-3, jitter_ui=0.0, offset=10e-3)
    assert offset["lock"] == pytest.approx(plain["lock"], abs=1e-3 * UI)
    assert offset["right"] - offset["left"] < plain["right"] - plain["left"] - 0.05 * UI
    # a 1 needs the offset plus the noise's multiple at twice the rate, since a 0 never fails
    side = ramp_crossing(0.4, 0.3, 0.1, margin.rate_multiple(2e-12) * 5e-3 + 10e-3)
    assert offset["right"] - offset["lock"] == pytest.approx(side, abs=2e-3 * UI)


# sides

def test_worse_side_in_both_orders():
    early, total = margin.margin_terms(0.2, 0.3, 0.03, 0.05)
    late, other = margin.margin_terms(0.3, 0.2, 0.03, 0.05)
    assert early[0][1] == late[0][1] == 0.2
    assert "early" in early[0][0] and "late" in late[0][0]
    assert total == other == pytest.approx(0.2 - 0.08)


def test_mirrored_pulse_swaps_the_sides():
    times, pulse = skewed()
    forward = margin.statistical_window(times, pulse, 3e-3)
    backward = margin.statistical_window(times, pulse[::-1], 3e-3)
    sides = (forward["lock"] - forward["left"], forward["right"] - forward["lock"])
    flipped = (backward["lock"] - backward["left"], backward["right"] - backward["lock"])
    assert sides[0] > sides[1] + 0.03 * UI
    assert flipped == pytest.approx(sides[::-1], abs=2e-3 * UI)
    early = margin.margins(parameter_text(times, pulse[::-1]), "long", 6)
    late = margin.margins(parameter_text(times, pulse), "long", 6)
    assert "early" in early["normal"]["terms"][0][0] and "late" in late["normal"]["terms"][0][0]
    assert early["normal"]["margin_ui"] == pytest.approx(late["normal"]["margin_ui"], abs=2e-3)


# terms move the figure the right way

def synthetic():
    times, pulse = trapezoid(0.6, 0.1, 0.8, centre=9 * UI)
    return times, pulse + np.interp(times, [9.5 * UI, 10.5 * UI, 11.5 * UI], [0.0, 0.015, 0.0])


def test_more_noise_lowers_both_margins():
    times, pulse = synthetic()
    quiet = margin.margins(parameter_text(times, pulse, 4.0), "long", 6)
    noisy = margin.margins(parameter_text(times, pulse, 8.0), "long", 6)
    assert noisy["noise_mv"] == pytest.approx(8.0)
    for mode in ("normal", "ssc"):
        assert noisy[mode]["margin_ui"] < quiet[mode]["margin_ui"] - 0.01


def test_more_jitter_narrows_the_window():
    times, pulse = synthetic()
    widths = [margin.statistical_window(times, pulse, 4e-3, jitter)["right"]
              - margin.statistical_window(times, pulse, 4e-3, jitter)["left"] for jitter in (0.0, 0.01, 0.02)]
    assert widths[0] > widths[1] + 0.01 * UI > widths[2] + 0.02 * UI


def test_each_loss_lowers_the_margin():
    _, base = margin.margin_terms(0.3, 0.25, 0.03, 0.05)
    assert margin.margin_terms(0.3, 0.25, 0.06, 0.05)[1] == pytest.approx(base - 0.03)
    assert margin.margin_terms(0.3, 0.25, 0.03, 0.07)[1] == pytest.approx(base - 0.02)
    assert margin.margin_terms(0.3, 0.25, 0.03, 0.05, 0.042)[1] == pytest.approx(base - 0.042)


def test_clock_path_takes_all_of_data_to_edge_and_half_of_even_to_odd():
    assert margin.clock_path_ui(0.02, 0.04) == pytest.approx(0.05)
    assert margin.clock_path_ui(0.04, 0.04) == pytest.approx(0.06)
    assert margin.clock_path_ui(0.02, 0.08) == pytest.approx(0.09)
    assert margin.clock_path_ui(-0.02, -0.04) == pytest.approx(0.05)


def limits_file(path, rows):
    text = "".join(f'[[spec]]\nname = "{name}"\nfigure = "x.{name}"\nmax = {limit}\nunit = "UI"\n\n'
                   for name, limit in rows)
    path.write_text(text)
    return path


def test_row_limits_from_the_lock(tmp_path):
    assert margin.row_limit(margin.EVEN_ODD_ROW) == pytest.approx(0.02)
    assert margin.row_limit(margin.DATA_EDGE_ROW) == pytest.approx(0.04)
    assert margin.row_limit(margin.OFFSET_ROW) == pytest.approx(12)
    path = limits_file(tmp_path / "limits.toml", [(margin.EVEN_ODD_ROW, 0.03)])
    assert margin.row_limit(margin.EVEN_ODD_ROW, path) == pytest.approx(0.03)
    with pytest.raises(ValueError):
        margin.row_limit(margin.DATA_EDGE_ROW, path)
    twice = limits_file(tmp_path / "twice.toml", [(margin.EVEN_ODD_ROW, 0.03), (margin.EVEN_ODD_ROW, 0.02)])
    with pytest.raises(ValueError):
        margin.row_limit(margin.EVEN_ODD_ROW, twice)
    garbled = limits_file(tmp_path / "garbled.toml", [(margin.EVEN_ODD_ROW, '"wide"')])
    with pytest.raises(ValueError):
        margin.row_limit(margin.EVEN_ODD_ROW, garbled)


def test_wider_clock_rows_and_offset_row_lower_the_margin(tmp_path):
    times, pulse = synthetic()
    text = parameter_text(times, pulse)
    base = margin.margins(text, "long", 6)
    assert base["clock_ui"] == pytest.approx(0.05)
    assert base["offset_mv"] == pytest.approx(12.0)
    wider = limits_file(tmp_path / "limits.toml", [(margin.EVEN_ODD_ROW, 0.04), (margin.DATA_EDGE_ROW, 0.06),
                                                   (margin.OFFSET_ROW, 12)])
    found = margin.margins(text, "long", 6, limits=wider)
    assert found["normal"]["margin_ui"] == pytest.approx(base["normal"]["margin_ui"] - 0.03, abs=1e-9)
    looser = limits_file(tmp_path / "looser.toml", [(margin.EVEN_ODD_ROW, 0.02), (margin.DATA_EDGE_ROW, 0.04),
                                                    (margin.OFFSET_ROW, 20)])
    assert margin.margins(text, "long", 6, limits=looser)["normal"]["margin_ui"] < base["normal"]["margin_ui"] - 0.01


def test_sawtooth_at_the_bottom_of_the_sweep():
    assert margin.sawtooth_ui() == pytest.approx(5300e-6 * 512 / 2 / 32)
    assert margin.sawtooth_ui() == pytest.approx(0.0424, abs=1e-4)


def test_dither_codes():
    assert margin.dither_codes(4, 1 / 8) == 1
    assert margin.dither_codes(2, 1 / 8) == 1
    assert margin.dither_codes(8, 1 / 8) == 2
    assert margin.dither_codes(4, 1 / 2) == 3
    with pytest.raises(ValueError):
        margin.dither_codes(0, 1 / 8)


def test_larger_code_step_and_latency_lower_the_margin():
    times, pulse = synthetic()
    even = margin.margins(parameter_text(times, pulse, 4.0), "long", 6)
    uneven = margin.margins(parameter_text(times, pulse, 4.0, wide_code=(20, 4.0)), "long", 6)
    assert even["code_ui"] == pytest.approx(1 / 32, rel=1e-4)
    assert uneven["code_ui"] == pytest.approx(4e-12 / UI, rel=1e-4)
    assert uneven["normal"]["dither_ui"] == pytest.approx(4e-12 / UI, rel=1e-4)
    assert uneven["normal"]["margin_ui"] == pytest.approx(even["normal"]["margin_ui"] - 4e-12 / UI + 1 / 32, abs=1e-5)
    slow = margin.margins(parameter_text(times, pulse, 4.0), "long", 6, latency=8)
    assert slow["normal"]["margin_ui"] == pytest.approx(even["normal"]["margin_ui"] - 1 / 32, abs=1e-5)


def test_spread_spectrum_margin_is_lower_by_the_sawtooth():
    times, pulse = synthetic()
    found = margin.margins(parameter_text(times, pulse), "long", 6)
    assert found["ssc"]["margin_ui"] == pytest.approx(found["normal"]["margin_ui"] - margin.sawtooth_ui())
    assert found["normal"]["margin_ui"] == pytest.approx(
        min(found["left_ui"], found["right_ui"]) - found["normal"]["dither_ui"] - 0.04 - 0.02 / 2)


def test_tracking_step_from_the_package(tmp_path):
    assert margin.tracking_phase_step() == pytest.approx(1 / 8)
    assert margin.tracking_phase_step(ssc=True) == pytest.approx(1 / 8)
    text = margin.PACKAGE.read_text().replace("PHASE_GAIN_TRK_RESET = 3'd3", "PHASE_GAIN_TRK_RESET = 3'd4")
    package = tmp_path / "cdr_pkg.sv"
    package.write_text(text)
    assert margin.tracking_phase_step(path=package) == pytest.approx(1 / 4)
    package.write_text(text.replace("PHASE_GAIN_TRK_RESET", "PHASE_GAIN_TRACK"))
    with pytest.raises(ValueError):
        margin.tracking_phase_step(path=package)


# inputs that must fail

@pytest.mark.parametrize("line", [None, "noise_mv", "noise_mv many", "noise_mv nan", "noise_mv -4", "noise_mv 0",
                                  "noise_mv 4 5"])
def test_missing_or_garbled_noise_fails(line):
    times, pulse = synthetic()
    text = replaced(parameter_text(times, pulse), "noise_mv", line)
    with pytest.raises(ValueError):
        margin.margins(text, "long", 6)


def test_noise_twice_fails():
    times, pulse = synthetic()
    with pytest.raises(ValueError):
        margin.margins(parameter_text(times, pulse, extra=["noise_mv 3.0"]), "long", 6)


def test_missing_pulse_or_decisions_fails():
    times, pulse = synthetic()
    text = parameter_text(times, pulse)
    with pytest.raises(ValueError):
        margin.margins(text, "long", 5)
    with pytest.raises(ValueError):
        margin.margins(replaced(text, "decision", None), "long", 6)


def test_closed_eye_gives_an_empty_window_and_a_negative_margin():
    times, pulse = synthetic()
    closed = margin.statistical_window(times, 0.15 * pulse, 5e-3)
    assert closed["closed"]
    assert closed["left"] == closed["lock"] == closed["right"]
    shown = margin.statistical_window(times, pulse, 5e-3)
    assert not shown["closed"] and shown["left"] < shown["lock"] < shown["right"]
    found = margin.margins(parameter_text(times, 0.15 * pulse), "long", 6)
    assert found["closed"] and found["left_ui"] == found["right_ui"] == 0.0
    for mode in ("normal", "ssc"):
        others = sum(value for _, value in found[mode]["terms"][1:])
        assert found[mode]["margin_ui"] == pytest.approx(others) and others < -0.05
    assert found["ssc"]["margin_ui"] < found["normal"]["margin_ui"]


def test_open_window_refuses_garbled_rates():
    phases = np.arange(5.0)
    with pytest.raises(ValueError):
        margin.open_window(phases, np.ones(4), 2.0)
    with pytest.raises(ValueError):
        margin.open_window(phases, np.array([1.0, 1e-20, np.nan, 1e-20, 1.0]), 2.0)
    with pytest.raises(ValueError):
        margin.open_window(phases, np.array([1.0, 1e-20, -1e-20, 1e-20, 1.0]), 2.0)
    assert margin.open_window(phases, np.full(5, 0.1), 2.0) == (2.0, 2.0)


@pytest.mark.parametrize("noise, jitter", [(0.0, 0.01), (-1e-3, 0.01), (math.nan, 0.01), (5e-3, -0.01),
                                           (5e-3, math.nan)])
def test_bad_noise_or_jitter_fails(noise, jitter):
    times, pulse = trapezoid(0.4, 0.3, 0.4)
    with pytest.raises(ValueError):
        margin.statistical_window(times, pulse, noise, jitter)


def test_bad_window_inputs_fail():
    with pytest.raises(ValueError):
        margin.margin_terms(math.nan, 0.2, 0.03, 0.05)
    with pytest.raises(ValueError):
        margin.margin_terms(0.2, 0.2, -0.03, 0.05)


# residual offset

def test_trim_residual_is_half_a_step_and_the_dc_the_trim_never_saw():
    times, pulse = synthetic()
    text = parameter_text(times, pulse)
    assert margin.trim_residual(text, "long", 6) == pytest.approx(0.75e-3)
    text = replaced(text, "dc", "dc long 6 -2.0")
    assert margin.trim_residual(text, "long", 6) == pytest.approx(2.75e-3)
    text = replaced(text, "cal_dc_mv", "cal_dc_mv 1.0")
    assert margin.trim_residual(text, "long", 6) == pytest.approx(3.75e-3)
    found = margin.margins(text, "long", 6)
    assert found["own_offset_mv"] == pytest.approx(3.75)
    # the offset row's 12 mV after trim, and the 3 mV of dc that the trim never saw
    assert found["offset_mv"] == pytest.approx(15.0)
    assert margin.margins(text, "long", 6, offset=0.0)["normal"]["margin_ui"] > found["normal"]["margin_ui"]


@pytest.mark.parametrize("name, line", [("dc", None), ("dc", "dc long 6 wide"), ("cal_dc_mv", None),
                                        ("trim_step", "trim_step de inf")])
def test_missing_or_garbled_offset_inputs_fail(name, line):
    times, pulse = synthetic()
    text = replaced(parameter_text(times, pulse), name, line)
    with pytest.raises(ValueError):
        margin.trim_residual(text, "long", 6)


# the model's own excursion about its lock

WORD_PS = 16 * UI * 1e12
EVEN = (100e-12 + margin.PERIOD / 64 * np.arange(64))


def far_end(ppm=0.0, start_ps=3.0):
    return model.Sent("prbs7", start_ps, UI * 1e12 / (1 + ppm * 1e-6), ppm, np.zeros(1, dtype=np.uint8))


def tracking(codes, state=margin.STATE_TRACK):
    times = WORD_PS * (1 + np.arange(len(codes)))
    return model.words_array(times, np.zeros(len(codes)), code_d=codes, state=np.full(len(codes), state))


def test_two_codes_either_side_of_the_median():
    words = tracking([10, 11, 10, 12, 10, 10, 9, 10])
    places = margin.sampling_places(words, far_end(), EVEN, 0.0)
    assert np.ptp(places) == pytest.approx(3 / 32, abs=1e-9)
    assert margin.excursion_ui(places) == pytest.approx(2 / 32, abs=1e-9)


@pytest.mark.parametrize("spike", [3, -3])
def test_a_spike_either_way_counts_alike(spike):
    codes = [20] * 20
    codes[7] += spike
    places = margin.sampling_places(tracking(codes), far_end(), EVEN, 0.0)
    assert margin.excursion_ui(places) == pytest.approx(3 / 32, abs=1e-9)


def test_codes_that_follow_the_drift_stay_within_half_a_code():
    # the far end runs 300 ppm fast, so its bits slide earlier by 0.0048 UI a word, and a code that
    # follows them rounded to the nearest keeps every sample within half a code of one place
    count = 4000
    times = WORD_PS * (1 + np.arange(count))
    sent = far_end(300)
    bases = times - np.mod(times, margin.PERIOD * 1e12)
    wanted = np.mod(0.5 * sent.ui_far_ps - (bases - sent.start_ps), sent.ui_far_ps)
    codes = np.mod(np.round(wanted / (UI * 1e12 / 32)), 64)
    words = model.words_array(times, np.zeros(count), code_d=codes.astype(int), state=np.full(count, margin.STATE_TRACK))
    places = margin.sampling_places(words, sent, EVEN, 0.0)
    assert margin.excursion_ui(places) < 0.5 / 32 + 0.005
    drifting = margin.sampling_places(model.words_array(times, np.zeros(count), code_d=np.full(count, 16),
                                                        state=np.full(count, margin.STATE_TRACK)), sent, EVEN, 0.0)
    assert np.ptp(drifting) == pytest.approx(count * 16 * 300e-6, rel=0.01)


def test_words_before_the_window_or_not_tracking_are_left_out():
    codes = [30, 10, 10, 11, 10]
    words = tracking(codes)
    assert margin.excursion_ui(margin.sampling_places(words, far_end(), EVEN, 1.5 * WORD_PS)) == pytest.approx(1 / 32)
    words["state"][0] = 2
    assert margin.excursion_ui(margin.sampling_places(words, far_end(), EVEN, 0.0)) == pytest.approx(1 / 32)


def test_no_tracking_words_or_bad_codes_fail():
    with pytest.raises(ValueError):
        margin.sampling_places(tracking([10, 10, 10], state=2), far_end(), EVEN, 0.0)
    with pytest.raises(ValueError):
        margin.sampling_places(tracking([10, 70, 10]), far_end(), EVEN, 0.0)
    with pytest.raises(ValueError):
        margin.sampling_places(tracking([10, 10, 10]), far_end(), EVEN[:60], 0.0)


def test_excursion_beyond_the_bound_sets_the_dither():
    times, pulse = synthetic()
    text = parameter_text(times, pulse)
    plain = margin.margins(text, "long", 6)
    small = margin.margins(text, "long", 6, excursions={"normal": 0.01, "ssc": 0.01})
    large = margin.margins(text, "long", 6, excursions={"normal": 0.07, "ssc": 0.09})
    assert small["normal"]["margin_ui"] == pytest.approx(plain["normal"]["margin_ui"])
    assert large["normal"]["dither_ui"] == pytest.approx(0.07)
    assert large["normal"]["margin_ui"] == pytest.approx(plain["normal"]["margin_ui"] - 0.07 + plain["normal"]["bound_ui"])
    assert large["ssc"]["margin_ui"] == pytest.approx(plain["ssc"]["margin_ui"] - 0.09 + plain["ssc"]["bound_ui"])
    for bad in ({"normal": -0.01}, {"normal": math.nan}, {"fast": 0.01}):
        with pytest.raises(ValueError):
            margin.margins(text, "long", 6, excursions=bad)


def test_odd_sampler_skew_counts_against_the_common_lock():
    # the odd samplers' instants sit 6 ps early for half the codes: pooled with the even ones they
    # stray about 3 ps each side of the common median, where each alone would not stray at all
    odd = EVEN + margin.PERIOD / 2 - np.where(np.arange(64) < 32, 6e-12, 0.0)
    words = tracking([10] * 12)
    even_places = margin.sampling_places(words, far_end(), EVEN, 0.0, EVEN[0])
    odd_places = margin.sampling_places(words, far_end(), odd, 0.0, EVEN[0])
    assert margin.excursion_ui(odd_places) == pytest.approx(0.0, abs=1e-12)
    assert margin.excursion_ui(even_places, odd_places) == pytest.approx(3e-12 / UI, abs=1e-6)
    assert margin.excursion_ui(odd_places, even_places) == pytest.approx(3e-12 / UI, abs=1e-6)
    with pytest.raises(ValueError):
        margin.excursion_ui()
