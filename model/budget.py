#!/usr/bin/env python3
# Clock-recovery loop and sampling-margin budget: model arithmetic, no simulation

import argparse
import csv
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy import optimize, stats

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/flex_reach/spec/values.csv"

# lane
BAUD = 12.8e9
CODES_PER_UI = 32
WORD_BITS = 16
UPDATE = WORD_BITS / BAUD
LATENCY = 4
VOTE_GAIN = 3.0
SIGMA_J = 0.01
FREQUENCY_LIMIT_PPM = 500
TRACKED_PPM = 300
BER = 1e-12

GAIN_SETS = {
    "acquisition": (2**6 * 2**-6, 2**3 * 2**-12),
    "tracking": (2**3 * 2**-6, 2**1 * 2**-12),
}

# design targets at ss, and the sign-off rows that measure them
TARGETS = {"eye_height": 80.0, "eye_width": 0.5, "offset_after_trim": 3.0}
UNITS = {"eye_height": "mVppd", "eye_width": "UI", "offset_after_trim": "mV"}
WORST = {"eye_height": min, "eye_width": min, "offset_after_trim": max}
DUTY_ERROR = 0.01
# sampler_noise_mv and the standard error of its fit at ss, from the lane bench of the sign-off
# run of .ci/run on commit 785c42c (one sampler at code 32, 200 decisions, schematic)
SAMPLER_NOISE_MV = 4.595
SAMPLER_NOISE_ERROR_MV = 0.53

# The measured ss eye and clock path when no values file is at hand: the sign-off run of .ci/run on
# commit 785c42c (lane bench at ss, clock_mismatch bench at tt over 10 seeds, schematic)
MEASURED_SOURCE = "sign-off run of .ci/run on commit 785c42c at ss, transistors (schematic)"
MEASURED_SS = {"eye_height": 202.45, "eye_width": 0.793, "offset_after_trim": 7.25}
CLOCK_PATH_SOURCE = "clock_mismatch bench of the sign-off run of .ci/run on commit 785c42c at tt"
CLOCK_PATH = {"clock_even_odd_error": 0.0158, "clock_data_edge_error": 0.0219}
CLOCK_ROWS = tuple(CLOCK_PATH)
EVEN_ODD_ALLOWANCE = 0.02
DATA_EDGE_ALLOWANCE = 0.04

# spread-spectrum mode
SSC_SLEW_CODES = 4
SSC_FREQUENCY_LIMIT = 12288
SSC_PRESET_PPM = -2500
SSC_HIGHEST_PPM = 300
SSC_LOWEST_PPM = -5300
SSC_SLOPE_PPM_PER_US = 330
SSC_TRACK_K, SSC_TRACK_J = 3, 2
# half-beats in which the votes help and hurt become equal at about 8/L codes a word
PULL_IN_CODES = 8
PS_PER_CODE = 1e12 / BAUD / CODES_PER_UI
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Published points of the table on the slide "CDR Frequency Response (cont'd)" of "Digital Clock
# and Data Recovery for High-Speed Serial Data Links" (Ken Evans): sigma_j (UI), phug, frug,
# bandwidth (MHz), peaking (dB), at an update period of 2 ns, 512 steps a UI and vote gain 3.0.
# The sigma_j = 0.05 UI block is complete, the other two are sampled.
REFERENCE_POINTS = [
    (0.01, "1/8", "1/4096", 3.012, 0.4267),
    (0.01, "1/8", "1/512", 3.545, 1.3393),
    (0.01, "1", "1/4096", 25.539, 0.0087),
    (0.01, "1", "1/512", 25.608, 0.0337),
    (0.03, "1/8", "1/4096", 1.115, 1.0568),
    (0.03, "1/4", "1/1024", 2.151, 0.8421),
    (0.03, "1/2", "1/2048", 3.88, 0.1787),
    (0.03, "1", "1/512", 7.826, 0.0946),
    (0.05, "1/8", "1/4096", 0.736, 1.5644),
    (0.05, "1/8", "1/2048", 0.886, 2.5744),
    (0.05, "1/8", "1/1024", 1.017, 3.3691),
    (0.05, "1/8", "1/512", 1.133, 4.0333),
    (0.05, "1/4", "1/4096", 1.213, 0.5144),
    (0.05, "1/4", "1/2048", 1.304, 0.9142),
    (0.05, "1/4", "1/1024", 1.391, 0.4029),
    (0.05, "1/4", "1/512", 1.474, 0.5161),
    (0.05, "1/2", "1/4096", 2.301, 0.151),
    (0.05, "1/2", "1/2048", 2.347, 0.2822),
    (0.05, "1/2", "1/1024", 2.394, 0.4029),
    (0.05, "1/2", "1/512", 2.44, 0.5161),
    (0.05, "1", "1/4096", 4.586, 0.0413),
    (0.05, "1", "1/2048", 4.609, 0.0795),
    (0.05, "1", "1/1024", 4.633, 0.1161),
    (0.05, "1", "1/512", 4.656, 0.1514),
]
REFERENCE_PERIOD = 2e-9
REFERENCE_STEPS_PER_UI = 512
REFERENCE_LATENCY = 1
REPRODUCING_PERIOD = 5 / 3 * 1e-9

