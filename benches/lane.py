#!/usr/bin/env python3
# The lane and its model: characterise at the corner, train the logic on the model, carry PRBS7 on transistors

import math
import os
import re
import sys
from functools import partial
from pathlib import Path
from time import perf_counter

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import parameters  # noqa: E402
from flexreach import characterise, cosim, front_end, lane, measure, model, pi_phase, prbs, rtl, spice, wake  # noqa: E402
from flexreach import jitter, margin  # noqa: E402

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
        self.folder = spice.run_folder("model")
        self.params, self.command = lane.in_parallel([lambda: parameters.write_parameters(pairs),
                                                      lambda: model.build(self.folder / "build")], 2)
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
                "trims": {stream: int(last[f"trim_{stream}"]) for stream in STREAMS},
                "ctle_trim": int(last["trim_ctle"])}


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
    sampling_margins(training)
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


def model_excursion(training, *patterns):
    """Furthest that the data samplers strayed from their median place in the model runs named, in UI.

    Each run counts from LIMIT_NS after its last reset release, when it must be locked.
    """
    text = training.params.read_text()
    tables = [characterise.decision_table(text, stream) for stream in ("de", "do")]
    folders = sorted(folder for pattern in patterns for folder in training.folder.glob(pattern))
    if not folders:
        raise RuntimeError(f"no model runs {' or '.join(patterns)} to measure the loop's excursion on")
    worst = 0.0
    for folder in folders:
        record, sent = model.read_record(folder / "record.txt"), model.read_sent(folder / "sent.txt")
        begin = record.releases()[-1] + 1e3 * LIMIT_NS
        places = [margin.sampling_places(record.words, sent, table, begin, tables[0][0]) for table in tables]
        worst = max(worst, margin.excursion_ui(*places))
    return worst, len(folders)


def sampling_margins(training):
    """Timing margin of the data code at an estimated 1e-12 over the long trace, in both modes."""
    start = spice.cpu_seconds()
    normal, normal_runs = model_excursion(training, "lock_long_*")
    ssc, ssc_runs = model_excursion(training, "ssc_lock_long_*", "ssc_period")
    found = margin.margins(training.params.read_text(), "long", BOOST["long"],
                           excursions={"normal": normal, "ssc": ssc})
    print(f"# sampling margin, long trace at boost {BOOST['long']}: statistical eye of the fitted pulse over every "
          f"pattern of its span with {found['noise_mv']:g} mV rms of sampler noise and {found['jitter_ui']:g} UI rms "
          f"of random jitter, open at {margin.TARGET_RATE:g} from {found['left_ui']:.4f} UI before to "
          f"{found['right_ui']:.4f} UI after the data sample, which sits half a UI before the edge samples' "
          f"median crossing ({found['lock_ps']:.1f} ps after the far-end bit)")
    if found["closed"]:
        print(f"# the eye is closed at {margin.TARGET_RATE:g} at every phase (lowest rate {found['best_rate']:.3g}): "
              f"the window is empty and each margin is its other terms alone")
    print(f"# dither bound: the code lands on the whole codes either side of the lock point, and {found['latency']} "
          f"words of latency at the tracking phase step ({found['normal']['phase_step']:g} code) carry it no further, "
          f"so {found['normal']['dither_codes']} code of the largest data-code step, {found['code_ui']:.4f} UI")
    print(f"# dither measured: the data samplers strayed up to {normal:.4f} UI from their median place in the "
          f"{normal_runs} long-trace lock runs at +-{PPM} ppm and up to {ssc:.4f} UI at the word clock in the "
          f"{ssc_runs} spread-spectrum runs, from {LIMIT_NS / 1e3:g} us on; each mode takes the larger figure")
    print(f"# clock path: data samplers displaced by the data-to-edge row's {found['data_edge_ui']:g} UI plus half "
          f"the even-to-odd row's {found['even_odd_ui']:g} UI; threshold offset {found['offset_mv']:.2f} mV, the offset "
          f"row's limit after trim and the front end's dc (the model's own samplers keep "
          f"{found['own_offset_mv']:.2f} mV)")
    for mode, name in (("normal", "margin_ui"), ("ssc", "margin_ssc_ui")):
        for term, value in found[mode]["terms"]:
            print(f"# {mode} mode, {term}: {value:+.4f} UI")
        print(f"{name} = {found[mode]['margin_ui']:.4f}")
    print(f"# sampling margin arithmetic: {spice.cpu_seconds() - start:.1f} CPU seconds")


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


# the transistor lane with the logic running in it

driven = front_end.driven

# Closed-loop timeline in seconds. Each write is held a little over a word, so that at least one
# word-clock edge falls 50 ps or more inside it whatever the divider's phase.
WORD = 16 * UI
CK_PERIOD = 8 * UI
CFG_RELEASE = 0.4e-9
WRITE_FROM = 4.0e-9
WRITE_HOLD = 1.35e-9
# rst_n to tracking: the reset synchroniser and the warm load, then at least a word of walk (the tt
# lane entered tracking 4.2 ns after rst_n with a one-code walk)
TRACK_WORDS = 2.5
WALK_CODES = 4
LANE_PPM = PPM
SSC_LANE_PPM = SSC_PPM
END_MARGIN = 1.0e-9
# the model's state is read once its frequency register has settled
READ_FROM = 1e-9 * TRAIN_NS
# a read code within this many codes of 0 keeps the walk to a word
NEAR_ZERO = 2
ACQUIRE_OFFSET = 16
ACQUIRE_WORDS = 24


