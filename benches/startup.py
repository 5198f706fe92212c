#!/usr/bin/env python3
# Reset precharge of the board's coupling capacitors, and the sampler inputs through calibration

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flexreach import characterise, front_end, measure, pi_phase, spice  # noqa: E402

UI = front_end.UI
WORD = 16 * UI
STREAMS = front_end.STREAMS
CHANNELS = ("long", "short")
BOOST = {"long": 6, "short": 0}

# settling deck
SETTLE_STOP = 150e-6
SETTLE_STEP = 100e-9
SUPPLY_RAMP = 1e-9
TOLERANCE = 5e-3
# The host's shortest reset time, rounded up from the slowest settling over ss, ff and ff with
# passives 15 % high (ss already carries them). The clocked run starts from this moment of the
# settling deck.
RESET_TIME = 100e-6
REPORT_TIMES_US = (0, 1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 120, 150)

# clocked run
# Supplies, bias and clock buffers come up with rst_n low, and rst_n rises this long after power-up.
POWER_UP = 2e-9
CONTROL_EDGE = 20e-12
AFTER_CAL = 5e-9
# The trims hold code 32 throughout. The search's own steps would follow decisions that the bench
# does not make.
TRIM = 32
LEAD = 2e-12
TRIM_STEP = 1.5e-3
SETTLED = TRIM_STEP / 10
PAD_SWING = 0.1

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$", re.MULTILINE)


# calibration timing from the RTL

def calibration_timing(package):
    """Cal rise, first search decision and cal drop after the release of rst_n, in seconds.

    The lane reset leaves its synchroniser on the second word-clock edge after the release, and the
    sequencer raises cal on the third. The first edge comes up to a word after the release, and the
    latest is taken. The calibration starts a word after cal rises, waits CAL_SETTLE_WORDS, then
    votes over VOTE_WORDS at codes 0 and 63 and at each of six trial bits, with TRIM_SETTLE_WORDS
    before each later vote. Cal drops a word after the last vote. The first vote reads its first
    word one word after the word register loads it, and that word's oldest sample is taken about two
    words before the load (1:2 capture, deserialiser, retiming).
    """
    constants = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", package)}
    needed = ("CAL_SETTLE_WORDS", "TRIM_SETTLE_WORDS", "VOTE_WORDS")
    missing = [name for name in needed if name not in constants]
    if missing:
        raise ValueError(f"the package has no {', '.join(missing)}")
    settle, trim_settle, vote = (constants[name] for name in needed)
    if min(settle, trim_settle, vote) < 2:
        raise ValueError("calibration words must be at least 2")

    words = 1 + settle + vote + 7 * (trim_settle + vote) + 1
    rise = 3 * WORD
    return {"words": words, "cal_rise": rise, "first_decision": rise + (settle - 1) * WORD,
            "cal_drop": rise + words * WORD}


# measurements

def settle_time(times, waves, finals, tolerance):
    """Time after which every column of waves stays within tolerance of its final value.

    A column still outside at the last point has not settled, and raises ValueError.
    """
    times = np.asarray(times, dtype=float)
    waves = np.asarray(waves, dtype=float)
    if waves.ndim == 1:
        waves = waves[:, None]
    finals = np.atleast_1d(np.asarray(finals, dtype=float))
    if times.ndim != 1 or times.size < 2 or waves.ndim != 2 or waves.shape[0] != times.size:
        raise ValueError("waves must have one row for each of at least two times")
    if finals.shape != (waves.shape[1],):
        raise ValueError(f"{finals.size} final values for {waves.shape[1]} columns")
    if not (np.isfinite(times).all() and np.isfinite(waves).all() and np.isfinite(finals).all()):
        raise ValueError("non-finite times, waves or final values")
    if (np.diff(times) <= 0).any():
        raise ValueError("times must rise strictly")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive, not {tolerance}")

    excess = np.abs(waves - finals) - tolerance
    settled = times[0]
    for column in excess.T:
        outside = np.nonzero(column > 0)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == times.size - 1:
            raise ValueError(f"still {column[-1] + tolerance:.4g} V from the final value at the end of the run")
        fraction = column[last] / (column[last] - column[last + 1])
        settled = max(settled, times[last] + fraction * (times[last + 1] - times[last]))
    return float(settled)


