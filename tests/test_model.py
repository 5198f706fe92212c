# Lane model, open loop: pulse-response sum, samplers, noise and jitter, turn count, assertions, eye dump

import math

import numpy as np
import pytest

from flexreach import lane, measure, model, prbs

CASES = model.ROOT / "tests/cases"
SINGLE_TAP = CASES / "model_single_tap.params"
SMOOTH = CASES / "model_smooth.params"
UI = 78.125
PERIOD = 156.25
START = 1500.0
# the single-tap case: 100 mV (long, boost 6) or 200 mV (short, boost 0) from T0 to T0 + 1 UI
T0 = 4.375
STEP = PERIOD / 64
SOURCES = [model.ROOT / path for path in model.MODEL_SOURCES]


@pytest.fixture(scope="module")
def bench(tmp_path_factory, open_loop_command):
    folder = tmp_path_factory.mktemp("open_loop")
    command = open_loop_command

    def run(name, check=True, **plusargs):
        where = folder / name
        arguments = {"params": SINGLE_TAP, "run_ns": 200, "samples": "samples.txt", "words": "words.txt",
                     "sent": "sent.txt"}
        arguments.update(plusargs)
        outcome = model.run(command, where, arguments, check=check)
        return where, outcome

    run.command = command
    return run


def samples_of(folder, stream=None):
    samples = model.read_samples(folder / "samples.txt")
    return samples if stream is None else samples[samples["stream"] == stream]


def fatal(outcome, text):
    assert outcome.returncode != 0
    assert text in outcome.output, outcome.output[-2000:]


# sampler input

def test_sent_bits_are_prbs7(bench):
    folder, _ = bench("prbs7")
    sent = model.read_sent(folder / "sent.txt")
    assert sent.pattern == "prbs7" and sent.start_ps == START and sent.ui_far_ps == UI
    assert np.array_equal(sent.bits, prbs.prbs7(sent.bits.size))


@pytest.mark.parametrize("pattern", ["zeros", "ones", "prbs7_inverted", "prbs31"])
def test_other_patterns(bench, pattern):
    folder, _ = bench(pattern, pattern=pattern, run_ns=100)
    bits = model.read_sent(folder / "sent.txt").bits
    if pattern == "zeros":
        assert not bits.any()
    elif pattern == "ones":
        assert bits.all()
    elif pattern == "prbs7_inverted":
        assert np.array_equal(bits, 1 - np.array(prbs.prbs7(bits.size)))
    else:
        # r[n] = r[n-28] ^ r[n-31] from a register of ones
        history = [1] * 31 + list(bits)
        assert all(history[n] == history[n - 28] ^ history[n - 31] for n in range(31, len(history)))


@pytest.mark.parametrize("trace, boost, height", [("long", 6, 100.0), ("short", 0, 200.0)])
@pytest.mark.parametrize("ppm", [0, 300])
def test_sampler_input_follows_the_pulse_sum(bench, trace, boost, height, ppm):
    # v_in(t) = sum_k s_k h(t - t_k) with h = height from T0 to T0 + 1 UI, so v_in is +-height
    # with the sign of bit floor((t - START - T0) / UI_far)
    folder, _ = bench(f"sum_{trace}_{ppm}", trace=trace, boost=boost, ppm=ppm)
    sent = model.read_sent(folder / "sent.txt")
    ui_far = UI / (1 + ppm * 1e-6)
    assert sent.ui_far_ps == pytest.approx(ui_far, abs=1e-9)
    samples = samples_of(folder)
    position = (samples["instant_ps"] - START - T0) / ui_far
    keep = (position >= 0) & (np.abs(position - np.round(position)) > 0.02)
    index = np.floor(position[keep]).astype(int)
    expected = height * (2.0 * sent.bits[index] - 1)
    assert keep.sum() > 500
    assert np.allclose(samples["v_mv"][keep], expected, atol=1e-6)


# far-end rate profile

def rate_profile_times(first, count, ppm=0.0, khz=0.0, depth=-5000.0, start=0.0):
    """t[k+1] = t[k] + UI / (1 + ppm(t[k]) 1e-6), the triangle at `start` of its period at t = 0."""
    times = [first]
    for _ in range(count):
        phase = (times[-1] * khz * 1e-9 + start) % 1.0
        offset = ppm + depth * (2.0 * phase if phase < 0.5 else 2.0 * (1.0 - phase))
        times.append(times[-1] + UI / (1.0 + offset * 1e-6))
    return np.array(times)


