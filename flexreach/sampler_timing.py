"""Sampler measurements: clock to output, input load, threshold and decision instant.

Each search runs inside one transient. Transient simulation has no noise, so one decision a step
is enough: a bench-side accumulator (a capacitor fed by a behavioural current that follows the
latch output) moves the input after every decision, by a step that halves each time.
"""

from pathlib import Path

import numpy as np

from flexreach import measure, spice

PERIOD = 156.25e-12
COMMON = 0.525
SOURCE_OHMS = 50
LOAD = "{0.15f*cscale*wire_scale}"
BITS = 6

# accumulator: 1 pF, update pulses 20 ps wide with 2 ps ramps, 55 ps after the clock edge
ACCUMULATOR_FARADS = 1e-12
UPDATE_DELAY = 55e-12
UPDATE_WIDTH = 20e-12
UPDATE_RAMP = 2e-12

# clock cycles after the start before the first measured decision, while the clock buffer
# settles from its initial conditions
START = 5

# the decision instant accumulator holds time as volts, 1 V a nanosecond
VOLTS_PER_SECOND = 1e9


# deck parts

def clock_drive(clock="clk", clock_bar="clk_b"):
    """The project's clock buffer on a 6.4 GHz differential sine through 50 ohm a side.

    Every transient starts from initial conditions (uic), because at an operating point the
    AC-coupled buffer sits at its trip point and the flops behind it are metastable. The coupled
    nodes start near the trip point and the sine starts 45 degrees into its cycle, so that the
    buffer never starts on a balanced input.
    """
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines += [
            f"Vclock_{side} clock_source_{side} 0 SIN(0.5 {sign * 0.2:g} {1 / PERIOD:.6g} 0 0 45)",
            f"Rclock_{side} clock_source_{side} clock_in_{side} {SOURCE_OHMS}",
            f".ic v(xclock.a{side})={{0.48*vdd}}",
        ]
    lines += [
        f"Xclock clock_in_p clock_in_n {clock} {clock_bar} clock_divider vdd 0 clkbuf",
        f"Cclock_divider clock_divider 0 {LOAD}",
    ]
    return "\n".join(lines)


def default_drive():
    """Clock buffer, one sampler with its trim DAC, the bias reference, and the deserialiser's
    input stage on outp (data even, retimed on the falling clock edge).

    The load is the deserialiser's retiming flop, taken from deser.sp, and not the whole deserialiser with its divider: those switch every cycle and tripled the
    cost of the trim sweep without touching the sampler's output node.
    """
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        clock_drive(),
        "Vbias_supply vddb 0 {vdd}",
        "Ibias vddb vbn 50u",
        "Nref1 vbn vbn vref 0 nmos_lvt l=20n nfin=2 m=4",
        "Nref2 vref vbn 0 0 nmos_lvt l=20n nfin=2 m=4",
        ".ic v(vbn)=0.42 v(vref)=0.1",
        "Xsampler inp inn clk outp outn xp xn vdd 0 sampler",
        "Xtrim t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd 0 trim_dac",
        "Xretime outp clk_b retimed vdd 0 deser_rise",
        f"Cwire_p outp 0 {LOAD}",
        f"Cwire_n outn 0 {LOAD}",
        f"Cwire_retimed retimed 0 {LOAD}",
    ])


def code_sources(code):
    """Static trim code on t0..t5."""
    check_code(code)
    return "\n".join(f"Vt{bit} t{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(BITS))


def code_schedule(changes):
    """Trim code lines that step through (time, code) pairs, with 5 ps edges."""
    lines = []
    for bit in range(BITS):
        points = []
        level = None
        for time, code in changes:
            check_code(code)
            new = (code >> bit) & 1
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(time, level), (time + 5e-12, new)]
            level = new
        text = " ".join(f"{time:.5e} {{vdd*{value}}}" for time, value in points)
        lines.append(f"Vt{bit} t{bit} 0 PWL({text})")
    return "\n".join(lines)


def check_code(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code!r} is not an integer in 0..63")


