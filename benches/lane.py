#!/usr/bin/env python3
# The lane and its model: characterise at the corner, train the logic on the model, carry PRBS7 on transistors

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import parameters  # noqa: E402
from flexreach import characterise, front_end, lane, measure, model, pi_phase, prbs, rtl, spice, wake  # noqa: E402
from flexreach import jitter  # noqa: E402

UI = lane.UI
STREAMS = lane.STREAMS
START = front_end.START
PATTERN = prbs.prbs7(127)
BOOST = {"long": 6, "short": 0}
STATE_TRACK = 3

# Run lengths in bits. The tt lane read the same errors, edge errors and q delays, and an eye
# 0.7 mV lower, with 8 bits of settling as with 32, and 4 gave one error. The tail only has to
# hold a 33rd ck1g6 edge.
SETTLE_BITS = 16
COMPARE_WORDS = 32
TAIL_BITS = 10

# model runs: the 20 us limit plus 100,000 bits, and a shorter run that only trains the lane
LIMIT_NS = 20000.0
RUN_NS = 28000.0
TRAIN_NS = 8000.0
REGISTER_NS = 50.0
PPM = 300
FAR_PHASES_UI = tuple(0.25 * index for index in range(8))

# Spread-spectrum runs: a 33 kHz sweep down to -5,000 ppm, locked from eight points of it on the
# long trace and four on the short one, and one run over 20 us plus one 30 kHz period.
SSC_KHZ = 33.0
SSC_PPM = -5000.0
SSC_LONG_STARTS = tuple(index / 8 for index in range(8))
SSC_SHORT_STARTS = (0.0, 0.25, 0.5, 0.75)
SSC_PERIOD_RUN_NS = LIMIT_NS + 33340.0
SSC_PERIOD_PPM = -PPM
# the control write follows the mode write by a few words, because lane_top takes them in turn
SSC_WRITE_NS = REGISTER_NS + 10.0

# Jitter tolerance: sinusoidal jitter at rb/1667 from SJ_FROM_NS, when the logic has tracked for
# about 1.8 us, then 2 periods for the loop to settle and 30 periods of margins and counted bits.
SJ_DIVIDER = 1667
SJ_RANDOM_UI = 0.03
SJ_FROM_NS = 6000.0
SJ_SETTLE_PERIODS = 2
SJ_PERIODS = 30
SJ_TAIL_NS = 20.0
SJ_FIRST_UIPP = 0.25
SJ_RUNS = 4
SJ_SEEDS = (1, 2, 3)
SJ_OFFSETS_PPM = (0, PPM, -PPM)
# a case that fails at the nominal case's amplitude lies just below it, so its search steps down gently
SJ_BELOW_FACTOR = 1.25

# sampler clocks in the lane, data and edge, even and odd
CLOCKS = "v(xlane.ckd) v(xlane.cke) v(xlane.ckdb) v(xlane.ckeb)"


def mode_writes(channel):
    """The short trace is chosen by a register write while rst_n is still low."""
    return [("mode", 0, REGISTER_NS)] if channel == "short" else []


def ssc_writes(channel):
    """The spread-spectrum mode is set by control bit 0 while rst_n is still low."""
    return mode_writes(channel) + [("control", 1, SSC_WRITE_NS)]


# the model around the logic