def test_fixed_rate_bit_times(bench):
    folder, _ = bench("times_fixed", ppm=300)
    sent = model.read_sent(folder / "sent.txt")
    listed = START + sent.time_index * (UI / (1 + 300e-6))
    assert np.allclose(sent.time_ps, listed, atol=2e-6)


@pytest.mark.parametrize("start, far_phase", [(0.0, 0.0), (0.25, 0.75), (0.6, 1.5)])
def test_sweep_bit_times_follow_the_rate_profile(bench, start, far_phase):
    # a 5 MHz sweep so that 200 ns hold a whole period
    folder, _ = bench(f"times_sweep_{start}", ppm=-300, ssc_khz=5000, ssc_ppm=-5000, ssc_start=start,
                      far_phase_ui=far_phase)
    sent = model.read_sent(folder / "sent.txt")
    assert sent.start_ps == pytest.approx(START + far_phase * UI, abs=1e-6)
    times = rate_profile_times(START + far_phase * UI, int(sent.time_index[-1]), -300, 5000, -5000, start)
    assert np.allclose(sent.time_ps, times[sent.time_index], atol=1e-5)
    spacing = np.diff(sent.time_ps[:-1]) / 64
    assert spacing.min() == pytest.approx(UI / (1 - 300e-6), rel=2e-4)
    assert spacing.max() == pytest.approx(UI / (1 - 5300e-6), rel=2e-4)


def test_sampler_input_follows_the_swept_bits(bench):
    # as in the pulse-sum case, v_in carries the sign of the bit that started T0 before the sample
    folder, _ = bench("sum_sweep", ppm=300, ssc_khz=5000, ssc_ppm=-5000, ssc_start=0.4, far_phase_ui=0.5)
    sent = model.read_sent(folder / "sent.txt")
    samples = samples_of(folder)
    index = sent.newest_bit(samples["instant_ps"] - T0)
    start = sent.bit_start_ps(index)
    away = np.minimum(samples["instant_ps"] - T0 - start, sent.bit_start_ps(index + 1) - samples["instant_ps"] + T0)
    keep = (index >= 0) & (away > 0.02 * UI)
    assert keep.sum() > 500
    assert np.allclose(samples["v_mv"][keep], 100.0 * (2.0 * sent.bits[index[keep]] - 1), atol=1e-6)


def test_decisions_equal_the_sent_bits(bench):
    folder, _ = bench("decisions", run_ns=2000)
    _, words = model.read_captures(folder / "words.txt")
    data, edges = lane.unpack_words(model.capture_bits(words[12:]))
    comparison = measure.compare_bits(data, prbs.prbs7(127))
    assert comparison["errors"] == 0 and comparison["bits_compared"] > 20000
    # each data bit is followed by its own edge sample
    assert measure.check_edges(data, edges)["edge_errors"] == 0


def test_capture_order_and_latency(bench):
    # The capture on a rising edge of ck1g6 at t holds, oldest first, ee0 do0 eo0 de0 ee1 ...,
    # where sample i of a stream fired (7 - i) cycles before t plus the stream's own offset in
    # the cycle (de a whole cycle, since de0 follows eo0). That is a retiming and a 4-deep shift
    # register behind the sampler, launched 40 ps after ck1g6 falls.
    folder, _ = bench("latency", jitter_ui=0, run_ns=300)
    samples = samples_of(folder)
    times, words = model.read_captures(folder / "words.txt")
    bits = model.capture_bits(words)
    offset = {"de": PERIOD, "ee": UI / 2, "do": UI, "eo": 1.5 * UI}
    checked = 0
    for time, row in zip(times[3:], bits[3:]):
        for column, stream in enumerate(("de", "do", "ee", "eo")):
            mine = samples[samples["stream"] == stream]
            for i in range(4):
                nearest = np.argmin(np.abs(mine["instant_ps"] - (time - (7 - i) * PERIOD + offset[stream])))
                assert abs(mine["instant_ps"][nearest] - (time - (7 - i) * PERIOD + offset[stream])) < 5
                assert row[4 * column + i] == mine["decision"][nearest]
                checked += 1
    assert checked > 500


def test_samples_fire_at_the_decision_instant_of_their_code(bench):
    folder, _ = bench("instants", code_d=40, jitter_ui=0)
    samples = samples_of(folder)
    for stream, code, shift in (("de", 40, 0.0), ("do", 40, UI), ("ee", 56, 0.0), ("eo", 56, UI)):
        mine = samples[samples["stream"] == stream]
        expected = mine["cycle"] * PERIOD + 20.0 + code * STEP + shift
        assert np.all(mine["code"] == code)
        assert np.allclose(mine["instant_ps"], expected, atol=1e-3)