def edge_samples(times, volts, clock, level, lead):
    """Rising crossings of clock through level, and volts lead seconds before each of them."""
    edges = measure.crossings(times, clock, level, "rise")
    edges = edges[edges - lead >= times[0]]
    if edges.size == 0:
        raise ValueError(f"the clock never rises through {level} V")
    return edges, np.interp(edges - lead, times, volts)


def window(edges, values, begin, end, minimum=2):
    """The samples of edges from begin to end, at least `minimum` of them."""
    inside = (edges >= begin) & (edges <= end)
    if inside.sum() < minimum:
        raise ValueError(f"{int(inside.sum())} samples from {begin:.4g} s to {end:.4g} s")
    return np.asarray(values)[inside]


def block_means(edges, values, begin, end, span):
    """Start and mean of each whole block of span seconds from begin to end, over the samples inside."""
    blocks = int(math.floor((end - begin) / span + 1e-9))
    if blocks < 1:
        raise ValueError("the window holds no whole block")
    starts = begin + span * np.arange(blocks)
    means = [window(edges, values, start, start + span, minimum=1).mean() for start in starts]
    return starts, np.array(means)


# settling deck

def settle_deck(channel):
    return spice.preamble(f"* reset precharge: {channel} trace, far end at 0 V, coupling capacitors from 0 V",
                          [f"channels/{channel}.sp"]) + "\n".join([
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:g} {{vdd}})",
        "Ibias vdd vbn 50u",
        "Vrst rst_n 0 0",
        "Vfarp fp 0 0",
        "Vfarn fn 0 0",
        *front_end.board("fp", "fn", channel, "{100n*cscale}"),
        "Xterm pad_p pad_n vcm vbn rst_n vdd 0 rx_term",
        front_end.OPTIONS,
        f".tran {SETTLE_STEP / 10:g} {SETTLE_STOP:g} 0 {SETTLE_STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata settle.txt v(pad_p) v(pad_n) v(chp) v(chn) v(vcm)",
        ".endc",
        ".end",
    ]) + "\n"


def precharge_deck():
    """rx_term alone with rst_n low and with it high, each on its own supply."""
    return spice.preamble("* precharge operating point, rst_n low and high") + "\n".join([
        "Vreset vdd_reset 0 {vdd}",
        "Vreleased vdd_released 0 {vdd}",
        "Vlow low 0 0",
        "Ibias_reset vdd_reset vbn_reset 50u",
        "Ibias_released vdd_released vbn_released 50u",
        "Xreset pad_p_reset pad_n_reset vcm_reset vbn_reset low vdd_reset 0 rx_term",
        "Xreleased pad_p_released pad_n_released vcm_released vbn_released vdd_released vdd_released 0 rx_term",
        ".control",
        "op",
        "let divider = v(vdd_reset) * 33 / 48",
        "let vcm_reset = v(vcm_reset)",
        "let vcm_released = v(vcm_released)",
        "let precharge_ma = 1000 * (i(vreleased) - i(vreset))",
        "print divider vcm_reset vcm_released precharge_ma",
        "tf v(vcm_reset) vlow",
        "let precharge_ohm = output_impedance_at_v(vcm_reset)",
        "print precharge_ohm",
        ".endc",
        ".end",
    ]) + "\n"


def precharge():
    folder = spice.run_folder("precharge")
    log = spice.run(precharge_deck(), folder, "precharge")
    return spice.measures(log, ["divider", "vcm_reset", "vcm_released", "precharge_ma", "precharge_ohm"])


def settle_run(channel):
    """Time, pads, trace ends and vcm of the settling deck."""
    folder = spice.run_folder(f"settle_{channel}")
    spice.run(settle_deck(channel), folder, "settle")
    names = ["v(pad_p)", "v(pad_n)", "v(chp)", "v(chn)", "v(vcm)"]
    time, columns = spice.read_vectors(folder / "settle.txt", names)
    if time[-1] < SETTLE_STOP * 0.999:
        raise spice.SpiceError(f"{channel}: settling run stopped at {time[-1]:.3e} s")
    pads = np.column_stack([columns["v(pad_p)"], columns["v(pad_n)"]])
    capacitors = pads - np.column_stack([columns["v(chp)"], columns["v(chn)"]])
    return time, pads, capacitors, columns["v(vcm)"], columns


