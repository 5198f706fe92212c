#!/usr/bin/env python3
# Logic bench: the clock-recovery logic closed around the lane model, and the reset test in Icarus

import functools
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
STATE_WARM = 4
CONTROL_SSC, CONTROL_WARM, CONTROL_RELOCK = 1, 2, 4
CONTROL_WARM_PHASE_POS = 8
STATUS_TIMEOUT_POS, STATUS_RELOCK_POS = 8, 13
SSC_KHZ = 33.0
WARM_CODES = (8, 30, 40, 56)
WARM_WORDS = 8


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
        expected = expected_trims(self.params.read_text())
        found = {name: int(last[f"trim_{name}"]) for name in SAMPLERS}
        worst = max(abs(found[name] - expected[name]) for name in SAMPLERS)
        return worst <= 1, f"trims {found}, from the offsets {expected}"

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
                         "trims": {name: int(last[f"trim_{name}"]) for name in SAMPLERS}}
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
        writes = [("control", (loaded << CONTROL_WARM_PHASE_POS) | CONTROL_WARM, 40.0),
                  ("warm_freq", cold["freq"] & 0xFFFF, 50.0),
                  ("warm_trim_data", trims["de"] | trims["do"] << 8, 60.0),
                  ("warm_trim_edge", trims["ee"] | trims["eo"] << 8, 70.0)]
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
        met, detail = lock_detail(wake.judge(result.record, result.sent))
        passed = (met and not outside and unrendered == 0 and 0 < walking <= WARM_WORDS
                  and states == [0, STATE_TRACK, STATE_WARM])
        return passed, (f"far end {far_phase_ui:.4f} UI, walk to {loaded} in {walking} words, tracking "
                        f"{tracking[0]} words after the release, rendered outside the walk {outside[:4]}, "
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

    def calibration_seeded(self):
        """Trims from the offset bench's seeded offsets, each judged against the nearest code exactly."""
        result = self.run("calibration_seeded", params=SEEDED_PARAMS, trace="long", run_ns=4000.0)
        last = result.record.words[-1]
        expected = expected_trims(SEEDED_PARAMS.read_text())
        found = {name: int(last[f"trim_{name}"]) for name in SAMPLERS}
        missed = [name for name in SAMPLERS if found[name] != expected[name]]
        return not missed, f"trims {found}, nearest codes {expected}, missed {missed}"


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
    "unit_warm_walk": ("tb_warm", [f"warm_{target}" for target in
                                   ("8", "30", "40", "56", "again_30", "again_56", "again_8", "again_40")],
                       ("sampler_standin",)),
}


def expected_trims(text):
    """Trim code that brings each sampler's threshold nearest zero, from the parameter file."""
    values = {}
    for kind in ("offset", "trim_step"):
        for name in SAMPLERS:
            match = re.search(rf"^{kind} {name} (\S+)", text, flags=re.MULTILINE)
            if not match:
                raise ValueError(f"no '{kind} {name}' line")
            values[kind, name] = float(match.group(1))
    return {name: int(np.clip(32 - round(values["offset", name] / values["trim_step", name]), 0, 63))
            for name in SAMPLERS}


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
    relock_counts = {}
    for relock in (False, True):
        try:
            passed, detail, relock_counts[relock] = bench.prbs31_unselected(relock)
        except model.ModelError as error:
            passed, detail = False, f"run stopped: {error}"
        outcomes.append(Outcome(f"prbs31_unselected_relock_{'on' if relock else 'off'}", passed, detail))
    case("calibration_seeded_offsets", bench.calibration_seeded)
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