def test_threshold_follows_trim(bench):
    # With cal high v_in is cal_dc +- 0.2 mV, so a trim 8 codes up (12 mV) decides 0 and 8 down decides 1.
    for trim, value in ((40, 0), (24, 0xFFFF)):
        folder, _ = bench(f"trim_{trim}", trim=trim, cal_until_ns=1000, run_ns=200)
        _, words = model.read_captures(folder / "words.txt")
        assert np.all(words[4:] == value)
        samples = samples_of(folder)
        assert np.allclose(samples["threshold_mv"], (trim - 32) * 1.5)
        assert np.allclose(np.abs(samples["v_mv"]), 0.2)


@pytest.mark.parametrize("ctle_code, offset, shift", [(36, 0.0, 12.0), (28, 0.0, -12.0), (32, -9.0, -9.0),
                                                      (31, 9.0, 6.0)])
def test_ctle_trim_and_offset_move_every_input(bench, ctle_code, offset, shift):
    # 3 mV a CTLE code (the single-tap file's step) plus the CTLE's offset, on all four samplers
    arguments = {"trim_ctle": ctle_code, "cal_until_ns": 1000, "run_ns": 200}
    if offset:
        arguments["ctle_offset_mv"] = offset
    folder, _ = bench(f"ctle_{ctle_code}_{offset:g}", **arguments)
    _, words = model.read_captures(folder / "words.txt")
    assert np.all(words[4:] == (0xFFFF if shift > 0 else 0))
    samples = samples_of(folder)
    assert set(samples["stream"]) == {"de", "do", "ee", "eo"}
    assert np.allclose(np.abs(samples["v_mv"] - shift), 0.2)
    assert np.allclose(samples["threshold_mv"], 0.0)


def test_garbled_ctle_offset_is_fatal(bench):
    _, outcome = bench("ctle_offset_garbled", check=False, ctle_offset_mv="4x")
    fatal(outcome, "+ctle_offset_mv=4x is not a number")


# noise and jitter

def test_jitter_rms(bench):
    for jitter in (0.01, 0.03):
        folder, _ = bench(f"jitter_{jitter}", run_ns=5000, jitter_ui=jitter)
        samples = samples_of(folder)
        deviation = (samples["instant_ps"] - samples["nominal_ps"]) / UI
        assert samples.size > 100000
        assert abs(deviation.mean()) < 0.01 * jitter
        assert np.sqrt(np.mean(deviation ** 2)) == pytest.approx(jitter, rel=0.02)


def test_noise_rms_and_shape(bench):
    for noise in (1.0, 2.5):
        folder, _ = bench(f"noise_{noise}", run_ns=5000, noise_mv=noise)
        draws = samples_of(folder)["noise_mv"]
        assert abs(draws.mean()) < 0.01 * noise
        assert np.sqrt(np.mean(draws ** 2)) == pytest.approx(noise, rel=0.02)
        assert np.mean(np.abs(draws) < noise) == pytest.approx(math.erf(1 / math.sqrt(2)), abs=0.01)


def test_seed_repeats_and_differs(bench):
    first, _ = bench("seed_a", seed=7, run_ns=100)
    second, _ = bench("seed_b", seed=7, run_ns=100)
    third, _ = bench("seed_c", seed=8, run_ns=100)
    text = (first / "samples.txt").read_text()
    assert text == (second / "samples.txt").read_text()
    assert text != (third / "samples.txt").read_text()


# turn count (DR-8)

def test_sixty_four_falling_codes_give_one_extra_sample(bench):
    # A full turn of falling codes moves every sampler one 6.4 GHz cycle earlier, so the same
    # window holds exactly one sample more on each stream, and no interval is near two cycles
    # or near zero as it would be if the wrap moved the sample by a whole turn.
    fixed, _ = bench("turn_fixed", run_ns=200, jitter_ui=0)
    falling, _ = bench("turn_falling", run_ns=200, jitter_ui=0, step=-1, steps=64, step_from_ns=20,
                       step_every_ns=1.25)
    rising, _ = bench("turn_rising", run_ns=200, jitter_ui=0, step=1, steps=64, step_from_ns=20,
                      step_every_ns=1.25)
    for stream in ("de", "do", "ee", "eo"):
        before = samples_of(fixed, stream)
        after = samples_of(falling, stream)
        later = samples_of(rising, stream)
        assert after.size == before.size + 1
        assert later.size == before.size - 1
        assert after["turns"][-1] == -1 and later["turns"][-1] == 1
        for run in (after, later):
            intervals = np.diff(run["instant_ps"])
            assert intervals.min() > PERIOD - 1.5 * STEP and intervals.max() < PERIOD + 1.5 * STEP