class Training:
    """Characterisation at the run's corner and the Verilator build of the model around the logic."""

    def __init__(self, pairs):
        start = spice.cpu_seconds()
        self.params = parameters.write_parameters(pairs)
        self.folder = spice.run_folder("model")
        self.command = model.build(self.folder / "build")
        self.cpu_build = spice.cpu_seconds() - start

    def run(self, name, channel, **settings):
        settings.setdefault("writes", mode_writes(channel))
        scenario = model.Scenario(params=str(self.params), trace=channel, **settings)
        return model.run_scenario(self.command, self.folder / name, scenario)

    def wake(self, channel, ppm):
        result = self.run(f"wake_{channel}_{ppm:+d}", channel, ppm=ppm, run_ns=RUN_NS)
        return wake.judge(result.record, result.sent)

    def lock(self, name, channel, ppm, **settings):
        """Verdict and result of a run from reset, RUN_NS long unless settings say otherwise."""
        settings.setdefault("run_ns", RUN_NS)
        result = self.run(name, channel, ppm=ppm, **settings)
        return wake.judge(result.record, result.sent), result

    def codes(self, channel):
        """Boost, trims and codes that the logic holds after training on the model at 0 ppm."""
        result = self.run(f"train_{channel}", channel, run_ns=TRAIN_NS)
        last = result.record.words[-1]
        if int(last["state"]) != STATE_TRACK or not int(last["checker_lock"]):
            raise model.ModelError(f"the logic is not tracking with its checker locked after {TRAIN_NS:g} ns "
                                   f"(state {int(last['state'])}, lock {int(last['checker_lock'])})")
        return {"boost": int(last["boost"]), "code_d": int(last["code_d"]), "code_e": int(last["code_e"]),
                "trims": {stream: int(last[f"trim_{stream}"]) for stream in STREAMS}}


def model_bench():
    training = Training(parameters.PAIRS)
    print(f"# characterisation and model build: {training.cpu_build:.1f} CPU seconds")

    # short trace at its own boost from reset, 0 ppm
    start = spice.cpu_seconds()
    short = training.wake("short", 0)
    late = short.word_times_ps > short.release_ps + 1e3 * LIMIT_NS
    print(f"# short trace, boost {BOOST['short']}, 0 ppm: {short.summary()}; "
          f"{spice.cpu_seconds() - start:.1f} CPU seconds")
    print(f"short_errors = {int(short.word_errors[late].sum())}")
    print(f"short_bits = {short.stretch_bits if short.passed else 0}")

    lock_times(training)
    assumed = dict(re.findall(r"^(noise_mv|jitter_ui) (\S+)$", training.params.read_text(), flags=re.MULTILINE))
    print(f"# the model takes the characterised {assumed['noise_mv']} mV rms of sampler noise and assumes "
          f"{assumed['jitter_ui']} UI rms of random jitter; error counts are estimates at those figures")

    jitter_tolerance(training, float(assumed["noise_mv"]))
    spread_spectrum(training)
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


def lock_name(ppm):
    return f"{'plus' if ppm > 0 else 'minus'}{abs(ppm)}"


def lock_times(training):
    """Reset to error-free data at +-300 ppm on both traces, the worst of eight far-end phases each."""
    start = spice.cpu_seconds()
    locks, settles = {}, {}
    for channel in ("short", "long"):
        for ppm in (PPM, -PPM):
            for phase in FAR_PHASES_UI:
                case = (channel, ppm, phase)
                verdict, result = training.lock(f"lock_{channel}_{ppm:+d}_{phase:.2f}", channel, ppm,
                                                far_phase_ui=phase)
                settle, final = wake.freq_settle_time(result.record)
                locks[case] = verdict.lock_time_ps / 1e6 if verdict.passed else None
                settles[case] = settle / 1e6 if settle is not None else None
                settled = (f"within 5 % of its final {final:.0f} after {settles[case]:.3f} us" if settle is not None
                           else f"still outside 5 % of its final {final:.0f} at the end")
                print(f"# {channel} trace, {ppm:+d} ppm, far-end phase {phase:.2f} UI: {verdict.summary()}; "
                      f"frequency register {settled}")
            cases = {phase: locks[channel, ppm, phase] for phase in FAR_PHASES_UI}
            if None not in cases.values():
                phase, worst = wake.worst(cases)
                print(f"# {channel} trace, {ppm:+d} ppm: worst lock at far-end phase {phase:.2f} UI")
                print(f"lock_{channel}_{lock_name(ppm)}_us = {worst:.3f}")
    print(f"# lock runs: {len(locks)} runs of {RUN_NS / 1e3:g} us, {spice.cpu_seconds() - start:.1f} CPU seconds")

    failed = [case for case, value in locks.items() if value is None]
    if failed:
        print(f"# lock_us not printed: {len(failed)} runs have no final error-free stretch of 100,000 bits, "
              f"the first {failed[0][0]} trace, {failed[0][1]:+d} ppm, far-end phase {failed[0][2]:.2f} UI")
    else:
        (channel, ppm, phase), worst = wake.worst(locks)
        print(f"# worst lock: {channel} trace, {ppm:+d} ppm, far-end phase {phase:.2f} UI")
        print(f"lock_us = {worst:.3f}")
    unsettled = [case for case, value in settles.items() if value is None]
    if unsettled:
        print(f"# freq_settle_us not printed: the frequency register of {len(unsettled)} runs ends outside 5 % "
              f"of its final value")
    else:
        (channel, ppm, phase), worst = wake.worst(settles)
        print(f"# slowest frequency register: {channel} trace, {ppm:+d} ppm, far-end phase {phase:.2f} UI; "
              f"its final value is the mean over the last {wake.FREQ_FINAL_PS / 1e6:g} us")
        print(f"freq_settle_us = {worst:.3f}")