# a point misses when either figure is further off than this
BANDWIDTH_TOLERANCE = 0.05
PEAKING_TOLERANCE_DB = 0.05


# phase detector and loop

def bang_bang_gain(sigma_j):
    """Kbb, votes per UI of phase error, of a bang-bang detector in Gaussian jitter of sigma_j UI."""
    return 1 / (sigma_j * math.sqrt(2 * math.pi))


def loop_gains(sigma_j, phase_step, frequency_step, steps_per_ui, vote_gain=VOTE_GAIN):
    """Kp and Kf: UI of correction an update for one UI of phase error, phase and frequency path."""
    detector = vote_gain * bang_bang_gain(sigma_j)
    return detector * phase_step / steps_per_ui, detector * frequency_step / steps_per_ui


def z_power(n):
    return np.r_[1.0, np.zeros(n)]


def characteristic(kp, kf, latency):
    """1 + L(z) = 0 as polynomial coefficients, highest power first.

    L(z) = z^(1-D) (Kp (z - 1) + Kf z) / (z - 1)^2, so a vote taken at update n moves the phase
    that is sampled at update n + D. Without a frequency path the loop is first order and the
    integrator's root at z = 1 is left out.
    """
    if kf == 0:
        return np.polyadd(np.polymul(z_power(latency - 1), [1, -1]), [kp])
    return np.polyadd(np.polymul(z_power(latency - 1), [1, -2, 1]), [kp + kf, -kp])


def largest_root(kp, kf, latency):
    return float(np.max(np.abs(np.roots(characteristic(kp, kf, latency)))))


def jitter_transfer(frequency, kp, kf, latency, period):
    z = np.exp(2j * np.pi * np.asarray(frequency) * period)
    open_loop = z ** (1 - latency) * (kp * (z - 1) + kf * z) / (z - 1) ** 2
    return open_loop / (1 + open_loop)


def bandwidth_and_peaking(kp, kf, latency, period):
    """-3 dB frequency (None when |H| stays above it up to Nyquist) and peak of |H| in dB."""
    def gain(f):
        return abs(jitter_transfer(f, kp, kf, latency, period))

    nyquist = 0.5 / period
    frequency = np.geomspace(nyquist * 1e-6, nyquist, 20001)
    magnitude = np.abs(jitter_transfer(frequency, kp, kf, latency, period))

    # peak, refined between grid points
    top = int(np.argmax(magnitude))
    peak = magnitude[top]
    if 0 < top < frequency.size - 1:
        refined = optimize.minimize_scalar(lambda f: -gain(f), method="bounded",
                                           bounds=(frequency[top - 1], frequency[top + 1]))
        peak = max(peak, -refined.fun)

    # first fall through -3 dB
    half_power = 1 / math.sqrt(2)
    below = np.flatnonzero(magnitude < half_power)
    if below.size == 0:
        bandwidth = None
    elif below[0] == 0:
        raise ArithmeticError(f"|H| is below -3 dB at {frequency[0]:.3g} Hz, under the frequency grid")
    else:
        i = below[0]
        bandwidth = optimize.brentq(lambda f: gain(f) - half_power, frequency[i - 1], frequency[i])
    return bandwidth, 20 * math.log10(peak)