# assertions

def test_two_code_step_is_fatal(bench):
    _, outcome = bench("two_codes", check=False, step=2, steps=3, step_from_ns=20)
    fatal(outcome, "pi_d code stepped from 16 to 18")


@pytest.mark.parametrize("limit", [2, 4])
def test_step_beyond_max_step_is_fatal(bench, limit):
    bench(f"steps_{limit}", step=-limit, steps=20, step_from_ns=20, max_step=limit)
    _, outcome = bench(f"steps_{limit}_over", check=False, step=limit + 1, steps=3, step_from_ns=20, max_step=limit)
    fatal(outcome, f"pi_d code stepped from 16 to {17 + limit}")


@pytest.mark.parametrize("step", [3, -3, 4, -4])
def test_multi_code_wrap_moves_the_sample_by_its_codes(bench, step):
    # 30 steps from code 16 pass 63/0 once or twice; every sample sits at the unwrapped code
    folder, _ = bench(f"wrap_{step}", jitter_ui=0, step=step, steps=30, step_from_ns=20, max_step=4)
    for stream, shift in (("de", 0.0), ("do", UI), ("ee", 0.0), ("eo", UI)):
        mine = samples_of(folder, stream)
        unwrapped = mine["code"] + 64 * mine["turns"]
        assert np.allclose(mine["instant_ps"], mine["cycle"] * PERIOD + 20.0 + unwrapped * STEP + shift, atol=1e-3)
        assert np.abs(np.diff(unwrapped)).max() == abs(step)
    assert unwrapped[-1] - unwrapped[0] == 30 * step


def test_turn_count_of_every_move(tmp_path):
    command = model.build(tmp_path, top="turns_tb", sources=SOURCES + [model.ROOT / "model/tb/turns_tb.sv"])
    output = model.run(command, tmp_path, {}).output
    rows = [tuple(int(value) for value in line.split()[1:]) for line in output.splitlines()
            if line.startswith("turns ")]
    assert len(rows) == 3 * 64 * 64
    for limit, code, next_code, step, turns in rows:
        shortest = (next_code - code + 32) % 64 - 32
        assert step == shortest
        # a step within the limit moves the unwrapped code by that step, a larger jump keeps the turn
        expected = (code + shortest) // 64 if abs(shortest) <= limit else 0
        assert turns == expected, (limit, code, next_code)
        if abs(shortest) <= limit:
            assert next_code + 64 * turns - code == shortest


def test_missing_pulse_response_is_fatal(bench):
    _, outcome = bench("no_pulse", check=False, boost=3)
    fatal(outcome, "no pulse response for the long trace at boost 3")
    # at the moment the logic selects it, not when a sample next needs it
    _, outcome = bench("no_pulse_later", check=False, boost_at_ns=50, boost_later=2, cal_until_ns=1000)
    fatal(outcome, "no pulse response for the long trace at boost 2 (t = 50000.0 ps)")


def test_backwards_sampling_instant_is_fatal(bench):
    _, outcome = bench("backwards", check=False, jitter_ui=3)
    fatal(outcome, "runs backwards")


def test_unknown_input_is_fatal(tmp_path):
    # Verilator has two-state values only, so this check runs in Icarus.
    command = model.build_icarus(tmp_path, "open_loop_tb",
                                 SOURCES + [model.ROOT / "rtl/pi_decoder.sv", model.ROOT / "model/tb/open_loop_tb.sv"])
    clean = model.run(command, tmp_path / "clean", {"params": SINGLE_TAP, "run_ns": 60, "words": "words.txt"})
    assert clean.returncode == 0
    assert len(model.read_captures(tmp_path / "clean/words.txt")[1]) > 50
    outcome = model.run(command, tmp_path / "unknown", {"params": SINGLE_TAP, "run_ns": 60, "unknown_at_ns": 30},
                        check=False)
    fatal(outcome, "pi_d is unknown")
    for name, text in (("pi_e", "pi_e is unknown"), ("trim", "is unknown (000000000000xxxxxx)"), ("boost", "boost is unknown"),
                       ("cal", "cal is unknown"), ("running", "lane_running is unknown"),
                       ("trim_ctle", "trim_ctle is unknown")):
        outcome = model.run(command, tmp_path / f"unknown_{name}",
                            {"params": SINGLE_TAP, "run_ns": 60, "unknown_at_ns": 30, "unknown": name}, check=False)
        fatal(outcome, text)


