# loop budget against loops and sums with known answers

import csv
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SOURCE = Path(__file__).resolve().parent.parent / "model" / "budget.py"
SPEC = importlib.util.spec_from_file_location("budget", SOURCE)
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

HEADER = ["row", "where", "value", "unit", "netlist"]


def values_file(path, rows, header=HEADER):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)
    return path


# detector and loop gains

def test_bang_bang_gain_at_known_sigma():
    assert budget.bang_bang_gain(0.01) == pytest.approx(39.8942, rel=1e-5)
    assert budget.bang_bang_gain(0.05) == pytest.approx(7.97885, rel=1e-5)


def test_tracking_loop_gain():
    kp, kf = budget.loop_gains(0.01, 2**3 * 2**-6, 2**1 * 2**-12, 32)
    assert kp == pytest.approx(3.0 * 39.8942 / 256, rel=1e-5)
    assert kf == pytest.approx(3.0 * 39.8942 / 32 / 2048, rel=1e-5)


def test_drift_of_300_ppm():
    assert budget.ppm_to_codes(300) == pytest.approx(0.1536)
    assert budget.slew_codes(1 / 8) == pytest.approx(0.125 + 0.256)
    assert budget.dither_codes(1 / 8) == pytest.approx(0.5)


# bandwidth

@pytest.mark.parametrize("kp", [0.02, 0.1, 0.5])
def test_first_order_bandwidth_closed_form(kp):
    # H(z) = Kp / (z - 1 + Kp) is at -3 dB where cos(wT) = (1 + (1 - Kp)^2 - 2 Kp^2) / (2 (1 - Kp))
    period = 1.25e-9
    angle = math.acos((1 + (1 - kp) ** 2 - 2 * kp**2) / (2 * (1 - kp)))
    bandwidth, peaking = budget.bandwidth_and_peaking(kp, 0, 1, period)
    assert bandwidth == pytest.approx(angle / (2 * math.pi * period), rel=1e-6)
    assert abs(peaking) < 1e-3


def test_latency_raises_peaking():
    _, fast = budget.bandwidth_and_peaking(0.2, 0, 1, 1.25e-9)
    _, slow = budget.bandwidth_and_peaking(0.2, 0, 4, 1.25e-9)
    assert fast < 0.01 < 1 < slow


# largest root

def test_first_order_roots():
    assert budget.largest_root(0.5, 0, 1) == pytest.approx(0.5)
    assert budget.largest_root(2.5, 0, 1) == pytest.approx(1.5)


def test_first_order_limit_with_four_words():
    limit = 2 * math.sin(math.pi / 14)
    assert budget.stability_limit(4) == pytest.approx(limit, rel=1e-6)
    assert budget.largest_root(limit - 0.005, 0, 4) < 1 < budget.largest_root(limit + 0.005, 0, 4)


def test_second_order_roots():
    # z^2 + (Kp + Kf - 2) z + (1 - Kp)
    stable = np.roots([1, 0.5 + 0.01 - 2, 1 - 0.5])
    assert budget.largest_root(0.5, 0.01, 1) == pytest.approx(max(abs(stable)))
    assert budget.largest_root(0.5, 0.01, 1) < 1
    assert budget.largest_root(0.5, 3.5, 1) == pytest.approx(1 + math.sqrt(0.5))


def test_gain_sets_are_unstable_as_linear_loops():
    for phase_step, frequency_step in budget.GAIN_SETS.values():
        kp, kf = budget.loop_gains(0.01, phase_step, frequency_step, 32)
        assert budget.largest_root(kp, kf, 4) > 1


# sampling margin

def test_eye_side_sum():
    terms, side = budget.eye_side(0.5, 80, 8, 0, 7, 0.01, 7)
    assert [value for _, value in terms] == pytest.approx([0.25, -0.05, 0, -0.07])
    assert side == pytest.approx(0.13)


def test_noise_term():
    # 7 x 2 mV rms through a slope of 80 mV over 0.5 UI
    terms, side = budget.eye_side(0.5, 80, 8, 2, 7, 0.01, 7)
    assert dict(terms)["sampler noise through the eye's slope"] == pytest.approx(-0.0875)
    assert side == pytest.approx(0.13 - 0.0875)
    doubled, _ = budget.eye_side(0.5, 80, 8, 4, 7, 0.01, 7)
    assert dict(doubled)["sampler noise through the eye's slope"] == pytest.approx(-0.175)
    own, _ = budget.eye_side(0.5, 80, 8, 2, 3.5, 0.01, 7)
    assert dict(own)["sampler noise through the eye's slope"] == pytest.approx(-0.04375)