def stability_limit(latency):
    """Largest Kp of a first-order loop with this latency that keeps every root inside the unit circle."""
    return optimize.brentq(lambda kp: largest_root(kp, 0, latency) - 1, 1e-3, 1.0, xtol=1e-9)


# bang-bang figures, in codes

def dither_codes(phase_step, latency=LATENCY):
    """Limit-cycle excursion: the phase runs on for the latency after each reversal of the vote."""
    return latency * phase_step


def slew_codes(phase_step, frequency_limit_ppm=FREQUENCY_LIMIT_PPM):
    """Accumulator slew an update with a constant vote and a saturated frequency register."""
    return phase_step + ppm_to_codes(frequency_limit_ppm)


def ppm_to_codes(ppm):
    """Phase drift an update, in codes, of a far end that is ppm away."""
    return ppm * 1e-6 * WORD_BITS * CODES_PER_UI


# sampling margin

def sampling_margin(eye_width, eye_height, offset, duty_error, dither, jitter_rms, jitter_multiple,
                    noise_rms=0.0, noise_multiple=None, edge_error=None, sawtooth=None):
    """Terms of the half-eye timing sum in UI, signed, and their total.

    The eye is taken as a diamond, so an offset narrows each side by offset * width / height, and
    sampler noise (mV rms) by noise_multiple times that much, at jitter_multiple unless given. The
    duty error is a fraction of the half-rate clock period (2 UI), and moves the falling-edge
    samplers by that much. The data-to-edge spacing error (UI) moves the data samples off the
    point that the edge samples centre, and the sawtooth (UI) is the phase that the data gains
    between two code steps in the spread-spectrum mode; each is a term only when given.
    """
    if noise_multiple is None:
        noise_multiple = jitter_multiple
    if eye_height <= 0 or eye_width <= 0:
        raise ValueError(f"the eye is closed ({eye_height:g} mVppd, {eye_width:g} UI), so it has no slope to budget")
    terms = [
        ("half the eye width", eye_width / 2),
        ("residual offset through the eye's slope", -abs(offset) * eye_width / eye_height),
        ("sampler noise through the eye's slope", -noise_multiple * abs(noise_rms) * eye_width / eye_height),
        ("duty-cycle error", -abs(duty_error) * 2),
        ("dither", -abs(dither)),
        ("random jitter", -jitter_multiple * jitter_rms),
    ]
    if edge_error is not None:
        terms.append(("data-to-edge spacing error", -abs(edge_error)))
    if sawtooth is not None:
        terms.append(("spread-spectrum sawtooth", -abs(sawtooth)))
    return terms, sum(value for _, value in terms)