def spread_spectrum(training):
    """Reset to error-free data from points of the sweep, and errors over a whole sweep period."""
    start = spice.cpu_seconds()
    cases = [("long", ppm, point) for ppm in (PPM, -PPM) for point in SSC_LONG_STARTS]
    cases += [("short", PPM if index % 2 == 0 else -PPM, point) for index, point in enumerate(SSC_SHORT_STARTS)]
    locks = {}
    for channel, ppm, point in cases:
        verdict, _ = training.lock(f"ssc_lock_{channel}_{ppm:+d}_{point:.3f}", channel, ppm, writes=ssc_writes(channel),
                                   ssc_khz=SSC_KHZ, ssc_ppm=SSC_PPM, ssc_start=point)
        locks[channel, ppm, point] = verdict.lock_time_ps / 1e6 if verdict.passed else None
        print(f"# spread spectrum, {channel} trace, {ppm:+d} ppm, sweep from {point:.3f} of its period: "
              f"{verdict.summary()}")
    print(f"# spread-spectrum lock runs: {len(cases)} runs of {RUN_NS / 1e3:g} us, "
          f"{spice.cpu_seconds() - start:.1f} CPU seconds")
    failed = [case for case, value in locks.items() if value is None]
    if failed:
        print(f"# ssc_lock_us not printed: {len(failed)} runs have no final error-free stretch of 100,000 bits, "
              f"the first {failed[0][0]} trace, {failed[0][1]:+d} ppm, sweep from {failed[0][2]:.3f}")
    else:
        (channel, ppm, point), worst = wake.worst(locks)
        print(f"# worst spread-spectrum lock: {channel} trace, {ppm:+d} ppm, sweep from {point:.3f} of its period")
        print(f"ssc_lock_us = {worst:.3f}")

    # a whole 30 kHz period after the limit
    start = spice.cpu_seconds()
    verdict, _ = training.lock("ssc_period", "long", SSC_PERIOD_PPM, writes=ssc_writes("long"), ssc_khz=SSC_KHZ,
                               ssc_ppm=SSC_PPM, run_ns=SSC_PERIOD_RUN_NS)
    late = verdict.word_times_ps > verdict.release_ps + 1e3 * LIMIT_NS
    errors = int(verdict.word_errors[late].sum())
    print(f"# spread spectrum over {SSC_PERIOD_RUN_NS / 1e3:g} us, long trace, {SSC_PERIOD_PPM:+d} ppm, "
          f"{SSC_KHZ:g} kHz sweep to {SSC_PPM:+g} ppm: {verdict.summary()}; {errors} bit errors after "
          f"{LIMIT_NS / 1e3:g} us; {spice.cpu_seconds() - start:.1f} CPU seconds")
    if verdict.passed:
        print(f"ssc_errors = {errors}")
        print(f"ssc_bits = {verdict.stretch_bits}")
    else:
        print("# ssc_errors and ssc_bits not printed: the run has no final error-free stretch of 100,000 bits")