def settle_part():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    point = precharge()
    divider = point["divider"]
    print(f"# operating point of rx_term alone at {corner} (schematic): vcm {point['vcm_reset'] * 1e3:.2f} mV in reset, "
          f"{point['vcm_released'] * 1e3:.2f} mV released, main divider alone {divider * 1e3:.2f} mV")
    print(f"precharge_error_mv = {(point['vcm_reset'] - divider) * 1e3:.3f}")
    print(f"leakage_shift_mv = {(point['vcm_released'] - divider) * 1e3:.3f}")
    print(f"precharge_ohm = {point['precharge_ohm']:.2f}")
    print(f"precharge_ma = {point['precharge_ma']:.3f}")

    # With the capacitors open the trace ends sit at the far end's 0 V, so the pads and the
    # capacitors both end at the precharged vcm.
    final = point["vcm_reset"]
    worst = 0.0
    for channel in CHANNELS:
        time, pads, capacitors, vcm, _ = settle_run(channel)
        waves = np.column_stack([pads, capacitors, vcm])
        settled = settle_time(time, waves, np.full(waves.shape[1], final), TOLERANCE)
        worst = max(worst, settled)
        print(f"# {channel} trace, mV from the final {final * 1e3:.2f} mV: time (us), pad_p, pad_n, "
              "capacitor p, capacitor n (pad side less trace side), vcm")
        for moment in REPORT_TIMES_US:
            row = [np.interp(moment * 1e-6, time, column) - final for column in waves.T]
            print(f"#   {moment:5.0f} " + " ".join(f"{value * 1e3:9.3f}" for value in row))
        at_reset = max(abs(np.interp(RESET_TIME, time, column) - final) for column in waves.T)
        print(f"settle_{channel}_us = {settled * 1e6:.2f}")
        print(f"reset_error_{channel}_mv = {at_reset * 1e3:.3f}")
        np.savetxt(spice.run_folder(f"settle_{channel}") / "settle.csv",
                   np.column_stack([time * 1e6, waves * 1e3]), fmt="%.6g", delimiter=",",
                   header="time_us,pad_p_mv,pad_n_mv,capacitor_p_mv,capacitor_n_mv,vcm_mv", comments="")

    print(f"# settled: pads, coupling capacitors and vcm within {TOLERANCE * 1e3:g} mV of their final values, "
          "100 nF coupling capacitors (x cscale)")
    print(f"settle_us = {worst * 1e6:.2f}")
    print(f"reset_time_us = {RESET_TIME * 1e6:g}")
    if worst > RESET_TIME:
        raise spice.SpiceError(f"settling takes {worst * 1e6:.1f} us, beyond the stated reset time of "
                               f"{RESET_TIME * 1e6:g} us")


# clocked run

def pulse(name, rise, fall=None):
    """A control line from 0 V rising at `rise` and, if given, falling at `fall`, with real edges."""
    half = CONTROL_EDGE / 2
    points = [f"0 0 {rise - half:.6e} 0 {rise + half:.6e} {{vdd}}"]
    if fall is not None:
        points.append(f"{fall - half:.6e} {{vdd}} {fall + half:.6e} 0")
    return f"V{name} {name} 0 PWL({' '.join(points)})"