def read_signoff_values(path):
    """Worst slow-corner value of each margin row in a sign-off values.csv, with its netlist."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise ValueError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields with a row and a place, "
                             f"read {fields}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value {text!r} is not finite")
        if row not in UNITS or not re.match(r"ss\b", where):
            continue
        if unit != UNITS[row]:
            raise ValueError(f"{path}:{number}: {row} is in {unit!r}, expected {UNITS[row]!r}")
        found.setdefault(row, []).append((value, netlist))
    return {row: WORST[row](pairs, key=lambda pair: pair[0]) for row, pairs in found.items()}


def margin_inputs(path, named):
    """Each margin figure at ss with the words that say where it came from."""
    if path.exists():
        measured = read_signoff_values(path)
    elif named:
        raise FileNotFoundError(f"{path}: no such values file")
    else:
        measured = {}

    inputs = {}
    for row, target in TARGETS.items():
        if row in measured:
            value, netlist = measured[row]
            inputs[row] = (value, f"sign-off row {row} at ss, transistors ({netlist})")
        elif path.exists():
            inputs[row] = (target, f"design target, as {path.name} has no ss value of {row}")
        else:
            inputs[row] = (target, "design target")
    return inputs


# reference table

def linear_frequency_step(frug):
    """The k-th label 2^k * 2^-12 read as (k + 1) * 2^-12."""
    return (round(math.log2(frug * 4096)) + 1) / 4096


def reference_figures(point, period=REFERENCE_PERIOD, latency=REFERENCE_LATENCY, frequency_step=None):
    sigma_j, phug, frug, _, _ = point
    frug = Fraction(frug) if frequency_step is None else frequency_step(Fraction(frug))
    kp, kf = loop_gains(sigma_j, float(Fraction(phug)), float(frug), REFERENCE_STEPS_PER_UI)
    bandwidth, peaking = bandwidth_and_peaking(kp, kf, latency, period)
    if bandwidth is None:
        raise ArithmeticError(f"no -3 dB point below Nyquist for reference point {point[:3]}")
    return bandwidth / 1e6, peaking


def misses(point, figures):
    """Which of bandwidth and peaking are outside the tolerance."""
    _, _, _, bandwidth, peaking = point
    return (abs(figures[0] / bandwidth - 1) > BANDWIDTH_TOLERANCE,
            abs(figures[1] - peaking) > PEAKING_TOLERANCE_DB)


def hits(points, **reading):
    return sum(not any(misses(point, reference_figures(point, **reading))) for point in points)


def repeated_peaking(point, points):
    """Another phase gain's row at the same sigma_j and frug that has the same published peaking."""
    for other in points:
        if other[0] == point[0] and other[2] == point[2] and other[1] != point[1] and other[4] == point[4]:
            return other[1]
    return None


CORRECTIONS = {
    "an update period of 5/3 ns": {"period": REPRODUCING_PERIOD},
    "frug stepped as 1, 2, 3, 4 x 2^-12": {"frequency_step": linear_frequency_step},
}


def miss_causes(point, points):
    """Plain causes of a point's misses under the table's own reading.

    Each figure that misses is blamed on the fewest corrections of the reading that clear it, and
    a peaking that no correction clears is checked for a repeat of another row's.
    """
    printed = misses(point, reference_figures(point))
    trials = [(), *[(name,) for name in CORRECTIONS], tuple(CORRECTIONS)]
    cleared = {}
    for names in trials:
        reading = {key: value for name in names for key, value in CORRECTIONS[name].items()}
        for figure, missed in enumerate(misses(point, reference_figures(point, **reading))):
            if printed[figure] and not missed:
                cleared.setdefault(figure, names)

    causes = []
    for figure, label in enumerate(("bandwidth", "peaking")):
        if not printed[figure]:
            continue
        if figure in cleared:
            causes.append(f"{label} fits " + " and ".join(cleared[figure]))
        elif figure == 1 and (other := repeated_peaking(point, points)):
            causes.append(f"published peaking repeats that of the phug {other} row (transcription, DR-11)")
        else:
            causes.append(f"{label} unexplained")
    return causes


# report

def codes_and_ui(codes):
    return f"{codes:.4g} code{'s' * (codes != 1)} ({codes / CODES_PER_UI:.4g} UI)"


