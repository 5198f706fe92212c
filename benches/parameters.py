"""Parameters of the real-number model at the corner of the run, from block simulations."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

# one thread for the fits, as for every ngspice run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import cal_feedthrough  # noqa: E402
from flexreach import characterise, front_end, lane, measure, pi_phase, prbs, rtl, sampler_timing, spice  # noqa: E402
from flexreach import sampler_noise  # noqa: E402

UI = lane.UI
PERIOD = lane.PERIOD
START = front_end.START
TRIMS = {stream: 32 for stream in lane.STREAMS}
STREAMS = lane.STREAMS

# front ends the logic selects, and the other two for the logic bench's mode change
PAIRS = (("long", 6), ("short", 0))
# characterisation runs at once within one bench
CHARACTERISE_WORKERS = 4
EXTRA_PAIRS = (("long", 0), ("short", 6))

# The far end sends a PRBS9 stretch from t = 0 rather than the lane's PRBS7, so that the lane's
# eye is compared on bits the fit never saw. The seed puts the 9-bit run of ones 89 UI after START.
# The run lasts until FIT_BITS cursors and FIT_SPARE more fall in the fitted record, the cursor
# taken to lie the trace's own delay after its bit, and the record then spans over twice SPAN.
FIT_SEED = 0x52
FIT_BITS = 128
FIT_SPARE = 2
# the fit starts once the supplies and bias have settled from power-up
SETTLE = 0.5e-9

# pulse grid: 2 ps from 3 UI before the cursor to 9 UI after it, then a knot every UI to 40 UI
GRID = 2e-12
BEFORE_CURSOR = 3 * UI
FINE = 12 * UI
SPAN = 40 * UI
# the tail counts as pinned once it stays under this over the last QUIET UI before SPAN
TAIL_FLOOR = 0.5e-3
QUIET = 2
# the cursor search runs from 0 to this far past the trace's delay
CURSOR_REACH = 1e-9
# a few percent, of the pulse peak in height and of a UI in width
EYE_TOLERANCE = 0.05

CODE_STRIDE = 4
# The chain settles within four periods of power-up: the delays moved by under 0.1 ps against a
# settling time of 16 periods, at 60 % of the CPU.
SWEEP_SETTLE = 4
# After each code step ckb moves against ck for a few cycles at ss (up to +2 ps a cycle after the
# step, falling by about 0.6 a cycle), so four cycles a code leave under 0.6 ps (0.007 UI), at
# two thirds of the CPU of six.
SWEEP_CYCLES = 4
APERTURE_STEPS = 8

NOMINAL_STEP = 1.5e-3
# code 32 first with the wide search, then the two ends within +-16 mV of the nominal step
TRIM_CODES = (32, 0, 63)
TRIM_FIRST = (12e-3, 10)
TRIM_LATER = (8e-3, 10)

# CTLE offset trim: its output at the samplers with cal high at these codes. A step below the
# floor means the trim lines do not reach the CTLE's output.
CTLE_TRIM_CODES = (32, 0, 63)
CTLE_STEP_FLOOR = 0.1e-3

# The cal run takes the first front end's trace and boost. It sends the trace's delay in bits and
# CAL_DATA_BITS more, and needs CAL_DATA_UI of data at the pads.
CAL_DATA_BITS = 17
CAL_DATA_UI = 16
# the pads count as carrying data once their difference passes this
PAD_SWING = 0.05

# Trace delay: one bit of 1 Vppd from 50 ohm a side into 50 ohm a side, timed from its start to
# its peak at the trace's end. The record doubles from DELAY_RECORD until the pulse has passed.
DELAY_STEP = 0.5e-12
DELAY_LAUNCH = 20e-12
DELAY_RECORD = 4e-9
DELAY_LONGEST = 32e-9

JITTER_UI = 0.01


# traces

def channel_file(channel, channels=None):
    """channels/NAME.sp (or NAME.sp in the folder given), checked to hold subcircuit channel_NAME."""
    if not isinstance(channel, str) or not characterise.TRACE_NAME.fullmatch(channel):
        raise ValueError(f"trace name {channel!r} must be a letter followed by letters, digits or _")
    path = Path(channels or ROOT / "channels") / f"{channel}.sp"
    if not path.is_file():
        raise ValueError(f"no trace {channel}: {path} does not exist (write it with channels/generate.py)")
    heads = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(".subckt ")]
    if not any(len(words) == 6 and words[1] == f"channel_{channel}" for words in heads):
        raise ValueError(f"{path} holds no subcircuit channel_{channel} with ports inp inn outp outn")
    return path.resolve()


def delay_deck(channel, path, stop):
    begin = DELAY_LAUNCH - front_end.EDGE / 2
    width = UI - front_end.EDGE
    pulse = f"pulse(0 {{level}} {begin:g} {front_end.EDGE:g} {front_end.EDGE:g} {width:g} 1)"
    return "\n".join([
        f"* delay of the {channel} trace alone",
        f".include {path}",
        f"Vp sp 0 {pulse.format(level=0.5)}",
        f"Vn sn 0 {pulse.format(level=-0.5)}",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        f"Xchannel inp inn outp outn channel_{channel}",
        "Rlp outp 0 50",
        "Rln outn 0 50",
        f".tran {DELAY_STEP:g} {stop:.4e} 0 {DELAY_STEP:g}",
        ".control",
        "run",
        "wrdata delay.txt v(outp)-v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


_delays = {}


def trace_delay(channel, channels=None):
    """Seconds from a far-end bit's start to its peak at the end of the trace, the channel alone."""
    path = channel_file(channel, channels)
    key = (channel, path.read_text())
    if key in _delays:
        return _delays[key]
    folder = spice.run_folder(f"delay_{channel}")
    stop = DELAY_RECORD
    while True:
        spice.run(delay_deck(channel, path, stop), folder, "delay")
        time, columns = spice.read_wrdata(folder / "delay.txt", 1)
        if time[-1] < stop * 0.999:
            raise spice.SpiceError(f"{channel} delay run stopped at {time[-1]:.3e} s")
        wave = columns[:, 0]
        passed = np.any(wave[int(np.argmax(wave)):] < wave.max() / 2)
        if passed or stop >= DELAY_LONGEST:
            break
        stop *= 2
    _delays[key] = characterise.peak_delay(time, wave, DELAY_LAUNCH)
    return _delays[key]