def pwl(points):
    """PWL text from (time, value) pairs; times must rise."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise")
    return "PWL(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def update_pulses(edges, steps):
    """Current pulses that move the accumulator by steps[k] volts after edge k."""
    points = [(0.0, 0.0)]
    flat = UPDATE_WIDTH - UPDATE_RAMP
    for edge, step in zip(edges, steps):
        amps = ACCUMULATOR_FARADS * step / flat
        start = edge + UPDATE_DELAY
        points += [(start, 0.0), (start + UPDATE_RAMP, amps), (start + flat, amps), (start + UPDATE_WIDTH, 0.0)]
    return pwl(points)


def smooth_pulses(edges, charges, delay=UPDATE_DELAY, width=UPDATE_WIDTH):
    """Behavioural-source expression, in amps, of raised-cosine current pulses, pulse k carrying
    charges[k] coulombs and starting delay after edges[k].

    A PWL source puts four breakpoints on every pulse, and after each one ngspice restarts with a
    tenth of the step at first order, which cost a quarter of the offset bench. A behavioural
    source sets none, and the trapezoidal rule integrates a raised cosine closely on any grid.
    Every term is evaluated at every iteration, so this suits a few tens of pulses. With the 264
    of the trim sweep, an iteration of the sampler bench took a quarter longer and the run gained
    nothing.
    """
    edges = list(edges)
    if len(edges) != len(charges):
        raise ValueError("one charge a pulse is needed")
    if any(later - earlier < width for earlier, later in zip(edges, edges[1:])):
        raise ValueError("pulses must follow each other without overlap")
    terms = []
    for edge, charge in zip(edges, charges):
        start = edge + delay
        phase = f"{2 * np.pi / width:.9e}*min(max(time-{start:.9e},0),{width:.9e})"
        terms.append(f"{charge / width:.9e}*(1-cos({phase}))")
    return " + ".join(terms) if terms else "0"


def accumulator(sign):
    """Accumulator acc, moved by the pulses on net mag in the direction sign*(outp - outn), cleared by net clear."""
    return "\n".join([
        f"Cacc acc 0 {ACCUMULATOR_FARADS:g}",
        "Racc acc 0 1e12",
        f"Bacc 0 acc I=v(mag)*{sign}*sgn(v(outp)-v(outn)) - v(clear)*v(acc)*0.1",
    ])


def transient(stop, vectors, name, step=1e-12):
    return "\n".join([
        f".tran 0.5p {stop:.6e} 0 {step * 1e12:g}p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"


# waveform helpers

def clock_edges(folder, preamble, drive, reference="clk", cycles=START + 4, step=1e-12):
    """Rising 50 % crossings of the reference clock with the inputs held at the common mode."""
    deck = preamble + "\n".join([
        drive,
        code_sources(32),
        f"Vinp inp 0 {COMMON}",
        f"Vinn inn 0 {COMMON}",
        transient(cycles * PERIOD, [f"v({reference})", "v(vdd)"], "edges", step),
    ])
    spice.run(deck, folder, "edges")
    time, columns = spice.read_vectors(folder / "edges.txt", [f"v({reference})", "v(vdd)"])
    vdd = float(np.median(columns["v(vdd)"]))
    edges = measure.crossings(time, columns[f"v({reference})"], vdd / 2, "rise")
    if len(edges) < 3:
        raise spice.SpiceError(f"reference clock {reference} has {len(edges)} rising edges in {cycles} cycles")
    period = float(np.mean(np.diff(edges[-3:])))
    if abs(period - PERIOD) > 0.02 * PERIOD:
        raise spice.SpiceError(f"reference clock period {period * 1e12:.2f} ps, expected {PERIOD * 1e12:.2f} ps")
    return float(edges[-1]) % PERIOD


def edge_times(phase, first, count, every=1):
    """Predicted rising edges from the phase of a periodic clock."""
    return [phase + (first + every * k) * PERIOD for k in range(count)]


# clock to output and power

def clock_to_output(time, clock, outp, outn, vdd, start):
    """Delays from each rising clock crossing to the later of outp and outn crossing half supply.

    A cycle in which neither output moves raises, because every decision in the run must change
    the latch (the input alternates sign).
    """
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges < time[-1] - PERIOD)]
    if len(edges) == 0:
        raise ValueError("no clock edges to measure")
    delays = []
    for edge in edges:
        moved = []
        for wave in (outp, outn):
            for rising in (True, False):
                found = measure.crossings(time, wave, vdd / 2, "rise" if rising else "fall")
                found = found[(found > edge) & (found < edge + PERIOD)]
                if len(found):
                    moved.append(found[0] - edge)
        if len(moved) < 2:
            raise ValueError(f"latch did not change after the clock edge at {edge * 1e12:.1f} ps")
        delays.append(max(moved))
    return np.array(delays)


def clock_to_q(folder, preamble, drive, phase, amplitude, cycles=4, name="clock_to_q"):
    """Worst clock-to-output delay with the input alternating +-amplitude each cycle, and supply power.

    The input changes half a period after each decision, through 50 ohm with 10 ps edges.
    The power is the mean of the source Vdd over whole cycles.
    """
    first = START
    points_p, points_n = [(0.0, COMMON - amplitude / 2)], [(0.0, COMMON + amplitude / 2)]
    sign = -1
    for k in range(first - 1, first + cycles + 1):
        change = phase + (k + 0.5) * PERIOD
        sign = -sign
        points_p += [(change, COMMON - sign * amplitude / 2), (change + 10e-12, COMMON + sign * amplitude / 2)]
        points_n += [(change, COMMON + sign * amplitude / 2), (change + 10e-12, COMMON - sign * amplitude / 2)]
    stop = phase + (first + cycles + 1) * PERIOD
    deck = preamble + "\n".join([
        drive,
        code_sources(32),
        f"Vdp dp 0 {pwl(points_p)}",
        f"Vdn dn 0 {pwl(points_n)}",
        f"Rdp dp inp {SOURCE_OHMS}",
        f"Rdn dn inn {SOURCE_OHMS}",
        transient(stop, ["v(clk)", "v(outp)", "v(outn)", "v(vdd)", "i(vdd)"], name),
    ])
    spice.run(deck, folder, name)
    time, columns = spice.read_vectors(folder / f"{name}.txt", ["v(clk)", "v(outp)", "v(outn)", "v(vdd)", "i(vdd)"])
    vdd = float(np.median(columns["v(vdd)"]))
    start = phase + first * PERIOD - PERIOD / 4
    delays = clock_to_output(time, columns["v(clk)"], columns["v(outp)"], columns["v(outn)"], vdd, start)
    window = (time >= phase + first * PERIOD) & (time <= phase + (first + cycles) * PERIOD)
    current = -np.trapezoid(columns["i(vdd)"][window], time[window]) / (cycles * PERIOD)
    return float(delays.max()), float(current * vdd)


# input load

def charge_per_volt(time, current, segments):
    """Input capacitance from up and down input ramps: (Q_up - Q_down) / (2 dV) for each (up, down, dv)."""
    values = []
    for (up_start, up_stop), (down_start, down_stop), volts in segments:
        if volts <= 0:
            raise ValueError("ramp height must be positive")
        charges = []
        for start, stop in ((up_start, up_stop), (down_start, down_stop)):
            window = (time >= start) & (time <= stop)
            if window.sum() < 10:
                raise ValueError("ramp window holds too few points")
            charges.append(np.trapezoid(current[window], time[window]))
        values.append(abs(charges[0] - charges[1]) / (2 * volts))
    return values


def input_capacitance(folder, preamble, drive, phase, ramp=40e-3, cycles=4):
    """Mean input capacitance of each side, clocked, at code 32: each side in turn ramps up and back down."""
    first = START
    start = phase + first * PERIOD + PERIOD / 2
    span = cycles * PERIOD
    segments = []
    points = {"p": [(0.0, COMMON)], "n": [(0.0, COMMON)]}
    windows = []
    for index, side in enumerate(("p", "n")):
        begin = start + 2 * index * span
        points[side] += [(begin, COMMON), (begin + span, COMMON + ramp), (begin + 2 * span, COMMON)]
        windows.append(((begin, begin + span), (begin + span, begin + 2 * span), ramp))
    stop = start + 4 * span + PERIOD / 4
    deck = preamble + "\n".join([
        drive,
        code_sources(32),
        f"Vdp dp 0 {pwl(points['p'])}",
        f"Vdn dn 0 {pwl(points['n'])}",
        "Vsense_p dp dpm 0",
        "Vsense_n dn dnm 0",
        f"Rdp dpm inp {SOURCE_OHMS}",
        f"Rdn dnm inn {SOURCE_OHMS}",
        transient(stop, ["i(vsense_p)", "i(vsense_n)"], "input_load"),
    ])
    spice.run(deck, folder, "input_load")
    time, columns = spice.read_vectors(folder / "input_load.txt", ["i(vsense_p)", "i(vsense_n)"])
    side_p = charge_per_volt(time, columns["i(vsense_p)"], windows[:1])[0]
    side_n = charge_per_volt(time, columns["i(vsense_n)"], windows[1:])[0]
    return side_p, side_n


# threshold search

def threshold_sweep(folder, preamble, drive, phase, codes, nominal_step, first=(12e-3, 12), later=(0.3e-3, 4),
                    idle=2, name="sweep"):
    """Thresholds, in volts, for codes taken in order within one transient.

    The first code is searched around (code - 32) x nominal_step with a wide window. Each later
    search starts from the previous result plus the nominal step times the code change, and
    takes later[1] decisions in a window of about +-2 x later[0]. The code changes right after
    the previous code's last update, idle + 1 clock cycles before its own first decision. With
    fewer than two idle cycles the steps alternate by up to 0.45 mV at tt, because the DAC's
    gates are still settling. A search that ends at the edge of its window raises, because the
    step then lies outside the window.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    settle = UPDATE_DELAY + UPDATE_WIDTH + 5e-12
    edge = phase + START * PERIOD
    update_edges, step_list, changes, base, marks = [], [], [], [(0.0, 0.0)], []
    for index, code in enumerate(codes):
        first_step, steps = first if index == 0 else later
        centre = (code - 32) * nominal_step if index == 0 else (code - codes[index - 1]) * nominal_step
        change = 0.0 if index == 0 else edge - (idle + 1) * PERIOD + settle
        changes.append((change, code))
        base += [(change + 1e-12, base[-1][1]), (change + 6e-12, base[-1][1] + centre)]
        for k in range(steps):
            update_edges.append(edge + k * PERIOD)
            step_list.append(first_step / 2 ** k)
        last = edge + (steps - 1) * PERIOD
        marks.append((change + 6e-12, last + settle, first_step, steps))
        edge = last + (idle + 1) * PERIOD
    stop = marks[-1][1] + 5e-12
    deck = preamble + "\n".join([
        drive,
        code_schedule(changes),
        f"Vmag mag 0 {update_pulses(update_edges, step_list)}",
        "Vclear clear 0 0",
        f"Vbase base 0 {pwl(base)}",
        accumulator(-1),
        f"Bdp dp 0 V={COMMON}+(v(base)+v(acc))/2",
        f"Bdn dn 0 V={COMMON}-(v(base)+v(acc))/2",
        f"Rdp dp inp {SOURCE_OHMS}",
        f"Rdn dn inn {SOURCE_OHMS}",
        transient(stop, ["v(acc)", "v(base)"], name),
    ])
    spice.run(deck, folder, name)
    time, columns = spice.read_vectors(folder / f"{name}.txt", ["v(acc)", "v(base)"])
    total = columns["v(acc)"] + columns["v(base)"]
    results = []
    for code, (start, end, first_step, steps) in zip(codes, marks):
        before = float(np.interp(start + 1e-12, time, total))
        after = float(np.interp(end, time, total))
        window = 2 * first_step - 1.5 * first_step / 2 ** (steps - 1)
        if abs(after - before) >= window:
            raise spice.SpiceError(f"threshold at code {code} lies outside its search window "
                                   f"({before * 1e3:.2f} +- {2 * first_step * 1e3:.2f} mV)")
        results.append(after)
    return results