def print_detector():
    kbb = bang_bang_gain(SIGMA_J)
    print("Bang-bang phase detector (model equations)")
    print(f"  Kbb = 1/(sigma_j sqrt(2 pi)) at sigma_j = {SIGMA_J} UI: {kbb:.2f} a UI, "
          f"{kbb / CODES_PER_UI:.4f} a code at {CODES_PER_UI} codes a UI")
    print(f"  with majority-vote gain {VOTE_GAIN}: {VOTE_GAIN * kbb:.1f} a UI, "
          f"{VOTE_GAIN * kbb / CODES_PER_UI:.3f} a code")
    print(f"  linear range +-2 sigma_j = +-{2 * SIGMA_J} UI, +-{2 * SIGMA_J * CODES_PER_UI:.2f} code")
    print()


def print_loop():
    limit = stability_limit(LATENCY)
    nyquist = 0.5 / UPDATE
    print(f"Linearised loop, latency {LATENCY} words ({LATENCY * UPDATE * 1e9:g} ns, the most the design allows), "
          f"update {UPDATE * 1e9:g} ns")
    print(f"  a first-order loop with {LATENCY} words of latency is stable for Kp below {limit:.3f} an update")
    print(f"  {'gain set':12} {'phase':>7} {'frequency':>9} {'Kp':>7} {'Kf':>8} {'largest':>8}  "
          f"{'-3 dB':>9} {'peaking':>8}")
    print(f"  {'':12} {'codes':>7} {'codes':>9} {'':>7} {'':>8} {'root':>8}  {'MHz':>9} {'dB':>8}")
    roots, bandwidths = [], []
    for name, (phase_step, frequency_step) in GAIN_SETS.items():
        kp, kf = loop_gains(SIGMA_J, phase_step, frequency_step, CODES_PER_UI)
        root = largest_root(kp, kf, LATENCY)
        bandwidth, peaking = bandwidth_and_peaking(kp, kf, LATENCY, UPDATE)
        roots.append(root)
        bandwidths.append(bandwidth)
        shown = "none" if bandwidth is None else f"{bandwidth / 1e6:.3g}"
        verdict = "UNSTABLE as a linear loop" if root > 1 else "stable"
        print(f"  {name:12} {str(Fraction(phase_step)):>7} {str(Fraction(frequency_step)):>9} {kp:7.3f} "
              f"{kf:8.5f} {root:8.4f}  {shown:>9} {peaking:8.2f}  {verdict}")
    if any(bandwidth is None for bandwidth in bandwidths):
        print(f"  (none: |H| stays above -3 dB up to Nyquist, {nyquist / 1e6:g} MHz)")
    if any(root > 1 for root in roots):
        print("  An unstable linear loop has no steady jitter transfer, so its bandwidth and peaking describe")
        print("  nothing. The loop is bang-bang and is budgeted by its dither and slew below.")
    print()

    need = ppm_to_codes(TRACKED_PPM)
    print(f"Bang-bang figures, latency {LATENCY} words")
    for name, (phase_step, frequency_step) in GAIN_SETS.items():
        slew = slew_codes(phase_step)
        sent = min(slew, 1.0)
        to_track = need / frequency_step
        print(f"  {name}: dither {LATENCY} x {Fraction(phase_step)} = {codes_and_ui(dither_codes(phase_step))}; "
              f"slew {Fraction(phase_step)} + {ppm_to_codes(FREQUENCY_LIMIT_PPM):.3f} = {codes_and_ui(slew)} an update"
              + (f", {codes_and_ui(sent)} after the one-code-a-word limit" if sent < slew else ""))
        print(f"    the phase path alone slews {codes_and_ui(phase_step)} an update; the frequency register "
              f"reaches {TRACKED_PPM} ppm after {to_track:.0f} updates ({to_track * UPDATE * 1e9:.0f} ns) of one vote")
    print(f"  need at {TRACKED_PPM} ppm: {codes_and_ui(need)} an update; "
          f"register limit {FREQUENCY_LIMIT_PPM} ppm = {codes_and_ui(ppm_to_codes(FREQUENCY_LIMIT_PPM))}")
    print()