# pulse response

def front_end_deck(channel, boost, first, bits, vcm, channels=None):
    stop = START + (first + len(bits)) * UI
    deck = spice.preamble(f"* model characterisation: {channel} trace at boost {boost}",
                          ["circuits/ctle.sp", channel_file(channel, channels)])
    return deck + "\n".join([
        front_end.supplies(vcm, "vcm"), front_end.buffer_clocks(), front_end.far_end(channel, first, bits),
        front_end.statics(boost, 0, TRIMS),
        "Xterm pad_p pad_n vcm ibias vdd vdd 0 rx_term",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5 ibias vdd 0 ctle",
        "Xckd pid_p pid_n ckd ckdb ckdx vdd 0 clkbuf",
        "Xcke pie_p pie_n cke ckeb ckex vdd 0 clkbuf",
        *front_end.sampler_loads(),
        front_end.OPTIONS,
        f".tran {front_end.STEP:g} {stop:.4e} 0 {front_end.STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(samp_p) v(samp_n)",
        "run",
        "wrdata front.txt v(samp_p) v(samp_n)",
        ".endc",
        ".end",
    ]) + "\n"


def fit_front_end(first, bits, time, volts, latest):
    """Pulse response and DC term of one front-end run, and the eyes that check them.

    The cursor is searched for up to `latest` after its bit.
    """
    grid = np.arange(SETTLE, time[-1], GRID)
    wave = np.interp(grid, time, volts)
    delay, sign = characterise.cursor(grid, wave, first, bits, START, UI, latest)
    cursors = START + UI * (first + np.arange(len(bits))) + delay
    fitted_bits = int(np.count_nonzero((cursors >= grid[0]) & (cursors <= grid[-1])))
    if fitted_bits < FIT_BITS or grid[-1] - grid[0] < 2 * SPAN:
        raise ValueError(f"{fitted_bits} bit cursors in {(grid[-1] - grid[0]) / UI:.1f} UI of record, "
                         f"{FIT_BITS} and twice the {SPAN / UI:.0f} UI span needed")
    t0 = GRID * np.floor((delay - BEFORE_CURSOR) / GRID)
    nodes = characterise.knots(t0, GRID, int(round(FINE / GRID)), SPAN, widest=int(UI // GRID))
    fit = characterise.fit_pulse(grid, wave, first, bits, START, UI, nodes)
    tail = float(np.abs(fit["values"][nodes >= nodes[-1] - QUIET * UI]).max())

    # eye over the slots from the first bit's arrival on, the right way up for an inverting front end
    begin = max(grid[0], START + (first + 1) * UI + delay)
    window = characterise.eye_slots(grid, wave, first, START, UI, delay, begin, grid[-1])
    simulated = characterise.window_eye(grid, sign * wave, bits, UI, window)
    fitted = characterise.window_eye(grid, sign * fit["fitted"], bits, UI, window)
    t0, values = characterise.on_grid(nodes, fit["values"], GRID)
    return {"t0": t0, "values": values, "dc": fit["dc"], "residual": fit["residual"], "delay": delay,
            "sign": sign, "simulated": simulated, "fitted": fitted, "slots": window[2], "tail": tail,
            "bits": fitted_bits, "record": grid[-1] - grid[0]}


def bits_after_start(delay):
    """Bits after START that put FIT_BITS + FIT_SPARE cursors, `delay` after their bits, in the record."""
    first = -int(np.floor(START / UI))
    earliest = max(first, math.ceil((SETTLE - START - delay) / UI))
    return FIT_BITS + FIT_SPARE - 1 + earliest + math.ceil(delay / UI)


def fit_bits(channel, channels=None):
    """First bit index and the PRBS9 bits that the far end sends from t = 0 in the front-end run."""
    first = -int(np.floor(START / UI))
    return first, prbs.prbs9(bits_after_start(trace_delay(channel, channels)) - first, FIT_SEED)


def fit_source(channel, channels=None):
    first, bits = fit_bits(channel, channels)
    return (f"PRBS9 from state 0x{FIT_SEED:03x}, {len(bits)} bits from t = 0, at least {FIT_BITS} of them "
            f"with their cursor in the record fitted from {SETTLE * 1e9:g} ns on")


def pulse_response(channel, boost, vcm, channels=None):
    first, bits = fit_bits(channel, channels)
    stop = START + (first + len(bits)) * UI
    folder = spice.run_folder(f"front_{channel}_{boost}")
    spice.run(front_end_deck(channel, boost, first, bits, vcm, channels), folder, "front")
    time, columns = spice.read_vectors(folder / "front.txt", ["v(samp_p)", "v(samp_n)"])
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"{channel} {boost}: run stopped at {time[-1]:.3e} s")
    latest = trace_delay(channel, channels) + CURSOR_REACH
    return fit_front_end(first, np.array(bits), time, columns["v(samp_p)"] - columns["v(samp_n)"], latest)


# decision instants

def complement_rises(times, volts, level, edges, period):
    """The complement clock's first rising crossing of level after each ck edge, in the same cycle.

    Each must come about half a period after its ck edge: a quarter period off means a missing or
    swapped clock.
    """
    found = measure.crossings(times, volts, level, "rise")
    rises = []
    for edge in np.asarray(edges, float):
        later = found[found > edge]
        if later.size == 0:
            raise spice.SpiceError(f"no complement rising edge after the ck edge at {edge * 1e12:.1f} ps")
        if abs(later[0] - edge - period / 2) > period / 4:
            raise spice.SpiceError(f"the complement rises {(later[0] - edge) * 1e12:.1f} ps after the ck edge at "
                                   f"{edge * 1e12:.1f} ps, not about half a period")
        rises.append(later[0])
    return np.array(rises)


def decision_instants(table, vdd):
    """Decision instant of every code for each stream, the aperture, the skew of ckb and the sweep CPU.

    The edge interpolator takes the data interpolator's sweep: the lane drives both from the same
    bench clocks. The edge clock buffer's lighter load (finding L-6) is not modelled, so the edge
    samplers' instants here are the data samplers' ones.
    """
    measured = list(range(0, 64, CODE_STRIDE))
    windows = characterise.sweep_windows(measured, SWEEP_CYCLES, SWEEP_SETTLE, pi_phase.PERIOD, pi_phase.CHANGE_PHASE)
    folder = spice.run_folder("pi_phase")
    start = spice.cpu_seconds()
    # one period past the last window for the last code's ckb edge
    sweep = pi_phase.sweep(folder, spice.preamble("* decision instant against code"), table,
                           cycles=SWEEP_CYCLES, settle=SWEEP_SETTLE, measured=measured, smooth=True,
                           vectors=("v(ckb)",), past=1)
    sweep_cpu = spice.cpu_seconds() - start

    time, data = pi_phase.read_columns(folder / "pi_phase.txt", 4)
    reference, clock, complement_clock = data[:, 0], data[:, 1], data[:, 3]
    rising_edges = characterise.last_crossings(time, clock, 0.5 * vdd, "rise", windows)
    raw = characterise.after_reference(time, reference, rising_edges)
    miss = np.abs(lane.wrap(raw - sweep.delays, PERIOD))
    if miss.max() > 1e-14:
        raise spice.SpiceError(f"ck delays read back {miss.max() * 1e12:.3f} ps off the sweep's: its windows have moved")

    # The odd samplers fire as ckb rises. The ckb edge is taken half a period after the ck edge
    # read, not at the start of the window: the first ckb edge of a window comes from the
    # interpolator output just after the rank takes the code and reads 3 to 10 ps early at ss.
    complement_edges = complement_rises(time, complement_clock, 0.5 * vdd, rising_edges, PERIOD)
    complement = sweep.delays + complement_edges - rising_edges

    aperture = sampler_timing.decision_offset(spice.run_folder("aperture"), steps=APERTURE_STEPS)
    rising = lane.interpolate_delays(measured, sweep.delays) + aperture
    odd = lane.interpolate_delays(measured, complement) + aperture
    skew = float(np.mean(odd - rising)) - PERIOD / 2
    return {"de": rising, "do": odd, "ee": rising, "eo": odd}, aperture, skew, sweep_cpu


# sampler threshold

def trim_line():
    """Threshold at trim code 32 and the step a code, from codes 0, 32 and 63 in one run.

    The lane has no mismatch, so its four samplers are identical instances and share these figures.
    """
    folder = spice.run_folder("trim")
    preamble = spice.preamble("* sampler threshold at trim codes 32, 0 and 63")
    drive = sampler_timing.default_drive()
    phase = sampler_timing.clock_edges(folder, preamble, drive)
    found = sampler_timing.threshold_sweep(folder, preamble, drive, phase, TRIM_CODES, NOMINAL_STEP,
                                           first=TRIM_FIRST, later=TRIM_LATER)
    thresholds = dict(zip(TRIM_CODES, found))
    step = (thresholds[63] - thresholds[0]) / 63
    bow = thresholds[32] - (thresholds[0] + 32 * step)
    return thresholds[32], step, bow


# CTLE offset trim

def ctle_trim_deck(boost, code):
    """Operating point of the CTLE with cal high and its trim at CODE, the four samplers as load."""
    deck = spice.preamble(f"* CTLE output at the samplers with cal high, offset trim code {code}", ["circuits/ctle.sp"])
    return deck + "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Ibias vbench vbn 50u",
        "Xterm pad_p pad_n vcm vbn vdd vdd 0 rx_term",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 "
        "trim_ctle4 trim_ctle5 vbn vdd 0 ctle",
        front_end.levels("trim_ctle", code, 6),
        "Vcal cal 0 {vdd}",
        front_end.levels("boost", boost, 3),
        *cal_feedthrough.samplers(),
        front_end.OPTIONS,
        ".control",
        "op",
        "let ctle_output = v(samp_p) - v(samp_n)",
        "print ctle_output",
        ".endc",
        ".end",
    ]) + "\n"