def boost_setting(channel):
    """Boost from BOOST, written to the selected trace's boost field, else the trace's own."""
    text = os.environ.get("BOOST", "").strip()
    if not text:
        return BOOST.get(channel, BOOST["long"]), None
    if not re.fullmatch(r"[0-7]", text):
        raise ValueError(f"BOOST={text!r} is not a boost of 0..7")
    boost = int(text)
    if channel == "short":
        return boost, boost | BOOST["long"] << 4
    return boost, BOOST["short"] | boost << 4


def lane_channel():
    """The trace that CHANNEL names, any that channels/generate.py wrote into channels/."""
    channel = os.environ.get("CHANNEL", "long").strip()
    parameters.check_pairs([(channel, boost_setting(channel)[0])])
    return channel


class Handover:
    """The warm state that the logic reached on the model with the lane's own far end.

    The lane's loop starts from the loaded accumulator when tracking begins, so the state is read
    where the far end stands as it did then: the planned start of tracking plus whole drift periods.
    """

    def __init__(self, training, channel, ppm, ssc, release, span, boost_field, whole=0):
        self.training, self.channel, self.ppm, self.ssc = training, channel, ppm, ssc
        self.whole = whole
        self.release = release
        self.period = lane.drift_period(ppm)
        self.span = span
        self.boost_field = boost_field
        self.setup = self.writes_before_release()
        self.phase, self.result, self.state, self.walk_words = self.choose_phase()

    def writes_before_release(self):
        writes = mode_writes(self.channel)
        if self.boost_field is not None:
            writes.append(("boost", self.boost_field, REGISTER_NS + 5.0))
        if self.ssc:
            writes.append(("control", 1, SSC_WRITE_NS + 5.0))
        return writes

    def track_start(self, walk_words):
        return self.release + (TRACK_WORDS + max(1, walk_words)) * WORD

    def reads(self, walk_words):
        """Read times for a walk of walk_words: whole drift periods after tracking starts, and one more."""
        first, turns = lane.read_time(self.track_start(walk_words), self.period, READ_FROM)
        return [(first + extra * self.period, turns + extra) for extra in (0, 1)]

    def run(self, phase):
        stop = self.reads(1 + 64 // WALK_CODES)[1][0] + self.span
        name = f"handover_{'ssc_' if self.ssc else ''}{self.ppm:+g}_{phase:.4f}"
        return self.training.run(name, self.channel, ppm=self.ppm, far_phase_ui=phase, run_ns=stop * 1e9 + 5.0,
                                 writes=self.setup)

    def word(self, result, time):
        """The model's word nearest `time`, at most half a word (1.3 codes at 5,000 ppm) from it."""
        words = result.record.words
        if words.size == 0 or not words["time_ps"][0] <= time * 1e12 <= words["time_ps"][-1]:
            raise model.ModelError(f"the model's words do not reach {time * 1e9:.3f} ns")
        return words[np.argmin(np.abs(words["time_ps"] - time * 1e12))]

    def settled(self, result, phase):
        """Distance to code 0, read time, turns, word and walk of the read whose code lies nearest code 0."""
        best = None
        for extra in (0, 1):
            # the walk's length moves the start of tracking, so the read follows it until they agree
            walk = 0
            for _ in range(3):
                walk_words = walk
                read, turns = self.reads(walk_words)[extra]
                word = self.word(result, read)
                walk = -(-abs(lane.code_distance(word["code_d"], 0)) // WALK_CODES)
                if walk == walk_words:
                    break
            if int(word["state"]) != STATE_TRACK or not int(word["checker_lock"]):
                raise model.ModelError(f"the logic on the model is not tracking with its checker locked at "
                                       f"{read * 1e9:.1f} ns (far-end phase {phase:.4f} UI)")
            distance = abs(lane.code_distance(word["code_d"], 0))
            if best is None or distance < best[0]:
                best = (distance, read, turns, word, walk_words)
        return best

    def choose_phase(self):
        """Far-end phase whose read code lies nearest code 0, where the lane's walk starts.

        The phase is sought in the UI after `whole` UIs, which shift the pattern by whole bits.
        """
        tried = {}
        base = float(self.whole)
        tried[base] = (self.run(base),)
        tried[base] += self.settled(tried[base][0], base)
        if tried[base][1] > NEAR_ZERO:
            code = int(tried[base][4]["code_d"])
            for sign in (-1, 1):
                phase = base + (sign * lane.code_distance(code, 0) / 32) % 1.0
                tried[phase] = (self.run(phase),)
                tried[phase] += self.settled(tried[phase][0], phase)
                if tried[phase][1] <= NEAR_ZERO:
                    break
        phase, (result, _, read, turns, word, walk_words) = min(tried.items(), key=lambda item: item[1][1])
        self.read, self.turns = read, turns
        self.align = self.track_start(walk_words)
        return phase, result, word, walk_words

    def at(self, time):
        """The model's code at the time that stands for the lane's `time`."""
        return int(self.word(self.result, self.read + (time - self.align))["code_d"])

    def writes(self, offset=0):
        """Register writes of the warm start: the setup, the trims, the frequency register, then control.

        The CTLE's warm code sits in the high half of the prbs register, whose pattern bit stays 0 (PRBS7).
        """
        state = self.state
        code = (int(state["code_d"]) + offset) % 64
        control = (1 << 1) | (1 if self.ssc else 0) | (code << 8)
        writes = [(register, value) for register, value, _ in self.setup if register != "control"]
        writes += [("warm_trim_data", int(state["trim_de"]) | int(state["trim_do"]) << 8),
                   ("warm_trim_edge", int(state["trim_ee"]) | int(state["trim_eo"]) << 8),
                   ("prbs", int(state["trim_ctle"]) << 8),
                   ("warm_freq", int(state["freq"]) & 0xFFFF),
                   ("control", control)]
        return writes, code


def register_writes(writes):
    addresses = model.register_addresses()
    return [(addresses[name] if isinstance(name, str) else name, value) for name, value in writes]


def lane_deck(channel, title, drives, stop, vcm, watched=()):
    """The transistor lane over the trace, fed by `drives` (far end and control lines), writing its waveforms.

    watched names nets written to logic.txt beside lane.txt and clocks.txt.
    """
    outputs = " ".join(f"q_{stream}{index}" for stream in STREAMS for index in range(4))
    saved = " ".join(f"v({name})" for name in outputs.split())
    watched = " ".join(f"v({net})" for net in watched)
    bus = front_end.bus
    return spice.preamble(f"* transistor lane: PRBS7 over the trace, {title}",
                          ["circuits/ctle.sp", "circuits/rx_lane.sp", f"channels/{channel}.sp"]) + "\n".join([
        front_end.supplies(vcm, "xlane.vcm"), pi_phase.bench_clocks(), *drives,
        "Xlane pad_p pad_n ck_i ck_q ck_ib ck_qb ibias vdd",
        f"+ {bus('pi_d', 18)}",
        f"+ {bus('pi_e', 18)}",
        "+ boost0 boost1 boost2 cal",
        f"+ {bus('trim_de', 6)} {bus('trim_do', 6)} {bus('trim_ee', 6)} {bus('trim_eo', 6)} {bus('trim_ctle', 6)}",
        f"+ {outputs} ck1g6 vdd 0 rx_lane",
        # the logic's inputs
        *[f"Cload_{name} {name} 0 {{1f*cscale}}" for name in outputs.split() + ["ck1g6"]],
        front_end.OPTIONS,
        f".tran {front_end.STEP:g} {stop:.4e} 0 {front_end.STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        " ".join(filter(None, [f"save v(ck1g6) {saved} v(xlane.samp_p) v(xlane.samp_n) i(vdd) {CLOCKS}", watched])),
        "run",
        f"wrdata lane.txt v(ck1g6) {saved} v(xlane.samp_p) v(xlane.samp_n) i(vdd)",
        f"wrdata clocks.txt {CLOCKS}",
        *([f"wrdata logic.txt {watched}"] if watched else []),
        ".endc",
        ".end",
    ]) + "\n"


def recover(time, columns, vdd, settle, words_wanted=COMPARE_WORDS):
    """Data and edge bits in time order from the 16 outputs, captured on ck1g6's rising edges."""
    names = [f"v(q_{stream}{index})" for stream in STREAMS for index in range(4)]
    lines = np.column_stack([columns[name] for name in names])
    keep = time >= settle
    words = measure.sample_bus(time[keep], columns["v(ck1g6)"][keep], lines[keep], vdd / 2, "rise")
    if len(words) < words_wanted + 1:
        raise RuntimeError(f"only {len(words)} words after {settle * 1e9:.3f} ns")
    return lane.unpack_words(words[:words_wanted])


class Shared:
    """What every piece of a closed-loop lane takes: the characterisation and model, the logic's
    d_cosim build and the common mode, made at once."""

    def __init__(self):
        self.channel = lane_channel()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.boost, self.boost_field = boost_setting(self.channel)
        start, clock = spice.cpu_seconds(), perf_counter()
        self.training, (self.library, self.inputs, self.outputs), self.vcm = lane.in_parallel([
            lambda: Training([(self.channel, self.boost)]),
            lambda: cosim.build(spice.run_folder("cosim")),
            lambda: front_end.common_mode(spice.run_folder("common_mode_lane"))], 3)
        self.cpu, self.wall = spice.cpu_seconds() - start, perf_counter() - clock

    def describe(self):
        print(f"# characterisation at the corner, the model and the logic's d_cosim build: {self.cpu:.1f} CPU "
              f"seconds, {self.wall:.1f} s of wall time")


class ClosedLoop:
    """One transistor lane run with the logic in it, from a warm start handed over by the model.

    whole delays the far end by whole UIs, so that a piece carries its own stretch of the pattern.
    """

    def __init__(self, name, ppm, shared, ssc=False, compare_words=COMPARE_WORDS, offset=0, extra_words=0, whole=0):
        self.name, self.ppm, self.ssc, self.compare_words, self.offset = name, ppm, ssc, compare_words, offset
        self.shared = shared
        self.channel, self.vdd, self.boost, boost_field = shared.channel, shared.vdd, shared.boost, shared.boost_field
        self.training = shared.training
        self.library, self.inputs, self.outputs = shared.library, shared.inputs, shared.outputs

        setup_writes = len(mode_writes(self.channel)) + (boost_field is not None) + (1 if ssc else 0)
        self.release = WRITE_FROM + (setup_writes + 5) * WRITE_HOLD
        self.planned_span = (TRACK_WORDS + 2 + extra_words) * WORD + (compare_words + 1) * CK_PERIOD + END_MARGIN
        clock = perf_counter()
        self.handover = Handover(self.training, self.channel, ppm, ssc, self.release, self.planned_span, boost_field,
                                 whole)
        self.writes, self.warm_code = self.handover.writes(offset)
        walk = abs(lane.code_distance(self.warm_code, 0))
        self.track_planned = self.handover.track_start(-(-walk // WALK_CODES))
        self.stop = self.track_planned + (compare_words + 1 + 2 * extra_words) * CK_PERIOD + END_MARGIN
        self.wall_handover = perf_counter() - clock

    def describe(self):
        state = self.handover.state
        print(f"# {self.name}: far end {self.ppm:+g} ppm{', spread-spectrum mode' if self.ssc else ''}, phase "
              f"{self.handover.phase:.4f} UI; the model's state is read at {self.handover.read * 1e9:.3f} ns, the "
              f"lane's planned start of tracking {self.handover.align * 1e9:.3f} ns plus {self.handover.turns} drift "
              f"periods of {self.handover.period * 1e9:.3f} ns; {self.wall_handover:.1f} s of wall time")
        print(f"# warm state: code {int(state['code_d'])}, frequency register {int(state['freq'])}, trims "
              f"{int(state['trim_de'])} {int(state['trim_do'])} {int(state['trim_ee'])} {int(state['trim_eo'])}, "
              f"CTLE trim {int(state['trim_ctle'])}, "
              f"boost {int(state['boost'])}" + (f"; warm_phase written {self.offset:+d} codes off, {self.warm_code}"
                                                 if self.offset else ""))
        print(f"# bridges: adc_bridge {cosim.ADC_DELAY * 1e12:g} ps, d_cosim {cosim.LOGIC_DELAY * 1e12:g} ps, "
              f"dac_bridge edges {cosim.DAC_EDGE * 1e12:g} ps into {cosim.DRIVER_OHMS} ohm")

    def far_end(self):
        ui = UI / (1 + self.ppm * 1e-6)
        begin = START + self.handover.phase * UI
        # the pattern runs from t = 0, bit k at begin + k * ui
        first = -math.floor((begin - front_end.EDGE) / ui)
        self.first_bit = begin + first * ui
        count = math.ceil((self.stop - begin) / ui) + 1
        period = prbs.prbs7(127)
        bits = [period[k % 127] for k in range(first, count)]
        return front_end.far_end(self.channel, first, bits, ui=ui, start=begin), ui, begin

    def run(self):
        far, self.ui_far, self.begin = self.far_end()
        levels = cosim.schedule(CFG_RELEASE, register_writes(self.writes), WRITE_FROM, WRITE_HOLD, self.release)
        logic = {"controls": cosim.control_sources(levels), "block": cosim.logic_block(self.library, self.inputs,
                                                                                        self.outputs),
                 "watched": cosim.watched_nets(self.outputs)}
        vcm = self.shared.vcm
        self.folder = spice.run_folder(self.name)
        clock = perf_counter()
        watched = logic["watched"]
        nets = [net for group in watched.values() for net in group]
        spice.run(lane_deck(self.channel, "the clock-recovery logic closing the loop",
                            [far, logic["controls"], logic["block"]], self.stop, vcm, nets), self.folder, "lane")
        self.wall_lane = perf_counter() - clock
        names = ["v(ck1g6)", "v(xlane.samp_p)", "v(xlane.samp_n)", "i(vdd)"]
        names += [f"v(q_{stream}{index})" for stream in STREAMS for index in range(4)]
        self.time, self.columns = spice.read_vectors(self.folder / "lane.txt", names)
        watch_names = [f"v({net})" for net in nets]
        watch_time, watch = spice.read_vectors(self.folder / "logic.txt", watch_names)
        self.words = lane.watched_words(watch_time, watch[f"v({watched['word_clk'][0]})"],
                                        [watch[f"v({net})"] for net in watched["code_d"]],
                                        [watch[f"v({net})"] for net in watched["state"]],
                                        watch[f"v({watched['checker_lock'][0]})"], self.vdd / 2)
        times, codes, states, locks = self.words
        # pieces run at once, so each keeps its lines until the bench prints them in order
        self.notes = [f"# {self.name}: word at {time * 1e9:7.3f} ns: state {state}, code_d {code}, checker lock {lock}"
                      for time, code, state, lock in zip(*self.words)]
        tracking = np.nonzero(states == STATE_TRACK)[0]
        if tracking.size == 0 or np.any(states[tracking[0]:] != STATE_TRACK):
            raise RuntimeError(f"{self.name}: the logic does not reach tracking and stay there in the lane")
        # the word clock's falling edge reads a state that its rising edge set half a word before
        self.track = times[tracking[0]] - WORD / 2
        arrival = self.first_bit + self.cursor_delay() + SETTLE_BITS * UI
        if self.track < arrival:
            raise RuntimeError(f"{self.name}: tracking starts at {self.track * 1e9:.3f} ns, before the data has "
                               f"settled at the samplers ({arrival * 1e9:.3f} ns)")
        self.compared = (times >= self.track) & (times <= self.time[-1])
        self.notes.append(f"# {self.name}: rst_n released at {self.release * 1e9:.3f} ns, tracking from "
                          f"{self.track * 1e9:.3f} ns (planned {self.track_planned * 1e9:.3f}), run to "
                          f"{self.stop * 1e9:.3f} ns; transistor lane {self.wall_lane:.1f} s of wall time")
        return self

    def cursor_delay(self):
        return characterise.cursor_delay(self.training.params.read_text(), self.channel, self.boost)

    def bits(self):
        data, edges = recover(self.time, self.columns, self.vdd, self.track, self.compare_words)
        return data, edges

    def distances(self):
        """Code distance to the model at the end: the lane's, and the model's own warm start over the same bits.

        The model takes a write at a word-clock edge after its time and holds it a word, so its
        writes are two words apart. Where they would run past the lane's release, the model's run
        is moved on by whole drift periods, which leaves the far end where it stood for the lane.
        """
        times, codes, _, _ = self.words
        end = times[-1] - WORD / 2
        reference = self.handover.at(end)
        lane_distance = lane.code_distance(codes[-1], reference)
        gap = 2 * WORD
        last = WRITE_FROM + len(self.writes) * gap
        shift = math.ceil(max(0.0, last - self.release) / self.handover.period) * self.handover.period
        writes = [(name, value, (WRITE_FROM + index * gap) * 1e9) for index, (name, value) in enumerate(self.writes)]
        replay = self.training.run(f"replay_{self.name}", self.channel, ppm=self.ppm,
                                   far_phase_ui=self.handover.phase, writes=writes,
                                   cfg_release_ns=CFG_RELEASE * 1e9, rst_release_ns=(self.release + shift) * 1e9,
                                   run_ns=(self.stop + shift) * 1e9)
        replay_words = replay.record.words.copy()
        replay_words["time_ps"] -= shift * 1e12
        replay_words = replay_words[replay_words["time_ps"] >= 0]
        index = np.searchsorted(replay_words["time_ps"], end * 1e12, side="right") - 1
        model_distance = lane.code_distance(replay_words["code_d"][index], reference)
        return lane_distance, model_distance, reference, replay_words


# Pieces of the closed-loop lane. Each piece compares its own stretch of the pattern from its own
# warm start, and the pieces run at once, one ngspice thread each. Every piece pays the whole
# start, about 14 ns to tracking (500 CPU seconds at 36 a ns on a quiet machine), before it
# compares a bit, so a piece more saves about 60 s of wall time for 500 CPU seconds. Two pieces
# keep a corner near 44 CPU minutes with the characterisation, and four would take about 54. In
# the spread-spectrum lane a piece of 128 bits also turns the code by about 20 codes (0.64 UI) on
# its own, more than half the eye, so no piece passes on a frozen code.
LANE_PIECES = 2
SSC_PIECES = 2
# a spare word a piece, so that pieces whose first bits land a few bits apart still follow one another
SPARE_WORDS = 1
MAX_JOBS = 4


def piece_plan(default):
    """Pieces and the runs at once: PIECES and LANE_JOBS override the bench's own count and the
    one-run-a-piece default (at most MAX_JOBS)."""
    counts = {}
    for name, value in (("PIECES", default), ("LANE_JOBS", None)):
        text = os.environ.get(name, "").strip()
        if text and not re.fullmatch(r"[1-9]\d*", text):
            raise ValueError(f"{name}={text!r} is not a positive whole number")
        counts[name] = int(text) if text else value
    pieces = counts["PIECES"]
    return pieces, min(counts["LANE_JOBS"] or pieces, pieces, MAX_JOBS)


class Pieces:
    """The closed-loop lane in pieces and what their union reads."""

    def __init__(self, name, ppm, pieces, jobs, ssc=False):
        self.name, self.ppm, self.jobs = name, ppm, jobs
        self.shared = Shared()
        self.shared.describe()
        self.words = lane.piece_words(COMPARE_WORDS, pieces)
        self.bits = [8 * words for words in self.words]
        self.starts = lane.piece_starts(self.bits)
        shifts = lane.piece_shifts(self.bits)
        print(f"# {pieces} pieces of {', '.join(str(bits) for bits in self.bits)} compared bits and a spare word "
              f"each, at most {jobs} at once; piece k's far end starts {', '.join(str(shift) for shift in shifts)} "
              f"UI late so that it carries the pattern from the union's bit {', '.join(map(str, self.starts))} on")

        # a warm start for each piece, from the model at that piece's own far end
        clock = perf_counter()
        self.loops = self.handovers(ppm, shifts, ssc)
        print(f"# handovers: {perf_counter() - clock:.1f} s of wall time")
        for loop in self.loops:
            loop.describe()

    def handovers(self, ppm, shifts, ssc):
        """A warm start for each piece. A piece whose longer walk starts its tracking whole words
        after the first piece's has its far end started as many bits later again, so that the
        pieces still follow one another, and its handover is read anew at that far end."""
        ui = UI / (1 + ppm * 1e-6)

        def piece(index, whole):
            return partial(ClosedLoop, f"{self.name}_{index}", ppm, self.shared, ssc=ssc,
                           compare_words=self.words[index] + SPARE_WORDS, whole=whole)

        loops = lane.in_parallel([piece(index, shift) for index, shift in enumerate(shifts)], self.jobs)
        for _ in range(3):
            late = [round((loop.track_planned - loops[0].track_planned) / ui) for loop in loops]
            wanted = [(shift + bits) % len(PATTERN) for shift, bits in zip(shifts, late)]
            moved = [index for index, loop in enumerate(loops) if loop.handover.whole != wanted[index]]
            if not moved:
                return loops
            print(f"# pieces {', '.join(map(str, moved))} start tracking "
                  f"{', '.join(str(late[index]) for index in moved)} bits after the first piece, so their far ends "
                  "start as much later")
            again = lane.in_parallel([piece(index, wanted[index]) for index in moved], self.jobs)
            for index, loop in zip(moved, again):
                loops[index] = loop
        raise RuntimeError("the pieces' starts of tracking do not settle as their far ends move")

    def run(self, model_eye=False):
        """The transistor pieces, with the model's eye over a window as long as the union's beside them."""
        clock = perf_counter()
        loops = self.loops
        first = loops[0]
        self.eye_from = min(loop.track_planned for loop in loops)
        self.eye_to = self.eye_from + (COMPARE_WORDS + 1) * CK_PERIOD + END_MARGIN
        tasks = [loop.run for loop in loops]
        if model_eye:
            tasks.append(lambda: model.eye(first.training.command, first.training.folder / "eye",
                                           first.training.params, first.channel, first.boost, self.eye_from * 1e9,
                                           self.eye_to * 1e9, ppm=self.ppm))
        results = lane.in_parallel(tasks, self.jobs)
        self.dump = results[-1] if model_eye else None
        for loop in loops:
            print("\n".join(loop.notes))
        print(f"# transistor pieces: {perf_counter() - clock:.1f} s of wall time")

        # the model's own warm starts over the same bits
        clock = perf_counter()
        self.distances = lane.in_parallel([loop.distances for loop in loops], self.jobs)
        print(f"# model replays: {perf_counter() - clock:.1f} s of wall time")

    def union(self):
        """Bits, edges, codes and q delays of every piece, laid end to end as one stream."""
        recovered = [loop.bits() for loop in self.loops]
        placed = [lane.best_rotation(data, PATTERN) for data, _ in recovered]
        self.first, self.skips = lane.tile([rotation for rotation, _ in placed], [len(data) for data, _ in recovered],
                                           self.bits)
        rows = []
        for index, (loop, (data, edges)) in enumerate(zip(self.loops, recovered)):
            skip, bits, start = self.skips[index], self.bits[index], self.starts[index]
            data, edges = np.asarray(data[skip:skip + bits]), edges[skip:skip + bits]
            sent = np.resize(np.roll(PATTERN, -((self.first + start) % len(PATTERN))), bits)
            checked = measure.check_edges(data, edges)
            compared_codes = loop.words[1][loop.compared]
            lane_distance, model_distance, reference, _ = self.distances[index]
            delays = self.q_delays(loop)
            rows.append({"errors": int(np.count_nonzero(data != sent)), "bits_compared": bits,
                         "edge_errors": checked["edge_errors"], "edges_checked": checked["edges_checked"],
                         "code_travel": lane.code_travel(compared_codes), "code_distance": lane_distance,
                         "model_code_distance": model_distance, "q_delay_min": delays["min"],
                         "q_delay_max": delays["max"]})
            print(f"# {loop.name}: far-end phase {loop.handover.phase:.4f} UI, {bits} bits from the union's bit "
                  f"{start} (skips {skip} of {len(recovered[index][0])} recovered), {rows[-1]['errors']} errors, "
                  f"{checked['edge_errors']} edge errors in {checked['edges_checked']}; code_d {compared_codes[0]} "
                  f"to {compared_codes[-1]}, {rows[-1]['code_travel']:+d} codes, the model's {reference} at the end "
                  f"(lane {lane_distance:+d}, model {model_distance:+d}); q delays {delays['min'] * 1e12:.2f} to "
                  f"{delays['max'] * 1e12:.2f} ps")
        return lane.union_figures(rows)

    def q_delays(self, loop):
        window = loop.time >= loop.track
        outputs = np.column_stack([loop.columns[f"v(q_{stream}{index})"] for stream in STREAMS for index in range(4)])
        return measure.launch_delays(loop.time[window], loop.columns["v(ck1g6)"][window], outputs[window],
                                     loop.vdd / 2, "fall")

    def windows(self):
        """Each piece's window on a common time axis on which the union's bit s leaves the far end at s UI.

        The windows follow one another, so the waveforms laid end to end carry the union's bits in
        order, and each starts no earlier than its piece's own start of tracking.
        """
        shifts = []
        for loop, skip, start in zip(self.loops, self.skips, self.starts):
            # far-end index of the piece's first union bit: the pattern fixes it modulo a period, and
            # the first capture after tracking, less a word and the cursor delay, picks the period
            capture = measure.crossings(loop.time[loop.time >= loop.track], loop.columns["v(ck1g6)"][
                loop.time >= loop.track], loop.vdd / 2, "rise")[0]
            guess = (capture - CK_PERIOD - loop.cursor_delay() - loop.begin) / loop.ui_far + skip
            index = guess + ((self.first + start - guess) + len(PATTERN) / 2) % len(PATTERN) - len(PATTERN) / 2
            shifts.append(start * loop.ui_far - loop.begin - round(index) * loop.ui_far)
        ui = self.loops[0].ui_far
        latest = max(loop.track + shift - start * ui for loop, shift, start in zip(self.loops, shifts, self.starts))
        return [(shift, start * ui + latest, (start + bits) * ui + latest)
                for shift, start, bits in zip(shifts, self.starts, self.bits)]

    def eye(self):
        """Eye at the sampler input over the union's windows, and the supply energy a bit over them."""
        windows = self.windows()
        segments, charge = [], 0.0
        for loop, (shift, begin, end) in zip(self.loops, windows):
            volts = loop.columns["v(xlane.samp_p)"] - loop.columns["v(xlane.samp_n)"]
            segments.append((loop.time, volts, shift, begin, end))
            inside = (loop.time + shift >= begin) & (loop.time + shift < end)
            charge += measure.energy_per_bit(loop.time[inside], -loop.columns["i(vdd)"][inside], loop.vdd, 1.0)
        times, volts = lane.stitch(segments)
        ui = self.loops[0].ui_far
        eye = measure.eye(times, volts, ui, PATTERN, times[0])
        energy = charge / ((windows[-1][2] - windows[0][1]) / UI)
        return eye, energy, windows

    def edge_places(self):
        """Edge clock after data clock in every piece, even and odd, from its start of tracking."""
        places = []
        for loop in self.loops:
            clock_time, clocks = spice.read_vectors(loop.folder / "clocks.txt", CLOCKS.split())
            keep = clock_time >= loop.track
            for data_clock, edge_clock in (("ckd", "cke"), ("ckdb", "ckeb")):
                places.append(lane.edge_place(clock_time[keep], clocks[f"v(xlane.{data_clock})"][keep],
                                              clocks[f"v(xlane.{edge_clock})"][keep], loop.vdd / 2))
        return places[0::2], places[1::2]


def lane_bench():
    clock = perf_counter()
    pieces = Pieces("lane", LANE_PPM, *piece_plan(LANE_PIECES))
    loop = pieces.loops[0]
    print("code_offset = 0")
    print(f"model_cpu_seconds = {spice.cpu_seconds():.1f}")
    text = loop.training.params.read_text()
    worst = measure.worst_eye(*characterise.pulse_table(text, loop.channel, loop.boost), UI,
                              parameters.TAIL_FLOOR, parameters.QUIET)
    print(f"# model pulse fitted on {parameters.fit_source(loop.channel)}; the model and schematic eyes below are "
          f"taken on the lane's PRBS7 over the compared words, bits the fit never saw")
    print(f"# worst-case eye of the schematic's fitted pulse, {loop.channel} trace at boost {loop.boost}: cursor "
          f"{worst['cursor'] * 1e3:.2f} mV at {worst['phase'] * 1e12:.1f} ps after the far-end bit "
          f"({(worst['phase'] - worst['peak']) * 1e12:+.1f} ps from the peak), ISI {worst['isi'] * 1e3:.2f} mV "
          f"over the precursors and {worst['reach_ui']} UI of tail")

    pieces.run(model_eye=True)
    union = pieces.union()
    eye, energy, windows = pieces.eye()
    dump = pieces.dump
    model_eye = measure.eye(dump.times, dump.volts, loop.ui_far, PATTERN, pieces.eye_from)
    height_error = abs(model_eye["height"] - eye["height"]) / eye["height"] * 100
    width_error = abs(model_eye["width"] - eye["width"]) / eye["width"] * 100
    print(f"# the schematic's eye and energy over the pieces' windows laid end to end, {len(windows)} windows of "
          f"{', '.join(f'{(end - begin) / loop.ui_far:.0f}' for _, begin, end in windows)} UI; the model's eye "
          f"over {(pieces.eye_to - pieces.eye_from) / UI:.0f} UI from {pieces.eye_from * 1e9:.3f} ns, every bit "
          f"of the pattern at least twice as in the union")

    # the model's tables at the middle code of the compared words
    codes = np.concatenate([piece.words[1][piece.compared] for piece in pieces.loops])
    code = int(np.round(np.median(codes)))

    print("# over the pieces: errors, edge errors and code travel summed, code distances the largest of any "
          "piece, q delays the extremes of every piece")
    print(f"errors = {union['errors']}")
    print(f"bits_compared = {union['bits_compared']}")
    print(f"edge_errors = {union['edge_errors']}")
    print(f"edges_checked = {union['edges_checked']}")
    print(f"code_travel = {union['code_travel']}")
    print(f"code_distance = {union['code_distance']}")
    print(f"model_code_distance = {union['model_code_distance']}")
    print(f"eye_height_mv = {eye['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['width']:.4f}")
    print(f"eye_height_worst_mv = {worst['height'] * 1e3:.2f}")
    print(f"eye_worst_phase_ps = {worst['phase'] * 1e12:.1f}")
    print(f"model_eye_height_mv = {model_eye['height'] * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_eye['width']:.4f}")
    print(f"eye_height_error_pct = {height_error:.2f}")
    print(f"eye_width_error_pct = {width_error:.2f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"q_delay_min_ps = {union['q_delay_min'] * 1e12:.2f}")
    print(f"q_delay_max_ps = {union['q_delay_max'] * 1e12:.2f}")

    # edge samplers half a UI after the data samplers: the lane's clock crossings, and the model's tables
    places = [float(np.mean(values)) for values in pieces.edge_places()]
    model_places = [lane.decision_place(characterise.decision_table(text, data_stream),
                                        characterise.decision_table(text, edge_stream), code, (code + 16) % 64)
                    for data_stream, edge_stream in (("de", "ee"), ("do", "eo"))]
    print(f"# edge clock after data clock, even {places[0]:.4f} UI, odd {places[1]:.4f} UI (schematic, code moving, "
          f"mean over the pieces); model tables even {model_places[0]:.4f} UI, odd {model_places[1]:.4f} UI at code "
          f"{code}")
    print(f"edge_place_ui = {np.mean(places):.4f}")
    print(f"model_edge_place_ui = {np.mean(model_places):.4f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    print(f"wall_seconds = {perf_counter() - clock:.1f}")


def lane_ssc_bench():
    """Spread-spectrum mode on transistors, the far end at the bottom of the sweep."""
    clock = perf_counter()
    pieces = Pieces("lane_ssc", SSC_LANE_PPM, *piece_plan(SSC_PIECES), ssc=True)
    pieces.run()
    union = pieces.union()
    print("# over the pieces: errors, edge errors and the codes turned summed (each piece turns its own "
          "codes), code distances the largest of any piece")
    print(f"errors = {union['errors']}")
    print(f"bits_compared = {union['bits_compared']}")
    print(f"edge_errors = {union['edge_errors']}")
    print(f"edges_checked = {union['edges_checked']}")
    print(f"code_travel = {abs(union['code_travel'])}")
    print(f"code_distance = {union['code_distance']}")
    print(f"model_code_distance = {union['model_code_distance']}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    print(f"wall_seconds = {perf_counter() - clock:.1f}")


def lane_acquire_bench():
    """A warm start ACQUIRE_OFFSET codes off the model's code: the code against time, transistors and model."""
    shared = Shared()
    shared.describe()
    loop = ClosedLoop("lane_acquire", LANE_PPM, shared, compare_words=COMPARE_WORDS // 2, offset=ACQUIRE_OFFSET,
                      extra_words=ACQUIRE_WORDS)
    loop.describe()
    loop.run()
    print("\n".join(loop.notes))
    data, edges = loop.bits()
    result = measure.compare_bits(data, PATTERN)
    lane_distance, model_distance, reference, replay = loop.distances()
    times, codes, states, _ = loop.words
    path = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build/run") / "acquire.txt"
    lines = ["# code_d a word: transistor lane (schematic) and the model, both from the same warm start",
             f"# the model's own run read from the lane's planned start of tracking plus {loop.handover.turns} drift "
             f"periods; reference code {reference} at the end",
             "source time_ns state code_d"]
    lines += [f"lane {time * 1e9:.4f} {state} {code}" for time, state, code in zip(times, states, codes)]
    lines += [f"model {word['time_ps'] / 1e3:.4f} {int(word['state'])} {int(word['code_d'])}" for word in replay]
    reference_times = np.arange(loop.release, loop.stop, WORD)
    lines += [f"reference {time * 1e9:.4f} 3 {loop.handover.at(time)}" for time in reference_times]
    path.write_text("\n".join(lines) + "\n")
    print(f"# codes written to {path}")
    print(f"errors = {result['errors']}")
    print(f"bits_compared = {result['bits_compared']}")
    print(f"code_distance = {lane_distance}")
    print(f"model_code_distance = {model_distance}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


# the held-code lane

def held_lane_deck(channel, first, bits, setting, table, stop, vcm):
    return lane_deck(channel, "codes held", [
        front_end.far_end(channel, first, bits),
        driven(front_end.statics(setting["boost"], 0, setting["trims"], setting["ctle_trim"])),
        driven(front_end.levels("pi_d", table[setting["code_d"]], 18)),
        driven(front_end.levels("pi_e", table[setting["code_e"]], 18)),
    ], stop, vcm)


def held_lane_bench():
    """The lane with the codes that the logic found on the model held still; the bathtub scan moves code_d."""
    channel = lane_channel()
    if channel not in BOOST:
        raise SystemExit(f"CHANNEL must be one of {', '.join(BOOST)} for the held-code lane")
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
          f"code_e {setting['code_e']}, trims {setting['trims']}, CTLE trim {setting['ctle_trim']}")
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
    spice.run(held_lane_deck(channel, first, bits, setting, table, stop, vcm), folder, "lane")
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


BENCHES = {"lane": lane_bench, "lane_ssc": lane_ssc_bench, "lane_acquire": lane_acquire_bench,
           "lane_held": held_lane_bench, "model": model_bench,
           "wake": wake_bench, "parameters": parameters_bench}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: lane.py {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except (spice.SpiceError, model.ModelError, model.RecordError, cosim.CosimError, RuntimeError, ValueError) as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