def clock_path_inputs(path):
    """Clock-path spacing errors (UI) with their source: the values file's tt rows, else the run typed in above."""
    found = {}
    if path.exists():
        with open(path, newline="") as stream:
            for fields in list(csv.reader(stream))[1:]:
                if len(fields) == len(VALUES_HEADER) and fields[0] in CLOCK_ROWS and re.match(r"tt\b", fields[1]):
                    found[fields[0]] = (float(fields[2]), f"sign-off row {fields[0]} at tt ({fields[4]})")
    for row, value in CLOCK_PATH.items():
        found.setdefault(row, (value, f"{CLOCK_PATH_SOURCE} (schematic)"))
    return found


def margin_column(width, height, offset, even_odd, edge_error, sawtooth=None):
    tracking_step = GAIN_SETS["tracking"][0]
    # the code is the accumulator's top bits, so the sample sits up to half a code off the
    # accumulator's phase as well
    dither = (dither_codes(tracking_step) + 0.5) / CODES_PER_UI
    multiple = stats.norm.isf(BER)
    return sampling_margin(width, height, offset, even_odd / 2, dither, SIGMA_J, multiple, SAMPLER_NOISE_MV,
                           edge_error=edge_error, sawtooth=sawtooth)


def print_margin(path, named):
    inputs = margin_inputs(path, named)
    measured = {row: inputs[row] if not inputs[row][1].startswith("design target") else (value, MEASURED_SOURCE)
                for row, value in MEASURED_SS.items()}
    clock = clock_path_inputs(path)
    columns = {
        "design targets": margin_column(TARGETS["eye_width"], TARGETS["eye_height"], TARGETS["offset_after_trim"],
                                        EVEN_ODD_ALLOWANCE, DATA_EDGE_ALLOWANCE),
        "measured ss eye": margin_column(measured["eye_width"][0], measured["eye_height"][0],
                                         measured["offset_after_trim"][0], clock["clock_even_odd_error"][0],
                                         clock["clock_data_edge_error"][0]),
        "spread-spectrum": margin_column(measured["eye_width"][0], measured["eye_height"][0],
                                         measured["offset_after_trim"][0], clock["clock_even_odd_error"][0],
                                         clock["clock_data_edge_error"][0], ssc_sawtooth_ui()),
    }

    print("Sampling margin at ss, one side of the eye (model arithmetic), at BER 1e-12")
    print(f"  design targets: {TARGETS['eye_height']:g} mVppd, {TARGETS['eye_width']:g} UI, "
          f"{TARGETS['offset_after_trim']:g} mV after trim, even-to-odd {EVEN_ODD_ALLOWANCE:g} UI and "
          f"data-to-edge {DATA_EDGE_ALLOWANCE:g} UI of clock path")
    for row, unit in UNITS.items():
        print(f"  measured {row} {measured[row][0]:g} {unit}: {measured[row][1]}")
    for row, (value, source) in clock.items():
        print(f"  measured {row} {value:g} UI, three sigma over the mismatch seeds: {source}")
    print(f"  sampler noise {SAMPLER_NOISE_MV:g} mV rms (standard error {SAMPLER_NOISE_ERROR_MV:g} mV): lane "
          "bench at ss, schematic, input-referred")
    print(f"  dither: tracking, {dither_codes(GAIN_SETS['tracking'][0]):g} code + 0.5 code of rounding, both modes")
    print(f"  {'term':40} " + " ".join(f"{name:>16}" for name in columns))
    names = [name for name, _ in columns["spread-spectrum"][0]]
    for name in names:
        cells = [dict(terms).get(name) for terms, _ in columns.values()]
        print(f"  {name:40} " + " ".join(f"{'':>16}" if value is None else f"{value:+13.4f} UI" for value in cells))
    print(f"  {'margin':40} " + " ".join(f"{total:+13.4f} UI" for _, total in columns.values()))
    print()