def ctle_trim_line(boost):
    """The CTLE's output at the samplers at trim code 32, its rise a code and its bow, from codes 0, 32 and 63.

    cal is high, so the CTLE's input is tied to vcm and only its own offset and trim reach the
    samplers. The boost switches only capacitance, so one boost serves both modes. A higher code
    must raise samp_p - samp_n, and a step under CTLE_STEP_FLOOR raises SpiceError.
    """
    folder = spice.run_folder("ctle_trim")
    outputs = {}
    for code in CTLE_TRIM_CODES:
        log = spice.run(ctle_trim_deck(boost, code), folder, f"ctle_trim_{code}")
        outputs[code] = spice.measures(log, ["ctle_output"])["ctle_output"]
    step = (outputs[63] - outputs[0]) / 63
    if not math.isfinite(step) or step < CTLE_STEP_FLOOR:
        raise spice.SpiceError(f"the CTLE's output at the samplers moves {step * 1e3:+.4f} mV a trim code from code 0 "
                               f"to 63 ({outputs[0] * 1e3:+.3f} to {outputs[63] * 1e3:+.3f} mV); a higher code must "
                               f"raise it by at least {CTLE_STEP_FLOOR * 1e3:g} mV")
    bow = outputs[32] - (outputs[0] + 32 * step)
    return outputs[32], step, bow