def test_noise_at_ber_takes_as_much_as_that_offset():
    multiple = budget.stats.norm.isf(budget.BER)
    assert multiple == pytest.approx(7.034, abs=1e-3)
    noisy, _ = budget.eye_side(0.5, 80, 0, 4, multiple, 0, multiple)
    offset, _ = budget.eye_side(0.5, 80, 4 * multiple, 0, multiple, 0, multiple)
    assert dict(noisy)["sampler noise through the eye's slope"] == pytest.approx(
        dict(offset)["residual offset through the eye's slope"])


def test_eye_side_sign_of_inputs_does_not_matter():
    _, plus = budget.eye_side(0.5, 80, 8, 2, 7, 0.01, 7)
    _, minus = budget.eye_side(0.5, 80, -8, -2, 7, -0.01, 7)
    assert minus == pytest.approx(plus)


def test_eye_side_at_eye_floor():
    terms, _ = budget.eye_side(0.35, 50, 12, 0, 0, 0, 0)
    assert terms[0][1] + terms[1][1] == pytest.approx(0.175 - 0.084)


def test_closed_eye_raises():
    with pytest.raises(ValueError):
        budget.eye_side(0.3, 0, 3, 1, 7, 0.01, 7)
    with pytest.raises(ValueError):
        budget.sampling_margin(0, 80, 3, 1)


def test_margin_takes_the_rows_terms_from_margin_py():
    # one side of 0.13 UI less 1 code of dither and 0.04 + 0.02 / 2 UI of clock path
    side_terms, terms, total = budget.sampling_margin(0.5, 80, 8, 0, multiple=7)
    assert sum(value for _, value in side_terms) == pytest.approx(0.13)
    assert [name for name, _ in terms] == [name for name, _ in budget.margin.margin_terms(0.1, 0.1, 0.03, 0.05)[0]]
    assert [value for _, value in terms] == pytest.approx([0.13, -1 / 32, -0.05])
    assert total == pytest.approx(0.13 - 1 / 32 - 0.05)
    _, ssc, with_sawtooth = budget.sampling_margin(0.5, 80, 8, 0, budget.ssc_sawtooth_ui(), multiple=7)
    assert dict(ssc)["spread-spectrum sawtooth"] == pytest.approx(-0.0424, abs=1e-4)
    assert with_sawtooth == pytest.approx(total - budget.ssc_sawtooth_ui())


def test_dither_follows_the_logic_package():
    assert budget.tracking_dither_ui() == pytest.approx(1 / 32)
    assert budget.GAIN_SETS["tracking"][0] == pytest.approx(budget.margin.tracking_phase_step())


def test_worst_eye_lowers_the_margin():
    _, _, prbs7 = budget.sampling_margin(0.797, 202.45, 7.25, 5.655)
    _, _, worst = budget.sampling_margin(0.797, 185.5, 7.25, 5.655)
    assert worst < prbs7 - 0.01


# values file

def test_values_worst_at_ss_either_order(tmp_path):
    rows = [
        ["eye_height_worst", "ss temp=0", "60", "mVppd", "schematic"],
        ["eye_height_worst", "ss temp=100", "55", "mVppd", "schematic"],
        ["eye_height_worst", "tt", "40", "mVppd", "schematic"],
        ["eye_height", "ss", "30", "mVppd", "schematic"],
        ["eye_width", "ss", "0.41", "UI", "schematic"],
        ["offset_after_trim", "ss", "4", "mV", "schematic"],
        ["offset_after_trim", "ss temp=0", "9", "mV", "schematic"],
        ["margin_ss", "ss", "0.012", "UI", "model"],
        ["margin_ssc_ss", "ss", "-0.004", "UI", "model"],
        ["ctle_peaking_long", "ss temp=0", "13.0", "dB", "schematic"],
    ]
    for order in (rows, rows[::-1]):
        found = budget.read_signoff_values(values_file(tmp_path / "values.csv", order))
        assert found == {"eye_height_worst": (55.0, "schematic"), "eye_width": (0.41, "schematic"),
                         "offset_after_trim": (9.0, "schematic"), "margin_ss": (0.012, "model"),
                         "margin_ssc_ss": (-0.004, "model")}