def ssc_sawtooth_ui():
    """Largest phase that the data gains between two code steps, each side, in UI."""
    return ppm_to_codes(-SSC_LOWEST_PPM) / 2 / CODES_PER_UI


def print_spread_spectrum():
    need = ppm_to_codes(-SSC_LOWEST_PPM)
    pull_in = PULL_IN_CODES / LATENCY
    from_preset = ppm_to_codes(max(-SSC_LOWEST_PPM + SSC_PRESET_PPM, SSC_HIGHEST_PPM - SSC_PRESET_PPM))
    register = SSC_FREQUENCY_LIMIT / 2**12
    slope = SSC_SLOPE_PPM_PER_US * UPDATE * 1e6 * 1e-6 * WORD_BITS * CODES_PER_UI
    step = 2**SSC_TRACK_J * 2**-12
    print(f"Spread-spectrum mode, latency {LATENCY} words")
    print(f"  code slew {SSC_SLEW_CODES} codes a word = {codes_to_ppm(SSC_SLEW_CODES):.0f} ppm; frequency register "
          f"+-{SSC_FREQUENCY_LIMIT} steps = {register:g} codes a word = {codes_to_ppm(register):.0f} ppm")
    print(f"  rates to follow {SSC_HIGHEST_PPM:+d} to {SSC_LOWEST_PPM:+d} ppm, up to {need:.2f} codes a word")
    print(f"  bang-bang pull-in from an empty register about {PULL_IN_CODES}/L = {pull_in:g} codes a word "
          f"({codes_to_ppm(pull_in):.0f} ppm), short of {need:.2f}; from the {SSC_PRESET_PPM:+d} ppm preset "
          f"the largest pull is {from_preset:.2f} codes a word")
    print(f"  tracking at k {SSC_TRACK_K}, j {SSC_TRACK_J}: a slope of {SSC_SLOPE_PPM_PER_US:g} ppm/us is "
          f"{slope:.3g} codes a word each word, a mean vote of {slope / step:.2f}")
    print(f"  sawtooth between code steps +-{ssc_sawtooth_ui():.3f} UI ({need:.2f} codes a word, half each side)")
    print(f"  a {SSC_SLEW_CODES}-code step shortens one sampler clock cycle by {SSC_SLEW_CODES * PS_PER_CODE:.1f} ps")
    print()


def codes_to_ppm(codes):
    return codes / ppm_to_codes(1)