# calibration residual

def cal_deck(channel, boost, bits, stop, channels=None):
    """CTLE with cal high and PRBS over the trace, the samplers' clocks held low.

    This is the cal_feedthrough bench's deck with fewer bits and a 2 ps step. It does not ride in
    the clocked front-end run because the latches' kickback there reads as 0.57 mVpp at tt, against
    well under 0.01 mVpp of feedthrough.
    """
    deck = spice.preamble("* model characterisation: residue at the samplers while cal is high",
                          ["circuits/ctle.sp", channel_file(channel, channels)])
    return deck + "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Ibias vbench vbn 50u",
        *cal_feedthrough.far_end(channel, bits),
        "Xterm pad_p pad_n vcm vbn vdd vdd 0 rx_term",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5 vbn vdd 0 ctle",
        front_end.levels("trim_ctle", front_end.CTLE_TRIM_ZERO, 6),
        "Vcal cal 0 {vdd}",
        front_end.levels("boost", boost, 3),
        *cal_feedthrough.samplers(),
        front_end.OPTIONS,
        f".tran {front_end.STEP:g} {stop:.4e} 0 {front_end.STEP:g}",
        ".control",
        "run",
        "wrdata residue.txt v(samp_p)-v(samp_n) v(pad_p)-v(pad_n)",
        ".endc",
        ".end",
    ]) + "\n"


