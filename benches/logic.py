#!/usr/bin/env python3
# Logic bench: the clock-recovery logic closed around the lane model, and the reset test in Icarus

import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import model, rtl, spice, wake  # noqa: E402

PARAMS = model.ROOT / "tests/cases/model_tt.params"
SEEDED_PARAMS = model.ROOT / "tests/cases/model_tt_seeded_offsets.params"
LIMIT_US = 20.0
RUN_NS = 28000.0
REGISTER_NS = 50.0
STATE_ACQUIRE, STATE_TRACK = 2, 3
SAMPLERS = ("de", "do", "ee", "eo")
TRIM_RANGE_MV = 48.0
# The offset row's limit on what a sampler keeps after trim, and a CTLE offset beyond the samplers'
# reach. With the seeded samplers the majority then needs the CTLE about 4 codes inside the top of its
# range at tt (62.7 mV at 2.02 mV a code), where the vote at code 63 still reads ones reliably.
RESIDUAL_MV = 12.0
CTLE_OFFSET_MV = 55.0
STATUS_CTLE_FLAG_POS = 3
# decisions that the final compare of a search counts at each of its two codes, and a sampler noise
# at which it tells apart residuals 0.17 mV apart
COMPARE_DECISIONS = 1024
QUIET_NOISE_MV = 1.0
# the prbs register also holds the CTLE code that a warm start loads
WARM_TRIM_CTLE_POS = 8
STATE_WARM = 4
CONTROL_SSC, CONTROL_WARM, CONTROL_RELOCK = 1, 2, 4
CONTROL_WARM_PHASE_POS = 8
STATUS_TIMEOUT_POS, STATUS_RELOCK_POS = 8, 13
SSC_KHZ = 33.0
WARM_CODES = (8, 30, 40, 56)
# A walk stops on each quadrant boundary that it crosses, so one of up to 32 codes takes at most nine
# words (2 to 33: 6, 10, 14, 16, 20, 24, 28, 32, 33).
WARM_WORDS = 9
WARM_HELD_CODE, WARM_HELD_TARGET = 2, 33


@dataclass
class Outcome:
    name: str
    passed: bool
    detail: str


def lock_detail(verdict, since_ps=None):
    """Lock time after the release (or after since_ps), in us, and whether it meets the limit."""
    if not verdict.passed:
        return False, verdict.reason
    start = verdict.release_ps if since_ps is None else since_ps
    lock_us = max(verdict.stretch_start_ps - start, 0.0) / 1e6
    met = lock_us <= LIMIT_US
    return met, f"lock {lock_us:.3f} us, last error-free stretch {verdict.stretch_bits} bits"


def after(record, time_ps):
    return record.words[record.words["time_ps"] > time_ps]


