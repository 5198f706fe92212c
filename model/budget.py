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
sys.path.insert(0, str(ROOT))
from flexreach import margin  # noqa: E402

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

# design targets at ss, and the sign-off rows that measure them; the height is the worst-case
# eye of the lane's pulse, which no pattern undercuts, not the PRBS7 eye
TARGETS = {"eye_height_worst": 80.0, "eye_width": 0.5, "offset_after_trim": 3.0}
UNITS = {"eye_height_worst": "mVppd", "eye_width": "UI", "offset_after_trim": "mV"}
WORST = {"eye_height_worst": min, "eye_width": min, "offset_after_trim": max}
# the model bench's own margin rows at ss, printed beside the sum when a values file has them
MARGIN_ROWS = {"margin_ss": "normal mode", "margin_ssc_ss": "spread-spectrum mode"}
# sampler_noise_mv and the standard error of its fit at ss, from the parameters bench on the working
# tree after 6792c33 with the 16-fin input pair, 24-fin latch and 8-fin precharge (one sampler at
# code 32, sources on every conducting device and the DAC's resistors, 800 decisions, schematic).
# The margin takes their bound, sampler_noise_bound_mv = 4.261.
SAMPLER_NOISE_MV = 3.811
SAMPLER_NOISE_ERROR_MV = 0.225

# The measured ss eye when no values file is at hand: the closed-loop lane at ss and the offset
# bench at ss as README.md records them (schematic)
MEASURED_SOURCE = "lane and offset benches at ss as recorded in README.md, transistors (schematic)"
MEASURED_SS = {"eye_height_worst": 185.5, "eye_width": 0.797, "offset_after_trim": 7.25}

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

def eye_side(eye_width, eye_height, offset, noise_rms, noise_multiple, jitter_rms, jitter_multiple):
    """One side of the eye's window at the error rate, in UI, with its terms.

    The eye is taken as a diamond, so an offset narrows each side by offset * width / height, and
    sampler noise (mV rms) by noise_multiple times that much. The model bench's margin row takes
    the statistical eye of the pulse instead; this is the hand check beside it.
    """
    if eye_height <= 0 or eye_width <= 0:
        raise ValueError(f"the eye is closed ({eye_height:g} mVppd, {eye_width:g} UI), so it has no slope to budget")
    terms = [
        ("half the eye width", eye_width / 2),
        ("residual offset through the eye's slope", -abs(offset) * eye_width / eye_height),
        ("sampler noise through the eye's slope", -noise_multiple * abs(noise_rms) * eye_width / eye_height),
        ("random jitter", -jitter_multiple * abs(jitter_rms)),
    ]
    return terms, sum(value for _, value in terms)


def tracking_dither_ui():
    """The loop's dither in UI at the tracking gain and the most latency, as the margin row takes it."""
    return margin.dither_codes(LATENCY, GAIN_SETS["tracking"][0]) / CODES_PER_UI


def clock_path_ui():
    """The clock path at its rows' limits, as the margin row takes it."""
    return margin.clock_path_ui(margin.row_limit(margin.EVEN_ODD_ROW), margin.row_limit(margin.DATA_EDGE_ROW))


def sampling_margin(eye_width, eye_height, offset, noise_rms, sawtooth=None, multiple=None):
    """Eye terms, the margin row's terms on that window, and the total, in UI.

    The losses after the window (dither, clock path at its rows' limits, sawtooth) are margin.py's.
    """
    multiple = stats.norm.isf(BER) if multiple is None else multiple
    side_terms, side = eye_side(eye_width, eye_height, offset, noise_rms, multiple, SIGMA_J, multiple)
    terms, total = margin.margin_terms(side, side, tracking_dither_ui(), clock_path_ui(), sawtooth)
    return side_terms, terms, total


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
        if (row not in UNITS and row not in MARGIN_ROWS) or not re.match(r"ss\b", where):
            continue
        expected = UNITS.get(row, "UI")
        if unit != expected:
            raise ValueError(f"{path}:{number}: {row} is in {unit!r}, expected {expected!r}")
        found.setdefault(row, []).append((value, netlist))
    return {row: WORST.get(row, min)(pairs, key=lambda pair: pair[0]) for row, pairs in found.items()}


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