def clocked_deck(channel, start, stop, timing):
    """The front end from power-up with rst_n low, the far end sending PRBS7 from t = 0."""
    first, bits = characterise.prbs_from_zero(int(math.ceil((stop - front_end.START) / UI)) + 1, front_end.START, UI)
    ramp = f"PWL(0 0 {front_end.RAMP:g} {{vdd}})"
    release = POWER_UP
    cal_fall = release + timing["cal_drop"] if stop > release + timing["cal_drop"] else None
    initial = " ".join(f"v({node})={volts:.5f}" for node, volts in start.items())
    return spice.preamble(f"* start-up: {channel} trace, release of rst_n through calibration",
                          ["circuits/ctle.sp", f"channels/{channel}.sp"]) + "\n".join([
        f"Vdd vdd 0 {ramp}",
        f"Vbench vbench 0 {ramp}",
        "Ibias vbench ibias 50u",
        front_end.buffer_clocks(),
        front_end.far_end(channel, first, bits, coupling="{100n*cscale}"),
        pulse("rst_n", release),
        pulse("cal", release + timing["cal_rise"], cal_fall),
        front_end.levels("boost", BOOST[channel], 3),
        *[front_end.levels(f"trim_{stream}", TRIM, 6) for stream in STREAMS],
        front_end.levels("trim_ctle", front_end.CTLE_TRIM_ZERO, 6),
        "Xterm pad_p pad_n vcm ibias rst_n vdd 0 rx_term",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5 ibias vdd 0 ctle",
        "Xckd pid_p pid_n ckd ckdb ckdx vdd 0 clkbuf",
        "Xcke pie_p pie_n cke ckeb ckex vdd 0 clkbuf",
        *front_end.sampler_loads(),
        f".ic {initial}",
        front_end.OPTIONS,
        f".tran {front_end.STEP:g} {stop:.4e} 0 {front_end.STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(samp_p) v(samp_n) v(ckd) v(ckdb) v(vcm) v(pad_p) v(pad_n)",
        "run",
        "wrdata clocked.txt v(samp_p) v(samp_n) v(ckd) v(ckdb) v(vcm) v(pad_p) v(pad_n)",
        ".endc",
        ".end",
    ]) + "\n"