def edited(tmp_path, name, edit):
    lines = SINGLE_TAP.read_text().splitlines()
    path = tmp_path / f"{name}.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace(keyword, text):
    return lambda lines: [text if line.split()[:1] == [keyword] else line for line in lines]


BAD_FILES = {
    "unknown_keyword": (lambda lines: lines + ["gain 3"], "unknown keyword 'gain'"),
    "bad_number": (replace("cal_dc_mv", "cal_dc_mv 0.1x"), "'0.1x' is not a number"),
    "short_pulse": (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("pulse long") else line
                                   for line in lines], "'pulse' takes 14 values, not 13"),
    "no_decision": (lambda lines: [line for line in lines if not line.startswith("decision eo")],
                    "no decision line for eo"),
    "no_comment": (lambda lines: lines[1:], "the first line must be a comment"),
    "twice": (lambda lines: lines + ["offset de 1"], "'offset de' given twice"),
    "unknown_stream": (replace("trim_step", "trim_step dx 1.5"), "unknown stream 'dx'"),
    "falling_table": (lambda lines: [line.replace("decision de 20.000000 22.441406", "decision de 23.0 22.441406")
                                     for line in lines], "decision de does not rise at code 1"),
    "pulse_no_dc": (lambda lines: [line for line in lines if not line.startswith("dc short")],
                    "short boost 0 has a pulse or a dc line but not both"),
    "boost_range": (replace("dc", "dc long 9 0"), "boost 9 out of 0..7"),
    "trace_name": (replace("dc", "dc 9x 6 0"), "trace name '9x' must be a letter"),
    "cursor_no_pulse": (lambda lines: lines + ["cursor_ps short 4 320"], "short boost 4 has a cursor_ps line but no pulse"),
    "cursor_twice": (lambda lines: lines + ["cursor_ps long 6 1092", "cursor_ps long 6 1093"],
                     "'cursor_ps long 6' given twice"),
    "negative_delay": (lambda lines: lines + ["trace_delay_ps long -5"], "a trace delay must be positive"),
    "nine_traces": (lambda lines: lines + [f"trace_delay_ps extra{index} 100" for index in range(7)],
                    "more than 8 traces"),
    "no_ctle_trim_step": (lambda lines: [line for line in lines if not line.startswith("ctle_trim_step")],
                          "has no ctle_trim_step line"),
    "ctle_trim_step_garbled": (replace("ctle_trim_step", "ctle_trim_step 3.o"), "'3.o' is not a number"),
    "ctle_trim_step_negative": (replace("ctle_trim_step", "ctle_trim_step -3"), "ctle_trim_step -3 must be positive"),
    "ctle_trim_step_twice": (lambda lines: lines + ["ctle_trim_step 3"], "'ctle_trim_step' given twice"),
    "ctle_trim_step_empty": (replace("ctle_trim_step", "ctle_trim_step"), "'ctle_trim_step' has no value"),
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_malformed_parameter_file_is_fatal(bench, tmp_path, name):
    edit, message = BAD_FILES[name]
    _, outcome = bench(f"bad_{name}", check=False, params=edited(tmp_path, name, edit))
    fatal(outcome, message)


def test_missing_parameter_file_is_fatal(bench, tmp_path):
    _, outcome = bench("no_file", check=False, params=tmp_path / "none.params")
    fatal(outcome, "cannot open parameter file")


# traces other than long and short

def with_third_trace(tmp_path):
    """The single-tap case plus a 300 mV tap on trace user_200 at boost 7, with its delay lines."""
    lines = SINGLE_TAP.read_text().splitlines()
    lines += ["trace_delay_ps user_200 1356.5", "cursor_ps user_200 7 1356.0",
              f"pulse user_200 7 {T0} 9.765625 9 " + " ".join(["0.3"] * 9), "dc user_200 7 0"]
    path = tmp_path / "three.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_third_trace_is_taken_from_the_parameter_file(bench, tmp_path):
    params = with_third_trace(tmp_path)
    folder, _ = bench("third_trace", params=params, trace="user_200", boost=7)
    sent = model.read_sent(folder / "sent.txt")
    samples = samples_of(folder)
    position = (samples["instant_ps"] - START - T0) / UI
    keep = (position >= 0) & (np.abs(position - np.round(position)) > 0.02)
    expected = 300.0 * (2.0 * sent.bits[np.floor(position[keep]).astype(int)] - 1)
    assert keep.sum() > 500
    assert np.allclose(samples["v_mv"][keep], expected, atol=1e-6)
    eye = model.eye(bench.command, tmp_path / "eye", params, "user_200", 7, 10, 40)
    assert eye.trace == "user_200" and eye.boost == 7
    assert measure.eye(eye.times, eye.volts, eye.ui_far, prbs.prbs7(127), eye.times[0])["height"] \
        == pytest.approx(0.6, abs=1e-9)