class NotTracking(Exception):
    pass


def jitter_tolerance(training, noise_mv):
    """Largest sinusoidal jitter at rb/1667 whose error-rate estimate from the phase margins is at most 1e-12,
    the worst over seeds and far-end offsets.

    The nominal case (first seed, 0 ppm) is searched. Every other case is checked at that amplitude and
    searched downwards only where it fails there, so a case that passes counts at that amplitude.
    """
    start = spice.cpu_seconds()
    ui_ps = float(re.search(r"^ui_ps (\S+)$", training.params.read_text(), flags=re.MULTILINE).group(1))
    mhz = 1e6 / (ui_ps * SJ_DIVIDER)
    period_ns = 1e3 / mhz
    margins_from = SJ_FROM_NS + SJ_SETTLE_PERIODS * period_ns
    stop = margins_from + SJ_PERIODS * period_ns
    counted = {}

    def estimator(seed, ppm):
        rates = {}

        def estimate(amplitude):
            if amplitude in rates:
                return rates[amplitude]
            result = training.run(f"jtol_{seed}_{ppm:+d}_{amplitude:.4f}", "long", ppm=ppm, seed=seed,
                                  run_ns=stop + SJ_TAIL_NS, jitter_ui=SJ_RANDOM_UI, sj_uipp=amplitude, sj_mhz=mhz,
                                  sj_from_ns=SJ_FROM_NS, margins_from_ns=margins_from)
            if not jitter.tracking_at(result.record, SJ_FROM_NS * 1e3, STATE_TRACK):
                raise NotTracking(f"seed {seed}, {ppm:+d} ppm: the logic is not tracking with its checker locked "
                                  f"at {SJ_FROM_NS / 1e3:g} us")
            rate, samples = jitter.error_rate_estimate(result.margins, SJ_RANDOM_UI * ui_ps, noise_mv)
            errors, bits = jitter.count_errors(result.record, result.sent, margins_from * 1e3)
            counted[seed, ppm, amplitude] = (rate, samples, errors, bits)
            print(f"# seed {seed}, {ppm:+d} ppm, sinusoidal jitter {amplitude:.4f} UIpp: estimate {rate:.2e} over "
                  f"{samples} data samples, {errors} bit errors counted in {bits} bits")
            rates[amplitude] = rate
            return rate

        return estimate

    nominal = (SJ_SEEDS[0], 0)
    found = {}
    try:
        points = jitter.search(estimator(*nominal), SJ_FIRST_UIPP, SJ_RUNS)
        found[nominal] = jitter.tolerance(points)
        if found[nominal] is None:
            print(f"# jtol_uipp not printed: seed {nominal[0]}, 0 ppm, the smallest amplitude tried, "
                  f"{min(points):.4f} UIpp, gives {points[min(points)]:.2e}, above {jitter.TARGET_RATE:g}")
            return
        for seed in SJ_SEEDS:
            for ppm in SJ_OFFSETS_PPM:
                if (seed, ppm) == nominal:
                    continue
                estimate = estimator(seed, ppm)
                if estimate(found[nominal]) <= jitter.TARGET_RATE:
                    found[seed, ppm] = found[nominal]
                    continue
                points = jitter.search(estimate, found[nominal], SJ_RUNS, factor=SJ_BELOW_FACTOR)
                found[seed, ppm] = jitter.tolerance(points)
                if found[seed, ppm] is None:
                    print(f"# jtol_uipp not printed: seed {seed}, {ppm:+d} ppm, the smallest amplitude tried, "
                          f"{min(points):.4f} UIpp, gives {points[min(points)]:.2e}, above {jitter.TARGET_RATE:g}")
                    return
    except NotTracking as error:
        print(f"# jtol_uipp not printed: {error}")
        return

    # among cases that share the smallest amplitude, the one with the highest estimate there
    _, amplitude = wake.worst(found, largest=False)
    (seed, ppm), _ = wake.worst({case: counted[case + (amplitude,)][0] for case, value in found.items()
                                 if value == amplitude})
    print(f"# jitter tolerance is an estimate from the model: long trace, loop tracking, sinusoidal jitter at "
          f"{mhz:.4f} MHz from {SJ_FROM_NS / 1e3:g} us, {SJ_PERIODS} periods after {SJ_SETTLE_PERIODS} to settle, "
          f"{SJ_RANDOM_UI} UI rms random jitter and {noise_mv:g} mV rms sampler noise folded in at each crossing's "
          f"slope; worst of seeds {', '.join(str(value) for value in SJ_SEEDS)} and far-end offsets "
          f"{', '.join(f'{value:+d}' for value in SJ_OFFSETS_PPM)} ppm, each checked at the nominal case's "
          f"amplitude and searched below it only where it fails; {len(counted)} runs, "
          f"{spice.cpu_seconds() - start:.1f} CPU seconds")
    rate, samples, errors, bits = counted[seed, ppm, amplitude]
    print(f"# worst case seed {seed}, {ppm:+d} ppm at {amplitude:.4f} UIpp: estimate {rate:.2e} over {samples} data "
          f"samples; {errors} errors counted in {bits} bits of the same run")
    print(f"jtol_uipp = {amplitude:.4f}")
    print(f"jtol_rate_estimate = {rate:.3g}")
    print(f"jtol_samples = {samples}")
    print(f"jtol_errors = {errors}")
    print(f"jtol_bits = {bits}")