def cal_bits(channel, channels=None):
    return math.ceil(trace_delay(channel, channels) / UI) + CAL_DATA_BITS


def cal_residual(channel, boost, channels=None):
    """Peak-to-peak and mean differential at the sampler inputs from the first data at the pads on."""
    bits = prbs.prbs7(cal_bits(channel, channels))
    stop = cal_feedthrough.START + len(bits) * UI
    folder = spice.run_folder("cal")
    spice.run(cal_deck(channel, boost, bits, stop, channels), folder, "cal")
    time, columns = spice.read_wrdata(folder / "residue.txt", 2)
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"cal run stopped at {time[-1]:.3e} s")
    residue, pads = columns[:, 0], columns[:, 1]
    arrived = np.nonzero(np.abs(pads) > PAD_SWING)[0]
    if arrived.size == 0:
        raise spice.SpiceError("no data reached the pads in the cal run")
    window = time >= time[arrived[0]]
    if time[-1] - time[arrived[0]] < CAL_DATA_UI * UI or np.ptp(pads[window]) < 0.1:
        raise spice.SpiceError(f"the pads carry under {CAL_DATA_UI} UI or under 100 mVpp of data in the cal run")
    if not np.all(np.isfinite(residue[window])):
        raise spice.SpiceError("non-finite residue in the cal run")
    return float(np.ptp(residue[window])), float(np.mean(residue[window])), float(time[-1] - time[arrived[0]])


# the run

def title(corner, pairs):
    if set(pairs) == set(PAIRS + EXTRA_PAIRS):
        return (f"# generated by make model-params (benches/lane.py parameters, ALL_BOOSTS=1) from a {corner} "
                "characterisation of the schematic; do not edit")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run").resolve()
    if run.is_relative_to(ROOT):
        run = run.relative_to(ROOT)
    return f"# generated by benches/lane.py from a {corner} characterisation of the schematic, run {run}"