def test_a_trace_the_file_does_not_carry_is_refused(bench, tmp_path):
    _, outcome = bench("unknown_trace", check=False, trace="medium")
    fatal(outcome, "+trace=medium is not a trace of")
    fatal(outcome, "which carries long, short")
    with pytest.raises(ValueError, match="'user_200' is not in"):
        model.eye(bench.command, tmp_path / "eye", SINGLE_TAP, "user_200", 7, 10, 40)


# eye dump

def test_eye_dump_of_a_single_tap(bench, tmp_path):
    command = bench.command
    eye = model.eye(command, tmp_path / "eye", SINGLE_TAP, "long", 6, 10, 40)
    assert eye.times.size == 30001 and eye.times[1] - eye.times[0] == pytest.approx(1e-12)
    figures = measure.eye(eye.times, eye.volts, eye.ui_far, prbs.prbs7(127), eye.times[0])
    assert figures["height"] == pytest.approx(0.2, abs=1e-9)
    assert figures["width"] > 0.98
    short = model.eye(command, tmp_path / "eye_short", SINGLE_TAP, "short", 0, 10, 40)
    assert measure.eye(short.times, short.volts, short.ui_far, prbs.prbs7(127), short.times[0])["height"] \
        == pytest.approx(0.4, abs=1e-9)
    # no noise: a second dump with another seed is the same
    again = model.eye(command, tmp_path / "eye_again", SMOOTH, "long", 6, 10, 12)
    other = model.run(command, tmp_path / "eye_seed", {"params": SMOOTH, "eye": tmp_path / "eye_seed/eye.txt",
                                                        "eye_boost": 6, "eye_from_ns": 10, "eye_to_ns": 12,
                                                        "seed": 99})
    assert other.returncode == 0
    assert np.array_equal(again.volts, model.read_eye(tmp_path / "eye_seed/eye.txt").volts)


def test_eye_dump_needs_its_pulse(bench, tmp_path):
    _, outcome = bench("eye_no_pulse", check=False, eye=tmp_path / "eye.txt", eye_boost=4, eye_from_ns=10,
                       eye_to_ns=20)
    fatal(outcome, "no pulse response for the long trace at boost 4")


# interpolator words

@pytest.fixture(scope="module")
def pi_words(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pi_code")
    command = model.build(folder, top="pi_code_tb",
                          sources=SOURCES + [model.ROOT / "rtl/pi_decoder.sv", model.ROOT / "model/tb/pi_code_tb.sv"])
    output = model.run(command, folder, {}).output
    table = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("word", "idle", "steering_first", "sign_first", "bad"):
            table.setdefault(fields[0], {})[int(fields[1])] = int(fields[2])
    return table


def test_every_decoder_word_reads_back(pi_words):
    assert pi_words["word"] == {code: code for code in range(64)}


def test_idle_sign_is_dont_care(pi_words):
    assert pi_words["idle"] == {code: code for code in (0, 16, 32, 48)}


def test_half_step_words(pi_words):
    # A sign changes only on a step between an idle code (0, 16, 32, 48) and the code below it.
    # With the steering line moved and the sign not yet, the lines read as the idle code, which
    # is the old or the new code in either direction, as the logic orders them. The other order
    # reads one code above the idle one, two steps from the lower code, which the model rejects.
    for code in range(64):
        upper = (code + 1) % 64
        if upper % 16 == 0:
            assert pi_words["steering_first"][code] == upper, code
            assert pi_words["sign_first"][code] == (code + 2) % 64, code
        else:
            assert pi_words["steering_first"][code] == upper, code
            assert pi_words["sign_first"][code] == code, code


def test_non_decoder_words_are_rejected(pi_words):
    assert pi_words["bad"] == {0: -1, 1: -1, 2: -1}