def print_reference_check():
    print("Check of the loop equations against the table of 'CDR Frequency Response (cont'd)' in 'Digital Clock "
          "and Data Recovery for High-Speed Serial Data Links'")
    print(f"  {REFERENCE_STEPS_PER_UI} steps a UI, vote gain {VOTE_GAIN}, the same z-domain loop as above. "
          f"A miss is more than {BANDWIDTH_TOLERANCE:.0%} in bandwidth or {PEAKING_TOLERANCE_DB} dB in peaking.")
    print(f"  as printed: update {REFERENCE_PERIOD * 1e9:g} ns, frug as labelled, latency {REFERENCE_LATENCY} update "
          "(the accumulator's own register)")
    print(f"  reproduced: update 5/3 ns, frug labels 1/4096 1/2048 1/1024 1/512 read as 1 2 3 4 x 2^-12, "
          f"latency {REFERENCE_LATENCY} update")
    print()

    print(f"  points within tolerance, of {len(REFERENCE_POINTS)}, for each latency in updates")
    print(f"  {'update':8} {'frug':12} " + " ".join(f"{latency:>4}" for latency in range(1, 5)))
    counts = {}
    for period, label in ((REFERENCE_PERIOD, "2 ns"), (REPRODUCING_PERIOD, "5/3 ns")):
        for step, step_label in ((None, "as labelled"), (linear_frequency_step, "1 2 3 4")):
            counts[period, step] = [hits(REFERENCE_POINTS, period=period, latency=latency, frequency_step=step)
                                    for latency in range(1, 5)]
            print(f"  {label:8} {step_label:12} " + " ".join(f"{count:4d}" for count in counts[period, step]))
    fitted = optimize.minimize_scalar(
        lambda ns: sum(math.log(reference_figures(point, period=ns * 1e-9,
                                                  frequency_step=linear_frequency_step)[0] / point[3]) ** 2
                       for point in REFERENCE_POINTS),
        bounds=(1.2, 2.4), method="bounded", options={"xatol": 1e-5})
    print(f"  least-squares update period for the published bandwidths (reproduced reading): {fitted.x:.4f} ns")
    print()

    print(f"  {'sigma_j':>7} {'phug':>4} {'frug':>6} | {'published':>15} | {'as printed':>26} | "
          f"{'reproduced':>26}")
    print(f"  {'UI':>7} {'':>4} {'':>6} | {'MHz':>7} {'dB':>7} | {'MHz':>7} {'%':>6} {'dB':>6} {'dB':>5} | "
          f"{'MHz':>7} {'%':>6} {'dB':>6} {'dB':>5}")
    printed_misses, reproduced_misses = [], []
    for point in REFERENCE_POINTS:
        sigma_j, phug, frug, bandwidth, peaking = point
        printed = reference_figures(point)
        reproduced = reference_figures(point, period=REPRODUCING_PERIOD, frequency_step=linear_frequency_step)
        cells = []
        for figures in (printed, reproduced):
            cells.append(f"{figures[0]:7.3f} {(figures[0] / bandwidth - 1) * 100:+6.1f} {figures[1]:6.3f} "
                         f"{figures[1] - peaking:+5.2f}")
        print(f"  {sigma_j:7.2f} {phug:>4} {frug:>6} | {bandwidth:7.3f} {peaking:7.4f} | {cells[0]} | {cells[1]}")
        if any(misses(point, printed)):
            printed_misses.append(point)
        if any(misses(point, reproduced)):
            reproduced_misses.append(point)
    print()

    print(f"  misses as printed: {len(printed_misses)} of {len(REFERENCE_POINTS)}")
    for point in printed_misses:
        print(f"    sigma_j {point[0]} phug {point[1]} frug {point[2]}: " + "; ".join(miss_causes(point, REFERENCE_POINTS)))
    print(f"  misses as reproduced: {len(reproduced_misses)} of {len(REFERENCE_POINTS)}")
    for point in reproduced_misses:
        other = repeated_peaking(point, REFERENCE_POINTS)
        cause = (f"published peaking repeats that of the phug {other} row (transcription, DR-11)" if other
                 else "unexplained")
        print(f"    sigma_j {point[0]} phug {point[1]} frug {point[2]}: {cause}")
    print()

    at_printed_period = max(max(counts[REFERENCE_PERIOD, step]) for step in (None, linear_frequency_step))
    explained = all(repeated_peaking(point, REFERENCE_POINTS) for point in reproduced_misses)
    if explained and len(REFERENCE_POINTS) - len(reproduced_misses) > at_printed_period:
        print(f"  No latency of 1 to 4 updates at 2 ns reproduces the table (at best {at_printed_period} points).")
        print("  A discrete loop with one update of latency does, at an update period of 5/3 ns and with frug")
        print("  rising by 2^-12 a row, apart from the repeated peaking values.")
    else:
        print("  No reading tried here reproduces the table.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock-recovery loop and sampling-margin budget.")
    parser.add_argument("values", nargs="?", type=Path,
                        help=f"sign-off values.csv for the ss figures (default {VALUES.relative_to(ROOT)}, "
                             "design targets when it is absent)")
    args = parser.parse_args(argv)
    try:
        print_detector()
        print_loop()
        print_spread_spectrum()
        print_margin(args.values or VALUES, args.values is not None)
        print_reference_check()
    except (OSError, ValueError, ArithmeticError, np.linalg.LinAlgError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