def wake_bench():
    channel = os.environ.get("CHANNEL", "long")
    if channel not in BOOST:
        raise SystemExit(f"CHANNEL must be one of {', '.join(BOOST)}")
    training = Training([(channel, BOOST[channel])])
    for ppm in (0, PPM, -PPM):
        verdict = training.wake(channel, ppm)
        print(f"# {channel} trace, {ppm:+d} ppm: {verdict.summary()}")
        if verdict.passed:
            print(f"wake_{channel}_{ppm:+d}ppm_us = {verdict.lock_time_ps / 1e6:.3f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


# the transistor lane

driven = front_end.driven


def lane_deck(channel, first, bits, setting, table, stop, vcm):
    outputs = " ".join(f"q_{stream}{index}" for stream in STREAMS for index in range(4))
    saved = " ".join(f"v({name})" for name in outputs.split())
    bus = front_end.bus
    return spice.preamble("* transistor lane: PRBS7 over the trace",
                          ["circuits/ctle.sp", "circuits/rx_lane.sp", f"channels/{channel}.sp"]) + "\n".join([
        front_end.supplies(vcm, "xlane.vcm"), pi_phase.bench_clocks(), front_end.far_end(channel, first, bits),
        driven(front_end.statics(setting["boost"], 0, setting["trims"])),
        driven(front_end.levels("pi_d", table[setting["code_d"]], 18)),
        driven(front_end.levels("pi_e", table[setting["code_e"]], 18)),
        "Xlane pad_p pad_n ck_i ck_q ck_ib ck_qb ibias vdd",
        f"+ {bus('pi_d', 18)}",
        f"+ {bus('pi_e', 18)}",
        "+ boost0 boost1 boost2 cal",
        f"+ {bus('trim_de', 6)} {bus('trim_do', 6)} {bus('trim_ee', 6)} {bus('trim_eo', 6)}",
        f"+ {outputs} ck1g6 vdd 0 rx_lane",
        # the logic's inputs
        *[f"Cload_{name} {name} 0 {{1f*cscale}}" for name in outputs.split() + ["ck1g6"]],
        front_end.OPTIONS,
        f".tran {front_end.STEP:g} {stop:.4e} 0 {front_end.STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ck1g6) {saved} v(xlane.samp_p) v(xlane.samp_n) i(vdd) {CLOCKS}",
        "run",
        f"wrdata lane.txt v(ck1g6) {saved} v(xlane.samp_p) v(xlane.samp_n) i(vdd)",
        f"wrdata clocks.txt {CLOCKS}",
        ".endc",
        ".end",
    ]) + "\n"


def recover(time, columns, vdd, settle):
    """Data and edge bits in time order from the 16 outputs, captured on ck1g6's rising edges."""
    names = [f"v(q_{stream}{index})" for stream in STREAMS for index in range(4)]
    lines = np.column_stack([columns[name] for name in names])
    keep = time >= settle
    words = measure.sample_bus(time[keep], columns["v(ck1g6)"][keep], lines[keep], vdd / 2, "rise")
    if len(words) < COMPARE_WORDS + 1:
        raise RuntimeError(f"only {len(words)} words after settling")
    return lane.unpack_words(words[:COMPARE_WORDS])


def lane_bench():
    channel = os.environ.get("CHANNEL", "long")
    if channel not in BOOST:
        raise SystemExit(f"CHANNEL must be one of {', '.join(BOOST)}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = rtl.pi_table()

    # boost, trims and codes from the logic trained on the model
    training = Training([(channel, BOOST[channel])])
    setting = training.codes(channel)
    offset_text = os.environ.get("CODE_OFFSET", "0").strip()
    if not re.fullmatch(r"[+-]?\d+", offset_text) or not -32 <= int(offset_text) <= 32:
        raise ValueError(f"CODE_OFFSET={offset_text!r} is not a whole number of codes in -32..32")
    offset = int(offset_text)
    if offset:
        print(f"# CODE_OFFSET moves the data samplers {offset:+d} codes from code_d {setting['code_d']}, "
              "and code_e stays")
        setting["code_d"] = (setting["code_d"] + offset) % 64
    print(f"code_offset = {offset}")
    print(f"# the logic on the model holds boost {setting['boost']}, code_d {setting['code_d']}, "
          f"code_e {setting['code_e']}, trims {setting['trims']}")
    print(f"code_d = {setting['code_d']}")
    print(f"code_e = {setting['code_e']}")
    print(f"model_cpu_seconds = {spice.cpu_seconds():.1f}")

    # worst-case eye of the fitted pulse
    text = training.params.read_text()
    worst = measure.worst_eye(*characterise.pulse_table(text, channel, setting["boost"]), UI,
                              parameters.TAIL_FLOOR, parameters.QUIET)
    print(f"# model pulse fitted on {parameters.fit_source(channel)}; the model and schematic eyes below are "
          f"taken on the lane's PRBS7 from t = 0 after {SETTLE_BITS} bits of settling, bits the fit never saw")
    print(f"# worst-case eye of the schematic's fitted pulse, {channel} trace at boost {setting['boost']}: cursor "
          f"{worst['cursor'] * 1e3:.2f} mV at {worst['phase'] * 1e12:.1f} ps after the far-end bit "
          f"({(worst['phase'] - worst['peak']) * 1e12:+.1f} ps from the peak), ISI {worst['isi'] * 1e3:.2f} mV "
          f"over the precursors and {worst['reach_ui']} UI of tail")

    # the lane
    count = SETTLE_BITS + 8 * COMPARE_WORDS + TAIL_BITS
    first, bits = characterise.prbs_from_zero(count, START, UI)
    stop = START + count * UI
    vcm = front_end.common_mode(spice.run_folder("common_mode"))
    folder = spice.run_folder("lane")
    spice.run(lane_deck(channel, first, bits, setting, table, stop, vcm), folder, "lane")
    names = ["v(ck1g6)", "v(xlane.samp_p)", "v(xlane.samp_n)", "i(vdd)"]
    names += [f"v(q_{stream}{index})" for stream in STREAMS for index in range(4)]
    time, columns = spice.read_vectors(folder / "lane.txt", names)
    settle = START + SETTLE_BITS * UI
    data, edges = recover(time, columns, vdd, settle)
    result = measure.compare_bits(data, PATTERN)
    checked = measure.check_edges(data, edges)

    window = time >= settle
    eye = measure.eye(time[window], (columns["v(xlane.samp_p)"] - columns["v(xlane.samp_n)"])[window],
                      UI, PATTERN, settle)
    energy = measure.energy_per_bit(time[window], -columns["i(vdd)"][window], vdd,
                                    (time[window][-1] - time[window][0]) / UI)
    outputs = np.column_stack([columns[f"v(q_{stream}{index})"] for stream in STREAMS for index in range(4)])
    delays = measure.launch_delays(time[window], columns["v(ck1g6)"][window], outputs[window], vdd / 2, "fall")

    # the model's eye over the same bits and window
    dump = model.eye(training.command, training.folder / "eye", training.params, channel, setting["boost"],
                     settle * 1e9, stop * 1e9)
    model_eye = measure.eye(dump.times, dump.volts, UI, PATTERN, settle)
    height_error = abs(model_eye["height"] - eye["height"]) / eye["height"] * 100
    width_error = abs(model_eye["width"] - eye["width"]) / eye["width"] * 100

    # sampling margins of both at the data samplers' decision instants
    instants = [characterise.decision_table(text, stream)[setting["code_d"]] for stream in ("de", "do")]

    print(f"errors = {result['errors']}")
    print(f"bits_compared = {result['bits_compared']}")
    print(f"edge_errors = {checked['edge_errors']}")
    print(f"edges_checked = {checked['edges_checked']}")
    print(f"eye_height_mv = {eye['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['width']:.4f}")
    print(f"eye_height_worst_mv = {worst['height'] * 1e3:.2f}")
    print(f"eye_worst_phase_ps = {worst['phase'] * 1e12:.1f}")
    print(f"model_eye_height_mv = {model_eye['height'] * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_eye['width']:.4f}")
    print(f"eye_height_error_pct = {height_error:.2f}")
    print(f"eye_width_error_pct = {width_error:.2f}")
    print(f"sampling_margin_ui = {lane.sampling_margin(eye, instants):.4f}")
    print(f"model_sampling_margin_ui = {lane.sampling_margin(model_eye, instants):.4f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"q_delay_min_ps = {delays['min'] * 1e12:.2f}")
    print(f"q_delay_max_ps = {delays['max'] * 1e12:.2f}")

    # edge samplers half a UI after the data samplers: the lane's clock crossings, and the model's tables
    clock_time, clocks = spice.read_vectors(folder / "clocks.txt", CLOCKS.split())
    keep = clock_time >= settle
    places, model_places = [], []
    for data_clock, edge_clock, data_stream, edge_stream in (("ckd", "cke", "de", "ee"), ("ckdb", "ckeb", "do", "eo")):
        places.append(lane.edge_place(clock_time[keep], clocks[f"v(xlane.{data_clock})"][keep],
                                      clocks[f"v(xlane.{edge_clock})"][keep], vdd / 2))
        model_places.append(lane.decision_place(characterise.decision_table(text, data_stream),
                                                characterise.decision_table(text, edge_stream),
                                                setting["code_d"], setting["code_e"]))
    print(f"# edge clock after data clock, even {places[0]:.4f} UI, odd {places[1]:.4f} UI (schematic); "
          f"model tables even {model_places[0]:.4f} UI, odd {model_places[1]:.4f} UI")
    print(f"edge_place_ui = {np.mean(places):.4f}")
    print(f"model_edge_place_ui = {np.mean(model_places):.4f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


def parameters_bench():
    """The model's parameter file alone; ALL_BOOSTS=1 adds both traces at the other boost."""
    pairs = parameters.PAIRS + (parameters.EXTRA_PAIRS if os.environ.get("ALL_BOOSTS") == "1" else ())
    parameters.write_parameters(pairs)
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


BENCHES = {"lane": lane_bench, "model": model_bench, "wake": wake_bench, "parameters": parameters_bench}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: lane.py {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except (spice.SpiceError, model.ModelError, model.RecordError, RuntimeError, ValueError) as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