def check_pairs(pairs, channels=None):
    """The (trace, boost) pairs as a tuple, each trace a file of channels/generate.py's form and boost 0..7."""
    pairs = tuple(tuple(pair) for pair in pairs)
    if not pairs:
        raise ValueError("no front end to characterise")
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"{pair!r} is not a (trace, boost) pair")
        channel, boost = pair
        channel_file(channel, channels)
        if isinstance(boost, bool) or not isinstance(boost, int) or not 0 <= boost <= 7:
            raise ValueError(f"boost {boost!r} of the {channel} trace is not 0..7")
    if len(set(pairs)) != len(pairs):
        raise ValueError("a front end is listed twice")
    if len({channel for channel, _ in pairs}) > characterise.MAX_TRACES:
        raise ValueError(f"more than {characterise.MAX_TRACES} traces, the model holds no more")
    return pairs


def write_parameters(pairs, channels=None):
    """Characterise the blocks at the run's corner, write model.params in the run folder, return its path.

    pairs lists the (trace, boost) front ends whose pulse responses the runs will select. Each
    trace is channels/NAME.sp, or NAME.sp in the folder `channels` when one is given. The cal run
    takes the first pair's trace and boost.
    """
    pairs = check_pairs(pairs, channels)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise spice.SpiceError("SIGNOFF_CORNER is not set: run benches through signoff")
    vdd = pi_phase.supply_voltage()
    first = spice.cpu_seconds()
    wall = monotonic()

    table = rtl.pi_table()
    vcm = front_end.common_mode(spice.run_folder("common_mode"))

    # trace delays, the channel alone; every front-end run reads them
    delays = {}
    for channel, _ in pairs:
        if channel not in delays:
            delays[channel] = trace_delay(channel, channels)
            print(f"# {channel} trace alone: a far-end bit peaks {delays[channel] * 1e12:.1f} ps after it starts, "
                  f"so the front-end run sends {bits_after_start(delays[channel])} bits after START")
            print(f"trace_delay_{channel}_ps = {delays[channel] * 1e12:.1f}")

    # The runs below share nothing but the delays above, so they run at once, each ngspice on one
    # thread in its own folder. The noise run sits at the threshold that the trim run finds.
    def trim_and_noise():
        found = trim_line()
        return found, sampler_noise.characterise(spice.run_folder("noise"), threshold=found[0])

    with ThreadPoolExecutor(max_workers=CHARACTERISE_WORKERS) as pool:
        pulse_jobs = {pair: pool.submit(pulse_response, pair[0], pair[1], vcm, channels) for pair in pairs}
        decision_job = pool.submit(decision_instants, table, vdd)
        trim_job = pool.submit(trim_and_noise)
        ctle_job = pool.submit(ctle_trim_line, pairs[0][1])
        cal_job = pool.submit(cal_residual, pairs[0][0], pairs[0][1], channels)

    # front ends
    pulses, cursors = {}, {}
    for channel, boost in pairs:
        result = pulse_jobs[(channel, boost)].result()
        pulses[(channel, boost)] = (result["t0"], GRID, result["values"], result["dc"])
        cursors[(channel, boost)] = result["delay"]
        name = f"{channel}_{boost}"
        simulated, fitted = result["simulated"], result["fitted"]
        peak = np.abs(result["values"]).max()
        if result["sign"] < 0:
            print(f"# {channel} trace, boost {boost}: the front end inverts the data")
        print(f"# {channel} trace, boost {boost}: cursor {result['delay'] * 1e12:.1f} ps after the far-end bit, "
              f"eye over {result['slots']} UI, simulated {simulated['height'] * 1e3:.2f} mV {simulated['width']:.4f} UI, "
              f"fitted {fitted['height'] * 1e3:.2f} mV {fitted['width']:.4f} UI")
        print(f"pulse_peak_{name}_mv = {peak * 1e3:.3f}")
        print(f"dc_{name}_mv = {result['dc'] * 1e3:.3f}")
        print(f"fit_residual_{name}_mv = {result['residual'] * 1e3:.3f}")
        print(f"# {channel} trace, boost {boost}: fitted on {result['bits']} bits of {fit_source(channel, channels)}, "
              f"{result['record'] / UI:.1f} UI of record")
        print(f"pulse_tail_{name}_mv = {result['tail'] * 1e3:.3f}")
        if result["tail"] >= TAIL_FLOOR:
            print(f"# {channel} trace, boost {boost}: the tail is not pinned within {SPAN / UI:.0f} UI")
        height, width = characterise.compare_eyes(simulated, fitted, peak, EYE_TOLERANCE)
        print(f"fit_eye_height_error_{name}_pct = {height * 100:.2f}")
        if width is None:
            print(f"# {channel} trace, boost {boost}: eye open by under a quarter of the pulse peak, width not compared")
        else:
            print(f"fit_eye_width_error_{name}_ui = {width:.4f}")

    # decision instants
    decisions, aperture, skew, _ = decision_job.result()
    print(f"# sampler decision {aperture * 1e12:.2f} ps after its clock; "
          f"ckb rises {skew * 1e12:+.2f} ps from half a period after ck")
    for code in (0, 16, 32, 48):
        print(f"decision_de_{code}_ps = {decisions['de'][code] * 1e12:.2f}")
        print(f"decision_do_{code}_ps = {decisions['do'][code] * 1e12:.2f}")

    # threshold and trim step
    (offset, step, bow), noise = trim_job.result()
    print(f"# code 32 lies {bow * 1e3:+.3f} mV off the line through codes 0 and 63")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")

    # CTLE offset trim at the samplers
    ctle_output, ctle_step, ctle_bow = ctle_job.result()
    print(f"# CTLE with cal high: code 32 lies {ctle_bow * 1e3:+.3f} mV off the line through codes 0 and 63")
    print(f"ctle_output_mv = {ctle_output * 1e3:.3f}")
    print(f"ctle_trim_step_mv = {ctle_step * 1e3:.4f}")

    # sampler noise, around the threshold just found
    print(f"# sampler noise (schematic, input-referred): {noise['decisions']} decisions at each of "
          f"{sampler_noise.LEVELS} levels {noise['spacing'] * 1e3:g} mV apart, fitted threshold "
          f"{noise['threshold'] * 1e3:+.2f} mV, standard error of sigma {noise['error'] * 1e3:.2f} mV; "
          "the model takes the bound, the estimate plus two standard errors")
    print(f"sampler_noise_mv = {noise['sigma'] * 1e3:.3f}")
    print(f"sampler_noise_bound_mv = {noise['bound'] * 1e3:.3f}")

    # calibration residue
    cal_channel = pairs[0][0]
    residual, cal_dc, span = cal_job.result()
    print(f"# cal residue over {span / UI:.0f} UI of data at the pads, {cal_channel} trace")
    print(f"cal_residual_mvpp = {residual * 1e3:.4g}")
    print(f"cal_dc_mv = {cal_dc * 1e3:.4g}")

    text = characterise.params_text(
        title(corner, pairs), corner, pulses, decisions,
        {stream: offset for stream in STREAMS}, {stream: step for stream in STREAMS}, residual, cal_dc,
        noise["bound"], JITTER_UI, delays=delays, cursors=cursors, ctle_step=ctle_step,
        notes=[f"pulse, dc: least-squares fit of a front-end run of {fit_source(pairs[0][0], channels)}, "
               "loaded by the four clocked samplers",
               "trace_delay_ps: start of a far-end bit to its peak at the end of the trace alone, 50 ohm both "
               "ends; cursor_ps: start of a far-end bit to its cursor at the samplers, from the fit",
               "decision: interpolator and clock buffer every fourth code (ck for de, ckb for do), straight "
               "lines between, plus the sampler's own decision offset; ee and eo take de and do's instants",
               "offset, trim_step: one sampler at codes 0, 32 and 63, the same for all four (no mismatch)",
               "ctle_trim_step: the CTLE's output at the samplers with cal high, operating points at its offset "
               "trim codes 0, 32 and 63, the four samplers as load",
               f"noise_mv: the upper bound (estimate {noise['sigma'] * 1e3:.3f} mV plus two standard errors of "
               f"{noise['error'] * 1e3:.3f} mV) of one sampler's input-referred noise at code 32, with seeded "
               "thermal-noise currents on every device that conducts around its clock edge and on the trim "
               "DAC's resistors, a Gaussian cumulative fitted to its decisions at five levels; jitter_ui: the "
               "model's stated assumption, not characterised"])
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/run") / "model.params"
    path.write_text(text)
    print(f"# wrote {path}")

    print(f"characterise_cpu_seconds = {spice.cpu_seconds() - first:.1f}")
    print(f"characterise_wall_seconds = {monotonic() - wall:.1f}")
    return path