class Bench:
    def __init__(self, folder, params):
        self.folder = folder
        self.params = params
        self.command = model.build(folder / "build")
        self.cpu = 0.0
        self.cold = None

    def run(self, name, **settings):
        scenario = model.Scenario(params=str(settings.pop("params", self.params)), **settings)
        result = model.run_scenario(self.command, self.folder / name, scenario)
        self.cpu += result.cpu_seconds
        return result

    # cases

    def lock(self, trace, ppm):
        writes = [("mode", 0, REGISTER_NS)] if trace == "short" else []
        result = self.run(f"lock_{trace}_{ppm:+d}", trace=trace, ppm=ppm, writes=writes)
        return lock_detail(wake.judge(result.record, result.sent))

    def calibration_flag(self):
        """A threshold beyond the trim range on the data-even sampler: its flag, the nearer end code.

        The threshold sits above +48 mV, so the sampler decides 0 at every code and keeps code 0.
        """
        text = self.params.read_text()
        offset = TRIM_RANGE_MV + 12.0
        text, count = re.subn(r"^offset de .*$", f"offset de {offset:.3f}", text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise model.ModelError(f"{self.params}: no 'offset de' line")
        params = self.folder / "offset_beyond_range.params"
        params.write_text(text)
        result = self.run("calibration_flag", params=params, run_ns=4000.0)
        last = result.record.words[-1]
        flags = (int(last["status"]) >> 4) & 0xF
        raised = bool(flags & 1)
        passed = raised and flags == 1 and int(last["trim_de"]) == 0
        return raised, passed, f"flags {flags:04b} (eo ee do de), trim_de {int(last['trim_de'])}"

    def reset_at_code_32(self):
        """rst_n asserted while tracking at code 32: the code holds, then the lane relocks."""
        first = self.run("reset_at_32_find", trace="long", ppm=300)
        words = first.record.words
        candidates = words[(words["state"] == STATE_TRACK) & (words["code_d"] == 32) & (words["time_ps"] > 4e6)]
        if candidates.size == 0:
            return False, "code 32 never reached while tracking"
        at_ns = float(candidates["time_ps"][0]) / 1e3 + 0.3
        width_ns = 200.0
        result = self.run("reset_at_32", trace="long", ppm=300, rst_pulses=[(at_ns, width_ns)],
                          run_ns=at_ns + width_ns + RUN_NS)
        words = result.record.words
        held = words[(words["time_ps"] > 1e3 * at_ns + 2500) & (words["time_ps"] < 1e3 * (at_ns + width_ns))]
        codes = sorted(set(int(code) for code in held["code_d"]))
        if codes != [32]:
            return False, f"code_d while rst_n was low: {codes}"
        met, detail = lock_detail(wake.judge(result.record, result.sent))
        return met, f"code held at 32 for {width_ns:g} ns; {detail}"

    def wrap(self):
        """At -300 ppm the code rises, so it wraps 63 to 0 about once every 520 ns (DR-8)."""
        result = self.run("wrap", trace="long", ppm=-300)
        verdict = wake.judge(result.record, result.sent)
        met, detail = lock_detail(verdict)
        codes = after(result.record, verdict.stretch_start_ps or verdict.release_ps)["code_d"].astype(int)
        wraps = int(np.count_nonzero((codes[:-1] == 63) & (codes[1:] == 0)))
        return met and wraps >= 20, f"{wraps} wraps 63 to 0 inside the stretch; {detail}"

    def checker_dead(self, pattern):
        """A dead or inverted lane must never lock the checker (DR-9)."""
        result = self.run(f"checker_{pattern}", trace="long", pattern=pattern, run_ns=12000.0)
        words = after(result.record, result.record.releases()[-1])
        locked = int(np.count_nonzero(words["checker_lock"]))
        errors = int(words["checker_errors"][-1])
        return locked == 0 and errors > 0, f"words locked {locked}, checker errors {errors}"

    def registers_in_reset(self):
        """Mode and boost written while rst_n is low: the short boost from the first word (DR-10)."""
        result = self.run("registers_in_reset", trace="short", writes=[("mode", 0, REGISTER_NS)])
        words = after(result.record, result.record.releases()[-1])
        boosts = sorted(set(int(boost) for boost in words["boost"]))
        met, detail = lock_detail(wake.judge(result.record, result.sent))
        return met and boosts == [0], f"boost after release {boosts}; {detail}"

    def mode_change(self):
        """Short trace woken in the long mode, then switched to short while tracking (DR-10)."""
        write_ns = 8000.0
        result = self.run("mode_change", trace="short", writes=[("mode", 0, write_ns)], run_ns=write_ns + RUN_NS)
        words = after(result.record, 1e3 * write_ns)
        reacquired = bool(np.any(words["state"] == STATE_ACQUIRE))
        before = result.record.words[result.record.words["time_ps"] < 1e3 * write_ns]
        tracking_before = int(before["state"][-1]) == STATE_TRACK
        met, detail = lock_detail(wake.judge(result.record, result.sent), since_ps=1e3 * write_ns)
        passed = met and reacquired and tracking_before and int(words["boost"][-1]) == 0
        return passed, (f"tracking before the write {tracking_before}, acquisition after it {reacquired}, "
                        f"boost {int(words['boost'][-1])}; {detail}")

    def prbs31(self):
        result = self.run("prbs31", trace="long", pattern="prbs31", writes=[("prbs", 1, REGISTER_NS)])
        verdict = wake.judge(result.record, result.sent)
        met, detail = lock_detail(verdict)
        inside = after(result.record, verdict.stretch_start_ps or verdict.release_ps)
        counted = int(inside["checker_errors"][-1] - inside["checker_errors"][0]) if inside.size else -1
        locked = bool(inside.size) and bool(inside["checker_lock"][-1])
        return met and locked and counted == 0, f"checker lock {int(locked)}, errors in the stretch {counted}; {detail}"

    def calibration_under_data(self):
        """Calibration while PRBS31 arrives over the long trace lands where the offsets say (DR-1)."""
        result = self.run("calibration_prbs31", trace="long", pattern="prbs31", run_ns=4000.0)
        last = result.record.words[-1]
        text = self.params.read_text()
        ctle, ctle_codes = int(last["trim_ctle"]), sorted(allowed_ctle(text))
        expected = expected_trims(text, ctle_shift(text, ctle))
        found = {name: int(last[f"trim_{name}"]) for name in SAMPLERS}
        worst = max(abs(found[name] - expected[name]) for name in SAMPLERS)
        passed = worst <= 1 and ctle in ctle_codes
        return passed, (f"CTLE code {ctle} (the majority allows {ctle_codes}), trims {found}, "
                        f"from the offsets {expected}")

    def dither(self):
        """Code spread at the two gain sets, long trace at 0 ppm, as printed figures (DR-5)."""
        long_acquisition = [("acq_time", 16000, REGISTER_NS)]
        result = self.run("dither", trace="long", writes=long_acquisition)
        words = result.record.words
        acquiring = words[(words["state"] == STATE_ACQUIRE) & (words["time_ps"] > 10e6)]
        tracking = words[(words["state"] == STATE_TRACK) & (words["time_ps"] > words["time_ps"][-1] - 4e6)]
        return spread(acquiring["code_d"]), spread(tracking["code_d"])

    # spread-spectrum mode

    def ssc_lock(self, start, ppm):
        """ssc set while rst_n is low, far end sweeping at 33 kHz from START of its period."""
        result = self.run(f"ssc_lock_{start:g}_{ppm:+d}", trace="long", ppm=ppm, ssc_khz=SSC_KHZ,
                          ssc_start=start, writes=[("control", CONTROL_SSC, REGISTER_NS)])
        return lock_detail(wake.judge(result.record, result.sent))

    def ssc_write_while_tracking(self):
        """A write setting ssc while tracking at +300 ppm: acquisition again, then a relock."""
        write_ns = 8000.0
        result = self.run("ssc_write_tracking", trace="long", ppm=300, run_ns=write_ns + RUN_NS,
                          writes=[("control", CONTROL_SSC, write_ns)])
        words = result.record.words
        before = words[words["time_ps"] < 1e3 * write_ns]
        tracking_before = int(before["state"][-1]) == STATE_TRACK
        reacquired = bool(np.any(after(result.record, 1e3 * write_ns)["state"] == STATE_ACQUIRE))
        met, detail = lock_detail(wake.judge(result.record, result.sent), since_ps=1e3 * write_ns)
        return met and tracking_before and reacquired, (f"tracking before the write {tracking_before}, "
                                                        f"acquisition after it {reacquired}; {detail}")

    # warm starts

    def cold_state(self):
        """Code, frequency register and trims that a cold start reaches at 0 ppm and far-end phase 0."""
        if self.cold is None:
            result = self.run("warm_cold", trace="long")
            words = result.record.words
            tail = words[words["time_ps"] > words["time_ps"][-1] - 2e6]
            if tail.size == 0 or np.any(tail["state"] != STATE_TRACK):
                raise model.ModelError("the cold run was not tracking over its last 2 us")
            last = words[-1]
            self.cold = {"code": int(round(circular_mean(tail["code_d"]))) % 64,
                         "freq": int(round(float(np.mean(tail["freq"])))),
                         "trims": {name: int(last[f"trim_{name}"]) for name in SAMPLERS},
                         "ctle": int(last["trim_ctle"])}
        return self.cold

    def warm_start(self, target, offset=0):
        """Warm state written while rst_n is low, with the far end moved so that TARGET is the lock point.

        The code walks from 0 (after the configuration reset) to TARGET + OFFSET at up to four codes
        a word. Every word from the release must render a code, every word of the walk a code
        between 0 and the loaded one, and the walk must take at most WARM_WORDS words.
        """
        cold = self.cold_state()
        loaded = (target + offset) % 64
        far_phase_ui = ((target - cold["code"]) % 64) / 32.0
        trims = cold["trims"]
        writes = warm_writes(cold, loaded, CONTROL_WARM)
        name = f"warm_{target}" if offset == 0 else f"warm_{target}_stale_{offset:+d}"
        result = self.run(name, trace="long", far_phase_ui=far_phase_ui, writes=writes)
        words = after(result.record, result.record.releases()[-1])
        tracking = np.flatnonzero(words["state"] == STATE_TRACK)
        if tracking.size == 0:
            return False, "never tracked"
        walk = words[:tracking[0]]
        outside = [int(code) for code in walk["pi_d_code"] if not between(0, loaded, int(code))]
        unrendered = int(np.count_nonzero(words["pi_d_code"] < 0))
        walking = int(np.count_nonzero(walk["state"] == STATE_WARM))
        states = sorted(set(int(state) for state in words["state"]))
        loaded_trims = [int(words[f"trim_{name}"][-1]) for name in SAMPLERS] + [int(words["trim_ctle"][-1])]
        met, detail = lock_detail(wake.judge(result.record, result.sent))
        passed = (met and not outside and unrendered == 0 and 0 < walking <= WARM_WORDS
                  and states == [0, STATE_TRACK, STATE_WARM]
                  and loaded_trims == [trims[name] for name in SAMPLERS] + [cold["ctle"]])
        return passed, (f"far end {far_phase_ui:.4f} UI, walk to {loaded} in {walking} words, tracking "
                        f"{tracking[0]} words after the release, rendered outside the walk {outside[:4]}, "
                        f"unrendered words {unrendered}, states {states}, trims {loaded_trims}; {detail}")

    def warm_start_held(self):
        """A warm start from a code held through a lane reset alone, one of the longest walks.

        A first warm start walks to WARM_HELD_CODE and rst_n falls on its first word of tracking, so
        the code holds there (cfg_rst_n stays high). The second walks to WARM_HELD_TARGET, where the
        far end puts the lock point. Every word of that walk must render a code between the two, and
        the walk must take at most WARM_WORDS words.
        """
        cold = self.cold_state()
        far_phase_ui = ((WARM_HELD_TARGET - cold["code"]) % 64) / 32.0
        writes = warm_writes(cold, WARM_HELD_CODE, CONTROL_WARM)
        first = self.run("warm_held_find", trace="long", far_phase_ui=far_phase_ui, writes=writes, run_ns=1000.0)
        words = after(first.record, first.record.releases()[-1])
        tracking = words[words["state"] == STATE_TRACK]
        if tracking.size == 0 or int(tracking["code_d"][0]) != WARM_HELD_CODE:
            return False, f"the first warm start did not track from code {WARM_HELD_CODE}"
        at_ns = float(tracking["time_ps"][0]) / 1e3 + 0.3
        width_ns = 40.0
        writes.append(("control", (WARM_HELD_TARGET << CONTROL_WARM_PHASE_POS) | CONTROL_WARM, at_ns + 10.0))
        result = self.run("warm_held", trace="long", far_phase_ui=far_phase_ui, writes=writes,
                          rst_pulses=[(at_ns, width_ns)], run_ns=at_ns + width_ns + RUN_NS)
        words = result.record.words
        held = words[(words["time_ps"] > 1e3 * at_ns + 2500) & (words["time_ps"] < 1e3 * (at_ns + width_ns))]
        held_codes = sorted(set(int(code) for code in held["code_d"]))
        words = after(result.record, result.record.releases()[-1])
        tracking = np.flatnonzero(words["state"] == STATE_TRACK)
        if tracking.size == 0:
            return False, f"code_d while rst_n was low {held_codes}, never tracked after it"
        walk = words[:tracking[0]]
        outside = [int(code) for code in walk["pi_d_code"]
                   if not between(WARM_HELD_CODE, WARM_HELD_TARGET, int(code))]
        unrendered = int(np.count_nonzero(words["pi_d_code"] < 0))
        walking = int(np.count_nonzero(walk["state"] == STATE_WARM))
        states = sorted(set(int(state) for state in words["state"]))
        met, detail = lock_detail(wake.judge(result.record, result.sent))
        passed = (met and held_codes == [WARM_HELD_CODE] and not outside and unrendered == 0
                  and 0 < walking <= WARM_WORDS and states == [0, STATE_TRACK, STATE_WARM]
                  and int(words["code_d"][tracking[0]]) == WARM_HELD_TARGET)
        return passed, (f"code_d while rst_n was low {held_codes}, walk {WARM_HELD_CODE} to {WARM_HELD_TARGET} "
                        f"in {walking} words (at most {WARM_WORDS}), rendered outside the walk {outside[:4]}, "
                        f"unrendered words {unrendered}, states {states}; {detail}")

    # data that is not the selected pattern

    def prbs31_unselected(self, relock):
        """PRBS31 arriving with prbs_sel at 0: the lane tracks, and no relock is ever counted."""
        writes = [("control", CONTROL_RELOCK, REGISTER_NS)] if relock else []
        result = self.run(f"prbs31_unselected_relock_{int(relock)}", trace="long", pattern="prbs31",
                          writes=writes)
        words = after(result.record, result.record.releases()[-1])
        tracking = np.flatnonzero(words["state"] == STATE_TRACK)
        if tracking.size == 0:
            return False, "never tracked", 0
        later = words[tracking[0]:]
        status = int(words["status"][-1])
        relocks = status >> STATUS_RELOCK_POS & 0x7
        track_flag = status >> (STATUS_TIMEOUT_POS + 2) & 1
        left = int(np.count_nonzero(later["state"] != STATE_TRACK))
        locked = int(np.count_nonzero(later["checker_lock"]))
        met, detail = lock_detail(wake.judge(result.record, result.sent))
        passed = met and relocks == 0 and left == 0
        return passed, (f"relocks {relocks}, words out of tracking {left}, checker locked words {locked}, "
                        f"tracking flag {track_flag}; {detail}"), relocks

    def calibration_seeded(self, noise_mv=None):
        """Trims from the offset bench's seeded offsets, each judged against the nearest code.

        The CTLE's code comes first, within a code of where the majority of the four samplers flips,
        and the samplers' nearest codes follow from the output that it leaves. A sampler whose two
        codes beside its threshold lie too close for the final compare to tell apart at the noise of
        the run may keep either, and every other one must keep its nearest code exactly. A run with
        less noise than the characterised figure (noise_mv) judges more of them exactly.
        """
        name = "calibration_seeded" if noise_mv is None else f"calibration_seeded_noise_{noise_mv:g}mv"
        result = self.run(name, params=SEEDED_PARAMS, trace="long", run_ns=4000.0, noise_mv=noise_mv)
        last = result.record.words[-1]
        text = SEEDED_PARAMS.read_text()
        if noise_mv is not None:
            text = re.sub(r"^noise_mv .*$", f"noise_mv {noise_mv:g}", text, flags=re.MULTILINE)
        ctle, ctle_codes = int(last["trim_ctle"]), sorted(allowed_ctle(text))
        shift = ctle_shift(text, ctle)
        expected = expected_trims(text, shift)
        allowed = allowed_trims(text, shift)
        found = {name: int(last[f"trim_{name}"]) for name in SAMPLERS}
        missed = [name for name in SAMPLERS if found[name] not in allowed[name]]
        exact = [name for name in SAMPLERS if len(allowed[name]) == 1]
        passed = not missed and ctle in ctle_codes
        return passed, (f"CTLE code {ctle} (the majority allows {ctle_codes}), trims {found}, "
                        f"nearest codes {expected}, judged exactly {exact}, missed {missed}")

    def ctle_offset_beyond_samplers(self, params, offset):
        """A CTLE offset beyond the samplers' own trim range, taken out by the CTLE's trim.

        No flag may be raised and every sampler must keep at most the offset row's residual.
        """
        run_name = f"ctle_offset_{offset:+g}mv_{'seeded' if params == SEEDED_PARAMS else 'even'}"
        result = self.run(run_name, params=params, trace="long", run_ns=4000.0, ctle_offset_mv=offset)
        last = result.record.words[-1]
        text = params.read_text()
        ctle, ctle_codes = int(last["trim_ctle"]), sorted(allowed_ctle(text, offset))
        found = {name: int(last[f"trim_{name}"]) for name in SAMPLERS}
        left = residuals(text, ctle_shift(text, ctle, offset), found)
        status = int(last["status"])
        flags = status >> STATUS_CTLE_FLAG_POS & 0x1F
        worst = max(abs(value) for value in left.values())
        passed = (flags == 0 and int(last["cal_flag"]) == 0 and worst <= RESIDUAL_MV
                  and ctle in ctle_codes and int(last["cal"]) == 0)
        shown = ", ".join(f"{name} {value:+.2f}" for name, value in left.items())
        return passed, (f"CTLE code {ctle} (the majority allows {ctle_codes}), flags {flags:05b} "
                        f"(eo ee do de ctle), trims {found}, residuals {shown} mV")


def warm_writes(cold, code, control, warm_freq=None):
    """Register writes of a warm state while rst_n is low: CODE as warm_phase, the cold run's trims and
    CTLE code, and warm_freq (by default the cold run's frequency register)."""
    trims = cold["trims"]
    freq = cold["freq"] if warm_freq is None else warm_freq
    return [("control", (code << CONTROL_WARM_PHASE_POS) | control, 40.0),
            ("warm_freq", freq & 0xFFFF, 50.0),
            ("warm_trim_data", trims["de"] | trims["do"] << 8, 60.0),
            ("warm_trim_edge", trims["ee"] | trims["eo"] << 8, 70.0),
            ("prbs", cold["ctle"] << WARM_TRIM_CTLE_POS, 80.0)]


def spread(codes):
    """Peak-to-peak code excursion about the circular mean, in codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise ValueError("no code to measure")
    angle = 2 * np.pi * codes / 64
    centre = np.angle(np.mean(np.exp(1j * angle))) * 64 / (2 * np.pi)
    offset = (codes - centre + 32) % 64 - 32
    return float(offset.max() - offset.min())


def circular_mean(codes):
    """Mean of codes on the 64-code circle, in 0..64."""
    angle = 2 * np.pi * np.asarray(codes, dtype=float) / 64
    return float(np.angle(np.mean(np.exp(1j * angle))) * 64 / (2 * np.pi)) % 64


def between(start, end, code):
    """CODE lies on the short way round from START to END, ends included (-1 never does)."""
    if code < 0:
        return False
    span, offset = (end - start) % 64, (code - start) % 64
    if span > 32:
        span, offset = 64 - span, (start - code) % 64
    return offset <= span


@functools.lru_cache(maxsize=None)
def unit_bench(testbench, helpers):
    """Parsed output of one of the logic's unit testbenches in Icarus, run once per bench run."""
    return rtl.parse_bench(rtl.simulate(testbench, testbench, helpers=helpers))


def unit_checks(testbench, names, helpers=()):
    """Pass and detail of a group of checks from one of the logic's unit testbenches."""
    try:
        bench = unit_bench(testbench, tuple(helpers))
    except RuntimeError as error:
        return False, f"{testbench} did not run: {error}"
    missing = [name for name in names if name not in bench.checks]
    failed = {name: bench.checks[name][1] for name in names if name in bench.checks and not bench.checks[name][0]}
    if missing or failed:
        return False, f"{testbench}: missing {missing}, failed {failed}"
    return True, f"{testbench}: {len(names)} checks pass"


UNIT_CASES = {
    "unit_saturation": ("tb_loop_filter", ["freq_saturates", "freq_saturates_ssc", "freq_limit_follows_mode",
                                           "load_saturates"], ()),
    "unit_loads_1_to_4_codes": ("tb_pi_steps", ["every_step_taken"] + [
        f"{kind}_{side}" for kind in ("thermometer", "edges", "signs", "step", "between", "settled")
        for side in "de"], ()),
    "unit_clamp_half_turn": ("tb_loop_filter", ["clamp_half_turn_ahead", "clamp_half_turn_behind",
                                                "clamp_fixed_mode", "slew_four_codes_ssc", "slew_four_codes_down_ssc",
                                                "quadrant_stops"], ()),
    "unit_timeouts_forced": ("tb_timeouts", ["cal_timeout_acquires", "cal_timeout_keeps_codes",
                                             "acq_timeout_near_limit", "acq_inside_no_flag", "acq_timeout_ssc",
                                             "track_timeout_flag_only"], ("sampler_standin",)),
    "unit_relock": ("tb_timeouts", ["relock_off", "relock_on", "relock_needs_lock", "relock_count_saturates"],
                    ("sampler_standin",)),
    "unit_ctle_search": ("tb_sequencer", ["ctle_search", "ctle_search_negative", "ctle_beyond", "ctle_beyond_negative",
                                          "common_offset_beyond_samplers", "ctle_timeout",
                                          "samplers_held_during_ctle_search"], ("sampler_standin",)),
    "unit_warm_walk": ("tb_warm", [f"warm_{target}" for target in
                                   ("8", "30", "40", "56", "again_30", "again_56", "again_8", "again_40",
                                    "again_2", "again_33")],
                       ("sampler_standin",)),
    "unit_walk_every_pair": ("tb_loop_filter", ["walk_every_pair"], ()),
}


def file_value(text, key):
    """The one number on the parameter file's line that starts with key."""
    found = re.findall(rf"^{key} (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} '{key}' lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"'{key}' holds {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"'{key}' is not finite")
    return value


def sampler_values(text):
    """Offset and trim step (mV) of each sampler from the parameter file."""
    return {name: (file_value(text, f"offset {name}"), file_value(text, f"trim_step {name}")) for name in SAMPLERS}


def ctle_shift(text, code, offset=0.0):
    """The CTLE's output at the samplers (mV) at its trim code, from its offset and the file's step."""
    return offset + (code - 32) * file_value(text, "ctle_trim_step")


def expected_trims(text, shift=0.0):
    """Trim code that brings each sampler's threshold nearest the CTLE's output shift, from the parameter file."""
    return {name: int(np.clip(32 + round((shift - offset) / step), 0, 63))
            for name, (offset, step) in sampler_values(text).items()}


def compare_resolution(text):
    """Smallest difference (mV) between the residuals of two codes that the final compare tells apart.

    The compare keeps the code whose count of ones over COMPARE_DECISIONS lies nearer half. Near the
    threshold a count moves N / (sigma sqrt(2 pi)) per mV and each spreads by sqrt(N) / 2, so three
    standard deviations of the difference of two counts are 3 sigma sqrt(pi / N).
    """
    noise = file_value(text, "noise_mv")
    if noise <= 0:
        raise ValueError("noise_mv must be positive")
    return 3 * noise * math.sqrt(math.pi / COMPARE_DECISIONS)


def allowed_trims(text, shift=0.0):
    """Codes each sampler may keep: its nearest, and the code on the threshold's other side as well
    when the two residuals lie within the compare's resolution."""
    resolution = compare_resolution(text)
    allowed = {}
    for name, (offset, step) in sampler_values(text).items():
        exact = 32 + (shift - offset) / step
        nearest = int(np.clip(round(exact), 0, 63))
        other = int(math.floor(exact)) if nearest > exact else int(math.ceil(exact))
        codes = {nearest}
        closer = (abs(other - exact) - abs(nearest - exact)) * step
        if 0 <= other <= 63 and other != nearest and closer < resolution:
            codes.add(other)
        allowed[name] = codes
    return allowed


def residuals(text, shift, trims):
    """Offset (mV) that each sampler keeps at its trim code with the CTLE's output shifted by shift."""
    return {name: shift - offset - (trims[name] - 32) * step for name, (offset, step) in sampler_values(text).items()}


def ctle_ones(text, code, offset=0.0):
    """Fraction of ones over the four samplers, at their middle codes, with the CTLE at CODE."""
    noise = file_value(text, "noise_mv")
    if noise <= 0:
        raise ValueError("noise_mv must be positive")
    shift = ctle_shift(text, code, offset)
    return float(np.mean([0.5 * (1 + math.erf((shift - value) / (noise * math.sqrt(2))))
                          for value, _ in sampler_values(text).values()]))


def expected_ctle(text, offset=0.0):
    """CTLE code at which the four samplers, at their middle codes, decide 1 nearest half the time."""
    return min(range(64), key=lambda code: abs(ctle_ones(text, code, offset) - 0.5))


def allowed_ctle(text, offset=0.0):
    """CTLE codes whose fraction of ones lies as near half as the best code's, within what the final
    compare tells apart (three standard deviations of the difference of two fractions over
    COMPARE_DECISIONS). Between two samplers that decide 1 and two that decide 0 the fraction stays at
    half over several codes, and the search may end on any of them."""
    distance = {code: abs(ctle_ones(text, code, offset) - 0.5) for code in range(64)}
    best = min(distance.values())
    return {code for code, value in distance.items() if value - best < 3 * math.sqrt(0.5 / COMPARE_DECISIONS)}


def main():
    folder = spice.run_folder("logic")
    bench = Bench(folder, PARAMS)
    outcomes = []

    def case(name, function, *arguments):
        try:
            passed, detail = function(*arguments)
        except model.ModelError as error:
            passed, detail = False, f"run stopped: {error}"
        outcomes.append(Outcome(name, passed, detail))

    for trace in ("long", "short"):
        for ppm in (0, 300, -300):
            case(f"lock_{trace}_{ppm:+d}ppm", bench.lock, trace, ppm)
    raised, passed, detail = bench.calibration_flag()
    outcomes.append(Outcome("calibration_flag", passed, detail))
    case("calibration_under_prbs31", bench.calibration_under_data)
    case("reset_at_code_32", bench.reset_at_code_32)
    case("wrap_63_to_0", bench.wrap)
    for pattern in ("zeros", "ones", "prbs7_inverted"):
        case(f"checker_{pattern}", bench.checker_dead, pattern)
    case("registers_in_reset", bench.registers_in_reset)
    case("mode_change_tracking", bench.mode_change)
    case("prbs31", bench.prbs31)
    case("ssc_lock_top_+300ppm", bench.ssc_lock, 0.0, 300)
    case("ssc_lock_bottom_-300ppm", bench.ssc_lock, 0.5, -300)
    case("ssc_write_while_tracking", bench.ssc_write_while_tracking)
    for target in WARM_CODES:
        case(f"warm_start_code_{target}", bench.warm_start, target)
    case("warm_start_stale_16_codes", bench.warm_start, 30, 16)
    case(f"warm_start_held_code_{WARM_HELD_CODE}", bench.warm_start_held)
    relock_counts = {}
    for relock in (False, True):
        try:
            passed, detail, relock_counts[relock] = bench.prbs31_unselected(relock)
        except model.ModelError as error:
            passed, detail = False, f"run stopped: {error}"
        outcomes.append(Outcome(f"prbs31_unselected_relock_{'on' if relock else 'off'}", passed, detail))
    case("calibration_seeded_offsets", bench.calibration_seeded)
    case(f"calibration_seeded_offsets_noise_{QUIET_NOISE_MV:g}mv", bench.calibration_seeded, QUIET_NOISE_MV)
    case(f"ctle_offset_{CTLE_OFFSET_MV:+g}mv", bench.ctle_offset_beyond_samplers, PARAMS, CTLE_OFFSET_MV)
    case(f"ctle_offset_{-CTLE_OFFSET_MV:+g}mv_seeded", bench.ctle_offset_beyond_samplers, SEEDED_PARAMS,
         -CTLE_OFFSET_MV)
    for name, (testbench, checks, helpers) in UNIT_CASES.items():
        case(name, unit_checks, testbench, checks, helpers)
    acquiring, tracking = bench.dither()
    unknowns = rtl.reset_x_outputs()

    for outcome in outcomes:
        print(f"# {outcome.name}: {'pass' if outcome.passed else 'MISS'} ({outcome.detail})")
    print(f"# model parameters {PARAMS.relative_to(model.ROOT)}, model CPU {bench.cpu:.1f} s")
    print(f"dither_acquire_codes = {acquiring:.2f}")
    print(f"dither_track_codes = {tracking:.2f}")
    for relock, count in relock_counts.items():
        print(f"# relocks counted with PRBS31 unselected, relock {'on' if relock else 'off'}: {count}")
    print(f"failures = {sum(not outcome.passed for outcome in outcomes)}")
    print(f"cases = {len(outcomes)}")
    print(f"cal_flag_raised = {int(raised)}")
    print(f"x_outputs = {unknowns}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, model.RecordError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