def test_printout_reads_the_worst_eye_and_the_margin_rows(tmp_path, capsys):
    rows = [["eye_height_worst", "ss", "150", "mVppd", "schematic"],
            ["eye_height", "ss", "333", "mVppd", "schematic"],
            ["eye_width", "ss", "0.8", "UI", "schematic"],
            ["offset_after_trim", "ss", "5", "mV", "schematic"],
            ["margin_ss", "ss", "0.0123", "UI", "model"]]
    budget.print_margin(values_file(tmp_path / "values.csv", rows), True)
    text = capsys.readouterr().out
    assert "measured eye_height_worst 150 mVppd" in text and "333" not in text
    assert "+0.0123 UI (margin_ss, model)" in text
    assert "no margin_ssc_ss row" in text
    _, _, total = budget.sampling_margin(0.8, 150, 5, budget.SAMPLER_NOISE_MV + 2 * budget.SAMPLER_NOISE_ERROR_MV)
    assert f"{total:+13.4f} UI" in text.splitlines()[-4]


def test_targets_when_no_values_file(tmp_path):
    inputs = budget.margin_inputs(tmp_path / "values.csv", named=False)
    assert {row: value for row, (value, _) in inputs.items()} == budget.TARGETS
    assert all(source == "design target" for _, source in inputs.values())


def test_targets_for_rows_the_file_lacks(tmp_path):
    path = values_file(tmp_path / "values.csv", [["eye_width", "ss", "0.4", "UI", "schematic"]])
    inputs = budget.margin_inputs(path, named=False)
    assert inputs["eye_width"][0] == 0.4 and "sign-off" in inputs["eye_width"][1]
    assert inputs["eye_height_worst"][0] == 80 and "has no ss value" in inputs["eye_height_worst"][1]


@pytest.mark.parametrize("header, rows", [
    (["row", "where", "value"], []),
    (HEADER, [["eye_height_worst", "ss", "fifty", "mVppd", "schematic"]]),
    (HEADER, [["eye_height_worst", "ss", "nan", "mVppd", "schematic"]]),
    (HEADER, [["eye_height_worst", "ss", "0.05", "V", "schematic"]]),
    (HEADER, [["eye_height_worst", "ss", "50", "mVppd"]]),
    (HEADER, [["margin_ss", "ss", "0.01", "mV", "model"]]),
    (HEADER, [["", "ss", "50", "mVppd", "schematic"]]),
    (HEADER, [["ctle_peaking_long", "tt", "?", "dB", "schematic"]]),
])
def test_garbled_values_file_raises(tmp_path, header, rows):
    path = values_file(tmp_path / "values.csv", rows, header)
    with pytest.raises(ValueError):
        budget.read_signoff_values(path)


def test_empty_values_file_raises(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(ValueError):
        budget.read_signoff_values(path)


def test_script_fails_on_garbled_or_missing_file(tmp_path, capsys):
    garbled = values_file(tmp_path / "values.csv", [["eye_width", "ss", "wide", "UI", "schematic"]])
    assert budget.main([str(garbled)]) != 0
    assert budget.main([str(tmp_path / "absent.csv")]) != 0
    assert "absent.csv" in capsys.readouterr().err


# reference table

def test_repeated_peaking_is_found():
    points = {point[:3]: point for point in budget.REFERENCE_POINTS}
    assert budget.repeated_peaking(points[0.05, "1/4", "1/1024"], budget.REFERENCE_POINTS) == "1/2"
    assert budget.repeated_peaking(points[0.05, "1/4", "1/4096"], budget.REFERENCE_POINTS) is None


def test_linear_frequency_steps():
    assert [budget.linear_frequency_step(2.0**k / 4096) * 4096 for k in range(4)] == [1, 2, 3, 4]


# spread-spectrum terms

def test_sawtooth_at_5300_ppm():
    # 5,300 ppm of 512 codes a word is 2.71 codes a word, half of it each side of 32 codes a UI
    assert budget.ssc_sawtooth_ui() == pytest.approx(5300e-6 * 512 / 2 / 32, rel=1e-9)
    assert budget.ssc_sawtooth_ui() == pytest.approx(0.0424, abs=1e-4)


def test_ppm_and_codes_round_trip():
    assert budget.codes_to_ppm(1) == pytest.approx(1953.125)
    assert budget.codes_to_ppm(budget.ppm_to_codes(-2500)) == pytest.approx(-2500)