def clocked_part():
    channel = os.environ.get("CHANNEL", "long")
    if channel not in BOOST:
        raise SystemExit(f"CHANNEL must be one of {', '.join(BOOST)}")
    vdd = pi_phase.supply_voltage()
    timing = calibration_timing((ROOT / "rtl/cdr_pkg.sv").read_text())
    print(f"# from rtl/sequencer.sv and rtl/sampler_calibration.sv: cal high for {timing['words']} words, "
          f"{timing['cal_rise'] * 1e9:.2f} ns to {timing['cal_drop'] * 1e9:.2f} ns after the release of rst_n "
          "(the latest phase of the word clock)")
    print(f"cal_rise_ns = {timing['cal_rise'] * 1e9:.3f}")
    print(f"first_decision_ns = {timing['first_decision'] * 1e9:.3f}")
    print(f"cal_drop_ns = {timing['cal_drop'] * 1e9:.3f}")

    # the state of the settling deck at the stated reset time
    time, _, _, _, columns = settle_run(channel)
    start = {node: float(np.interp(RESET_TIME, time, columns[f"v({node})"])) for node in ("pad_p", "pad_n", "chp", "chn", "vcm")}
    print(f"# start at {RESET_TIME * 1e6:g} us of the settling deck: "
          + ", ".join(f"{node} {volts * 1e3:.3f} mV" for node, volts in start.items()))
    settled_vcm = front_end.common_mode(spice.run_folder("common_mode"))
    print(f"# settled vcm (rx_term alone, rst_n high): {settled_vcm * 1e3:.3f} mV")

    short = os.environ.get("STARTUP_NS")
    length = float(short) * 1e-9 if short else timing["cal_drop"] + AFTER_CAL
    release = POWER_UP
    stop = release + length
    folder = spice.run_folder(f"clocked_{channel}")
    spice.run(clocked_deck(channel, start, stop, timing), folder, "clocked")
    names = ["v(samp_p)", "v(samp_n)", "v(ckd)", "v(ckdb)", "v(vcm)", "v(pad_p)", "v(pad_n)"]
    time, columns = spice.read_vectors(folder / "clocked.txt", names)
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"clocked run stopped at {time[-1]:.3e} s")
    time = time - release

    pads = columns["v(pad_p)"] - columns["v(pad_n)"]
    if np.ptp(pads[time > 0]) < PAD_SWING:
        raise spice.SpiceError(f"only {np.ptp(pads[time > 0]) * 1e3:.0f} mVpp at the pads: the far end is not sending")
    difference = columns["v(samp_p)"] - columns["v(samp_n)"]
    common = (columns["v(samp_p)"] + columns["v(samp_n)"]) / 2
    samples = {}
    for stream, clock in (("de", "v(ckd)"), ("do", "v(ckdb)")):
        edges, values = edge_samples(time, difference, columns[clock], vdd / 2, LEAD)
        _, commons = edge_samples(time, common, columns[clock], vdd / 2, LEAD)
        samples[stream] = (edges, values, commons)
    rows = [(edge, index, value, cm) for index, stream in enumerate(("de", "do"))
            for edge, value, cm in zip(*samples[stream])]
    rows.sort()
    np.savetxt(folder / "edges.csv", np.array([(edge * 1e9, index, value * 1e3, cm * 1e3) for edge, index, value, cm in rows]),
               fmt="%.6g", delimiter=",", header="time_ns,stream_do,difference_mv,common_mv", comments="")

    # mean of the samples over each vote (8 words), both data streams
    edges = np.concatenate([samples[stream][0] for stream in ("de", "do")])
    values = np.concatenate([samples[stream][1] for stream in ("de", "do")])
    commons = np.concatenate([samples[stream][2] for stream in ("de", "do")])
    span = 8 * WORD
    print(f"# data sampler inputs {LEAD * 1e12:g} ps before each rising edge of ckd (de) and ckdb (do), trims held at "
          f"code {TRIM}, per 10 ns from the release: start (ns), mean, min, max of the difference (mV), mean common mode (mV)")
    for begin in np.arange(0.0, time[-1] - span + 1e-12, span):
        part = window(edges, values, begin, begin + span, minimum=1)
        cm = window(edges, commons, begin, begin + span, minimum=1)
        print(f"#   {begin * 1e9:7.2f} {part.mean() * 1e3:9.4f} {part.min() * 1e3:9.4f} {part.max() * 1e3:9.4f} {cm.mean() * 1e3:9.3f}")

    # The precharge's PMOS switch opens before its NMOS switch, so vcm dips at the release and the
    # dip comes back from the trace's far end. vcm at the release is read over cal's first word.
    opening = columns["v(vcm)"][(time >= 0) & (time <= timing["cal_rise"])]
    rise = timing["cal_rise"]
    vcm_release = float(np.mean(columns["v(vcm)"][(time >= rise) & (time <= rise + WORD)]))
    print(f"# vcm from the release to the rise of cal: {opening.min() * 1e3:.1f} to {opening.max() * 1e3:.1f} mV")
    print(f"# vcm over the first word of cal {vcm_release * 1e3:.3f} mV, settled {settled_vcm * 1e3:.3f} mV")
    if short and length < timing["cal_drop"]:
        print(f"# shortened run of {length * 1e9:g} ns: no figures over the calibration")
        inside = window(edges, values, timing["cal_rise"] + 2e-9, time[-1])
        print(f"check_edges = {inside.size}")
        print(f"check_difference_ptp_mv = {np.ptp(inside) * 1e3:.4f}")
        print(f"check_vcm_release_error_mv = {(vcm_release - settled_vcm) * 1e3:.3f}")
        print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
        return

    begin, end = timing["first_decision"], timing["cal_drop"]
    drifts = {stream: np.ptp(window(samples[stream][0], samples[stream][1], begin, end)) for stream in ("de", "do")}
    _, means = block_means(edges, values, begin, end, span)
    cm_inside = window(edges, commons, begin, end)
    vcm_drop = float(np.mean(columns["v(vcm)"][(time >= end - WORD) & (time <= end)]))
    errors = [vcm_release - settled_vcm, vcm_drop - settled_vcm]
    drift = max(drifts.values())
    print(f"startup_diff_drift_de_mv = {drifts['de'] * 1e3:.4f}")
    print(f"startup_diff_drift_do_mv = {drifts['do'] * 1e3:.4f}")
    print(f"startup_diff_drift_mv = {drift * 1e3:.4f}")
    print(f"startup_diff_vote_drift_mv = {np.ptp(means) * 1e3:.4f}")
    print(f"startup_diff_mean_mv = {values[(edges >= begin) & (edges <= end)].mean() * 1e3:.4f}")
    print(f"startup_cm_drift_mv = {np.ptp(cm_inside) * 1e3:.3f}")
    print(f"startup_vcm_release_error_mv = {errors[0] * 1e3:.3f}")
    print(f"startup_vcm_drop_error_mv = {errors[1] * 1e3:.3f}")
    print(f"startup_vcm_error_mv = {max(errors, key=abs) * 1e3:.3f}")
    verdict = "settled" if drift < SETTLED else "NOT settled"
    print(f"# {verdict}: the per-edge difference moves by {drift * 1e3:.4f} mV from the first search decision "
          f"({begin * 1e9:.2f} ns) to the drop of cal ({end * 1e9:.2f} ns), against {SETTLED * 1e3:.2f} mV, "
          f"a tenth of the {TRIM_STEP * 1e3:g} mV trim step")
    print(f"startup_settled = {int(drift < SETTLED)}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


# summary of make startup

SUMMARY_FIGURES = {
    "settle": ["settle_long_us", "settle_short_us", "reset_error_long_mv", "precharge_error_mv", "leakage_shift_mv",
               "precharge_ohm", "precharge_ma"],
    "clocked": ["first_decision_ns", "cal_drop_ns", "startup_diff_drift_mv", "startup_diff_vote_drift_mv",
                "startup_vcm_release_error_mv", "startup_vcm_drop_error_mv", "startup_settled", "cpu_seconds"],
}


def read_figures(path, names):
    """The named `name = value` lines of a log; a missing log or figure raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))}
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_log(folder, run):
    """The bench's own log in the signoff folder of one run, which holds a single corner."""
    logs = sorted((Path(folder) / run).glob("spec/startup/*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{Path(folder) / run}: {len(logs)} bench logs, expected one")
    return logs[0]


def summary(folder, runs):
    """summary.txt in folder from the runs named settle-... and clocked-..., and its text."""
    folder = Path(folder)
    figures = {}
    for run in runs:
        kind = run.split("-")[0]
        if kind not in SUMMARY_FIGURES:
            raise ValueError(f"run {run} is neither settle-... nor clocked-...")
        extra = ["settle_us"] if kind == "settle" else []
        figures[run] = read_figures(run_log(folder, run), SUMMARY_FIGURES[kind] + extra)

    lines = ["Start-up runs on the schematic, from the signoff folders beside this file.", ""]
    for kind in ("settle", "clocked"):
        chosen = [run for run in runs if run.startswith(kind + "-")]
        if not chosen:
            raise ValueError(f"no {kind} run named")
        names = SUMMARY_FIGURES[kind]
        lines.append("figure".ljust(30) + "".join(run.rjust(18) for run in chosen))
        for name in names:
            lines.append(name.ljust(30) + "".join(f"{figures[run][name]:18.4g}" for run in chosen))
        lines.append("")

    slowest = max(figures[run]["settle_us"] for run in runs if run.startswith("settle-"))
    drift = max(figures[run]["startup_diff_drift_mv"] for run in runs if run.startswith("clocked-"))
    verdict = "settled" if drift < SETTLED * 1e3 else "NOT settled"
    lines.append(f"Slowest settling to {TOLERANCE * 1e3:g} mV: {slowest:.1f} us, against the stated reset time of "
                 f"{RESET_TIME * 1e6:g} us with 100 nF coupling capacitors.")
    lines.append(f"Sampler inputs {verdict} through calibration: largest per-edge drift {drift:.4f} mV, "
                 f"against {SETTLED * 1e3:.2f} mV.")
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    return text


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "summary":
        if len(sys.argv) < 4:
            raise SystemExit("usage: startup.py summary FOLDER RUN...")
        print(summary(sys.argv[2], sys.argv[3:]), end="")
        return
    part = os.environ.get("STARTUP", "settle")
    if part == "settle":
        settle_part()
        print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    elif part == "clocked":
        clocked_part()
    else:
        raise SystemExit("STARTUP must be settle or clocked")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