def print_margin(path, named):
    inputs = margin_inputs(path, named)
    measured = {row: inputs[row] if not inputs[row][1].startswith("design target") else (value, MEASURED_SOURCE)
                for row, value in MEASURED_SS.items()}
    noise = SAMPLER_NOISE_MV + 2 * SAMPLER_NOISE_ERROR_MV
    eye = {row: value for row, (value, _) in measured.items()}
    columns = {
        "design targets": sampling_margin(TARGETS["eye_width"], TARGETS["eye_height_worst"],
                                          TARGETS["offset_after_trim"], noise),
        "measured ss eye": sampling_margin(eye["eye_width"], eye["eye_height_worst"], eye["offset_after_trim"], noise),
        "spread-spectrum": sampling_margin(eye["eye_width"], eye["eye_height_worst"], eye["offset_after_trim"], noise,
                                           ssc_sawtooth_ui()),
    }

    print(f"Sampling margin at ss, one side of the eye (model arithmetic), at BER {BER:g}")
    print(f"  design targets: {TARGETS['eye_height_worst']:g} mVppd worst-case eye, {TARGETS['eye_width']:g} UI, "
          f"{TARGETS['offset_after_trim']:g} mV after trim")
    for row, unit in UNITS.items():
        print(f"  measured {row} {measured[row][0]:g} {unit}: {measured[row][1]}")
    print(f"  sampler noise {noise:g} mV rms, the upper bound {SAMPLER_NOISE_MV:g} + 2 x {SAMPLER_NOISE_ERROR_MV:g} mV "
          "of the sampler noise fit at ss (schematic, input-referred)")
    print(f"  the eye as a diamond: each side loses the offset and {stats.norm.isf(BER):.3f} sigma of noise through "
          f"the slope of height over width, and {stats.norm.isf(BER):.3f} sigma of {SIGMA_J:g} UI rms jitter")
    print(f"  dither: tracking, {margin.dither_codes(LATENCY, GAIN_SETS['tracking'][0])} code of 1/{CODES_PER_UI} UI "
          f"(the code lands on whole codes either side of the lock, and {LATENCY} x "
          f"{Fraction(GAIN_SETS['tracking'][0])} code of latency reaches no further), both modes")
    print("  (the model bench's row takes the larger of this and the excursion that its own lock runs measure)")
    print(f"  clock path at its rows' limits: data-to-edge {margin.row_limit(margin.DATA_EDGE_ROW):g} UI plus half of "
          f"even-to-odd {margin.row_limit(margin.EVEN_ODD_ROW):g} UI, {clock_path_ui():g} UI")
    print(f"  {'term':52} " + " ".join(f"{name:>16}" for name in columns))
    side_names = [name for name, _ in columns["design targets"][0]]
    for name in side_names:
        cells = [dict(side)[name] for side, _, _ in columns.values()]
        print(f"  {'  ' + name:52} " + " ".join(f"{value:+13.4f} UI" for value in cells))
    for index in range(len(columns["spread-spectrum"][1])):
        cells = [terms[index] if index < len(terms) else None for _, terms, _ in columns.values()]
        name = next(cell[0] for cell in cells if cell is not None)
        print(f"  {name:52} " + " ".join(f"{'':>16}" if cell is None else f"{cell[1]:+13.4f} UI" for cell in cells))
    print(f"  {'margin':52} " + " ".join(f"{total:+13.4f} UI" for _, _, total in columns.values()))

    rows = read_signoff_values(path) if path.exists() else {}
    for row, mode in MARGIN_ROWS.items():
        if row in rows:
            value, netlist = rows[row]
            print(f"  the model bench's statistical margin at ss, {mode}: {value:+.4f} UI ({row}, {netlist})")
        else:
            where = f"no {row} row in {path}" if path.exists() else f"no values file at {path}"
            print(f"  the model bench's statistical margin at ss, {mode}: {where}")
    print()


def ssc_sawtooth_ui():
    """Largest phase that the data gains between two code steps, each side, in UI."""
    return margin.sawtooth_ui(SSC_LOWEST_PPM)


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