def trim_figures(thresholds):
    """Step minimum and maximum, range (code 63 minus code 0) and the code 32 threshold, from 64 thresholds."""
    values = np.asarray(thresholds, float)
    if values.shape != (2 ** BITS,) or not np.isfinite(values).all():
        raise ValueError("need one finite threshold for each of the 64 codes")
    steps = np.diff(values)
    return {
        "trim_step_min": float(steps.min()),
        "trim_step_max": float(steps.max()),
        "trim_range": float(values[-1] - values[0]),
        "offset_at_32": float(values[32]),
    }


# decision instant

def decision_offset(folder, preamble=None, drive=None, reference="clk", amplitude=40e-3, edge=15e-12,
                    first_step=16e-12, steps=10):
    """Decision instant of the sampler after the reference clock's rising 50 % crossing, in seconds.

    The drive text instantiates the clock source and the sampler. It must connect the sampler
    inputs to nets inp and inn (driven here through 50 ohm), its outputs to outp and outn, its
    trim lines to t0..t5 (held at code 32 here), and give the reference clock net. A data step
    of +-amplitude with a linear edge is moved across the clock every second cycle. A step that
    is seen (outp high) moves later, so the search ends at the latest step the sampler still sees.
    """
    if preamble is None:
        preamble = spice.preamble("* sampler decision instant")
    if drive is None:
        drive = default_drive()
    phase = clock_edges(folder, preamble, drive, reference)
    first = START + 1
    edges = edge_times(phase, first, steps + 1, every=2)
    gate, ramp = [(0.0, 0.0)], [(0.0, 0.0)]
    for clock in edges:
        opens, closes = clock - PERIOD / 2 + 5e-12, clock + PERIOD / 2 - 5e-12
        gate += [(opens, 0.0), (opens + 3e-12, 1.0), (closes - 3e-12, 1.0), (closes, 0.0)]
        ramp += [(opens - 1e-12, 0.0), (opens, (opens - clock) * VOLTS_PER_SECOND),
                 (closes, (closes - clock) * VOLTS_PER_SECOND), (closes + 1e-12, 0.0)]
    step_list = [first_step * VOLTS_PER_SECOND / 2 ** k for k in range(steps)]
    width = edge * VOLTS_PER_SECOND
    seen = f"min(max((v(ramp)-v(acc))/{width:g}+0.5,0),1)"
    stop = edges[-1] + PERIOD
    deck = preamble + "\n".join([
        drive,
        code_sources(32),
        f"Vgate gate 0 {pwl(gate)}",
        f"Vramp ramp 0 {pwl(ramp)}",
        f"Vmag mag 0 {update_pulses(edges[:-1], step_list)}",
        "Vclear clear 0 0",
        accumulator(1),
        f"Bdp dp 0 V={COMMON}+{amplitude / 2:g}*(2*v(gate)*{seen}-1)",
        f"Bdn dn 0 V={COMMON}-{amplitude / 2:g}*(2*v(gate)*{seen}-1)",
        f"Rdp dp inp {SOURCE_OHMS}",
        f"Rdn dn inn {SOURCE_OHMS}",
        transient(stop, [f"v({reference})", "v(inp)", "v(inn)", "v(acc)", "v(vdd)"], "decision"),
    ])
    spice.run(deck, folder, "decision")
    time, columns = spice.read_vectors(folder / "decision.txt",
                                       [f"v({reference})", "v(inp)", "v(inn)", "v(acc)", "v(vdd)"])
    vdd = float(np.median(columns["v(vdd)"]))
    final = float(np.interp(edges[-1] - PERIOD / 2, time, columns["v(acc)"])) / VOLTS_PER_SECOND
    if abs(final) >= 2 * first_step - 2 * first_step / 2 ** (steps - 1):
        raise spice.SpiceError(f"decision instant lies outside +-{2 * first_step * 1e12:.0f} ps of the clock")
    return step_to_clock(time, columns["v(inp)"] - columns["v(inn)"], columns[f"v({reference})"], vdd, edges[-1])


def step_to_clock(time, difference, clock, vdd, expected):
    """Rising zero crossing of the input difference minus the clock's 50 % crossing, in the last cycle."""
    window = (time > expected - PERIOD / 2) & (time < expected + PERIOD / 2)
    steps = measure.crossings(time[window], difference[window], 0.0, "rise")
    clocks = measure.crossings(time[window], clock[window], vdd / 2, "rise")
    if len(steps) != 1 or len(clocks) != 1:
        raise spice.SpiceError(f"last cycle holds {len(steps)} data steps and {len(clocks)} clock edges, expected 1 each")
    return float(steps[0] - clocks[0])
