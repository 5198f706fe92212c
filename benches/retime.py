#!/usr/bin/env python3
# Retiming bench: sampler decisions into the four deserialisers, setup and hold at the retiming flops

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import measure, prbs, spice  # noqa: E402

PERIOD = 156.25e-12
FREQUENCY = 1 / PERIOD
SOURCE_OHMS = 200
CLOCK_AMPLITUDE = 0.15
DATA_OHMS = 50
DATA_COMMON = 0.5
DATA_EDGE = 15e-12
BITS = 22
SETTLE = 4 * PERIOD
STOP = (BITS + 1) * PERIOD
STEP = 2e-12

# ngspice's default charge tolerance (1e-14 C) is above the charge on any node here, so the
# step control never shortens the step at a clock edge. At ff a whole edge then falls inside
# one or two 2 ps steps, and sooner or later the Newton iteration fails there ("timestep too
# small", at whichever node is worst). A tighter tolerance brings the step control back.
CHARGE_TOLERANCE = 1e-16

# The transient starts from initial conditions. At an operating point the AC-coupled clock
# buffers sit at their trip point and every flop behind them is metastable, which does not
# converge. The coupled nodes start near the trip point, and both clocks start 45 degrees into
# their cycle so that no buffer starts on a balanced input.
CLOCK_LEAD = 0.125
TRIP = 0.48

# A four-code step of both interpolators moves every later edge of their clocks 9.8 ps earlier
# (4 x 2.44 ps). Each step is a 40 ps raised-cosine phase ramp of the clock source that starts
# 20 ps after the named crossing, so it is over 8 ps before the next crossing that it moves.
CODE_STEP_SHIFT = 9.8e-12
SHIFT_DELAY = 20e-12
SHIFT_RAMP = 40e-12

# Each interpolator's rank takes a new code at its own rising crossing, so a step lands in the
# half cycle after a rising or a falling crossing, and either clock can move first. These six
# shorten a cycle for the setup and the hold of every stream, with 1 mV decisions on the setups of
# all four and 150 mV decisions on the holds of de, do and ee. They come closer together than the
# one step a word that the logic allows, which only the word flops notice, as a harder case.
PHASE_STEPS = (
    ("e", 9, "rise", CODE_STEP_SHIFT), ("d", 10, "rise", CODE_STEP_SHIFT),
    ("e", 10, "rise", CODE_STEP_SHIFT), ("d", 11, "rise", CODE_STEP_SHIFT),
    ("d", 13, "fall", CODE_STEP_SHIFT), ("e", 13, "fall", CODE_STEP_SHIFT),
    ("d", 14, "fall", CODE_STEP_SHIFT), ("e", 14, "fall", CODE_STEP_SHIFT),
    ("e", 15, "rise", CODE_STEP_SHIFT), ("d", 16, "rise", CODE_STEP_SHIFT),
    ("d", 17, "fall", CODE_STEP_SHIFT), ("e", 17, "fall", CODE_STEP_SHIFT),
)

# nominal edge of each clock net in periods, before CLOCK_LEAD
CLOCK_OFFSETS = {"ckd": 0.0, "ckdb": 0.5, "cke": 0.25, "ckeb": 0.75}

# sampler input in mV, cycled bit by bit; the sign follows a PRBS7
AMPLITUDES_MV = (1, 150, 1, 150, 3, 40, 1, 150, 10, 150, 1, 20)

# stream: sampler clock, retiming clock, offset of its firing in periods
STREAMS = {
    "de": ("ckd", "ckdb", 0.0),
    "do": ("ckdb", "ckd", 0.5),
    "ee": ("cke", "ckd", 0.25),
    "eo": ("ckeb", "ckdb", 0.75),
}

# bits of one word (q3 newest) relative to the de bit in q_de3, in firing index
WORD_ORDER = {"de": 0, "do": -1, "ee": -1, "eo": -1}


def stream_bits(name):
    """Input signs and amplitudes of one sampler, bit k fired in period k."""
    shift = {"de": 0, "do": 11, "ee": 23, "eo": 37}[name]
    signs = prbs.prbs7(BITS + shift, seed=0x5A)[shift:]
    amplitudes = [AMPLITUDES_MV[(k + shift) % len(AMPLITUDES_MV)] for k in range(BITS)]
    return signs, amplitudes


def step_edge(clock, cycle, crossing):
    """Nominal source time of the crossing of clock 'd' or 'e' after which a phase step starts."""
    if clock not in ("d", "e") or crossing not in ("rise", "fall"):
        raise ValueError(f"no phase step after the {crossing} of clock {clock}")
    return (cycle + CLOCK_OFFSETS[f"ck{clock}"] + (0.5 if crossing == "fall" else 0.0) - CLOCK_LEAD) * PERIOD


def advance(steps, clock, time):
    """How much earlier than nominal the edge of clock 'd' or 'e' due at nominal source time `time` comes."""
    return sum(shift for name, cycle, crossing, shift in steps
               if name == clock and step_edge(name, cycle, crossing) < time - 1e-12)


def phase_text(steps, clock):
    """Behavioural expression of the advance of one clock's source, in seconds.

    Each ramp starts SHIFT_DELAY after its crossing as the earlier steps have already moved it.
    """
    terms = ["0"]
    for name, cycle, crossing, shift in steps:
        if name == clock:
            edge = step_edge(name, cycle, crossing)
            start = edge - advance(steps, clock, edge) + SHIFT_DELAY
            phase = f"{np.pi / SHIFT_RAMP:.9e}*min(max(time-{start:.9e},0),{SHIFT_RAMP:.9e})"
            terms.append(f"{shift / 2:.4e}*(1-cos({phase}))")
    return "+".join(terms)


def clock_of(net):
    return net[2]


def nominal_fire(name, index):
    """Source time of the edge that fires bit `index` of a stream."""
    return (index + STREAMS[name][2] - CLOCK_LEAD) * PERIOD


def nominal_capture(name, index):
    """Source time of the retiming edge that takes bit `index` of a stream, a quarter period on at least."""
    fire = nominal_fire(name, index)
    offset = CLOCK_OFFSETS[STREAMS[name][1]] - CLOCK_LEAD
    cycle = np.floor((fire + PERIOD / 4) / PERIOD - offset + 1e-9) + 1
    return (cycle + offset) * PERIOD


def step_losses(name, index, steps=None):
    """Setup and hold that the phase steps take from bit `index` of a stream (negative is a gain).

    Setup is lost when the retiming edge has moved earlier than the firing edge, and hold when the
    firing edge has moved earlier than the retiming edge of the bit before.
    """
    steps = PHASE_STEPS if steps is None else steps
    sampler, retime, _ = STREAMS[name]
    fire = advance(steps, clock_of(sampler), nominal_fire(name, index))
    capture = advance(steps, clock_of(retime), nominal_capture(name, index))
    before = advance(steps, clock_of(retime), nominal_capture(name, index - 1))
    return capture - fire, fire - before


def firing_index(name, fire, steps=None):
    """Bit of a stream that a firing edge at `fire` takes, with the phase steps before it added back."""
    steps = PHASE_STEPS if steps is None else steps
    offset = STREAMS[name][2]
    index, shift = None, 0.0
    for _ in range(3):
        guess = int(np.floor((fire + shift - (offset - CLOCK_LEAD) * PERIOD - 140e-12) / PERIOD)) + 1
        if guess == index:
            break
        index = guess
        shift = advance(steps, clock_of(STREAMS[name][0]), nominal_fire(name, index))
    return index


def data_source(name, offset):
    """Differential PWL into one sampler. Bit k holds from the reset phase before its firing to the one after.

    The input moves with the phase steps of its sampler's clock, so that a step changes the timing
    behind the sampler and not the sampler's own decision.
    """
    signs, amplitudes = stream_bits(name)
    clock = clock_of(STREAMS[name][0])
    points_p, points_n = [(0.0, DATA_COMMON)], [(0.0, DATA_COMMON)]
    for k in range(BITS):
        volts = (1 if signs[k] else -1) * amplitudes[k] * 1e-3 / 2
        start = (k - 1 + offset - CLOCK_LEAD) * PERIOD + 125e-12
        start -= advance(PHASE_STEPS, clock, nominal_fire(name, k))
        if start < 0:
            start = 0.0
        points_p += [(start, points_p[-1][1]), (start + DATA_EDGE, DATA_COMMON + volts)]
        points_n += [(start, points_n[-1][1]), (start + DATA_EDGE, DATA_COMMON - volts)]
    lines = []
    for side, points in (("p", points_p), ("n", points_n)):
        text = " ".join(f"{time:.4e} {volts:.5f}" for time, volts in points[1:] if time > 0)
        lines.append(f"Vin_{name}{side} src_{name}{side} 0 PWL(0 {DATA_COMMON} {text})")
        lines.append(f"Rin_{name}{side} src_{name}{side} in_{name}{side} {DATA_OHMS}")
    return "\n".join(lines)


def deck(title):
    lines = [spice.preamble(title)]
    lines.append("Vdd vdd 0 {vdd}")

    # bias: 50 uA into four unit stacks
    lines.append("Ibias vdd vbn 50u")
    lines.append("Nref1 vbn vbn vref 0 nmos_lvt l=20n nfin=2 m=4")
    lines.append("Nref2 vref vbn 0 0 nmos_lvt l=20n nfin=2 m=4")
    lines.append("Cvbn vbn 0 20f")
    lines.append(".ic v(vbn)=0.42 v(vref)=0.1")

    # clock sources, 200 ohm a side, the edge clock 90 degrees behind, each with its phase steps
    for clock, phase in (("d", 360 * CLOCK_LEAD), ("e", 360 * CLOCK_LEAD - 90)):
        angle = f"{2 * np.pi * FREQUENCY:.9e}*(time+{phase_text(PHASE_STEPS, clock)})+{np.radians(phase):.9e}"
        lines.append(f"Bck{clock}p s{clock}p 0 V=0.5+{CLOCK_AMPLITUDE}*sin({angle})")
        lines.append(f"Bck{clock}n s{clock}n 0 V=0.5-{CLOCK_AMPLITUDE}*sin({angle})")
        lines.append(f"Rck{clock}p s{clock}p pi{clock}p {SOURCE_OHMS}")
        lines.append(f"Rck{clock}n s{clock}n pi{clock}n {SOURCE_OHMS}")
        lines.append(f"Xclkbuf_{clock} pi{clock}p pi{clock}n ck{clock} ck{clock}b ckx{clock} vdd 0 clkbuf")
    lines.append("Cckxe ckxe 0 1f")

    # samplers at trim code 32, each with its own input
    for name, (clock, _, offset) in STREAMS.items():
        lines.append(data_source(name, offset))
        lines.append(f"Xsampler_{name} in_{name}p in_{name}n {clock} out_{name} outb_{name} "
                     f"xp_{name} xn_{name} vdd 0 sampler")
        lines.append(f"Xtrim_{name} 0 0 0 0 0 vdd {clock} xp_{name} xn_{name} vbn vdd 0 trim_dac")
        lines.append(f"Coutb_{name} outb_{name} 0 0.5f")

    # divider and deserialisers as in the lane
    lines.append("Xdivider ckxd ck3g2 ck1g6 vdd 0 divider")
    lines.append("Cck1g6 ck1g6 0 2f")
    for name, (_, retime, _) in STREAMS.items():
        qs = " ".join(f"q_{name}{bit}" for bit in range(4))
        lines.append(f"Xdeser_{name} out_{name} {retime} ckd ckdb ck1g6 {qs} vdd 0 deser")
        lines += [f"Cq_{name}{bit} q_{name}{bit} 0 1f" for bit in range(4)]

    probes = ["ckd", "ckdb", "cke", "ckeb", "ck1g6"] + [f"out_{name}" for name in STREAMS]
    probes += [f"q_{name}{bit}" for name in STREAMS for bit in range(4)]
    probes += [f"xdeser_{name}.bit{bit}" for name in STREAMS for bit in range(4)]
    probes += [f"xdeser_{name}.wck" for name in STREAMS]
    vectors = " ".join(f"v({probe})" for probe in probes)
    for clock in ("d", "e"):
        for side in ("p", "n"):
            lines.append(f".ic v(pi{clock}{side})=0.5 v(s{clock}{side})=0.5 "
                         f"v(xclkbuf_{clock}.a{side})={{{TRIP}*vdd}}")
    lines.append(f".options chgtol={CHARGE_TOLERANCE:.0e}")
    lines.append(f".tran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e} uic")
    lines.append(".control\nrun\n"
                 f"wrdata retime.txt {vectors}\n.endc\n.end\n")
    return "\n".join(lines), probes


def both_edges(time, volts, level):
    rises = measure.crossings(time, volts, level, "rise")
    return np.sort(np.concatenate([rises, measure.crossings(time, volts, level, "fall")]))


def retime_window(fires, data_edges, clock_edges, period):
    """Smallest setup and hold over every data transition, and the count of transitions."""
    timed = retime_transitions(fires, data_edges, clock_edges, period)
    return min(setup for _, setup, _ in timed), min(hold for _, _, hold in timed), len(timed)


def retime_transitions(fires, data_edges, clock_edges, period):
    """Setup and hold of every data transition against the retiming clock, with its firing's position.

    Bit k fires at fires[k] and is retimed on the first clock edge at least a quarter period later.
    A transition inside (fires[k], fires[k+1]) belongs to bit k: its setup is taken against bit k's
    retiming edge and its hold against bit k-1's. A transition after its own retiming edge comes out
    as negative setup.
    """
    timed = []
    fires = np.asarray(fires)
    clock_edges = np.asarray(clock_edges)
    for k in range(1, len(fires) - 1):
        later = clock_edges[clock_edges > fires[k] + period / 4]
        earlier = clock_edges[clock_edges > fires[k - 1] + period / 4]
        if not len(later) or not len(earlier):
            continue
        inside = data_edges[(data_edges > fires[k]) & (data_edges < fires[k + 1])]
        if len(inside) > 1:
            raise ValueError(f"{len(inside)} data transitions after one firing at {fires[k]:.4e}")
        for edge in inside:
            timed.append((k, later[0] - edge, edge - earlier[0]))
    if not timed:
        raise ValueError("no data transition to time")
    return timed


def shortened(name, timed, indices, steps=None):
    """The setups and holds of retime_transitions that a phase step took time from, by firing position."""
    short = {"setup": [], "hold": []}
    for position, setup, hold in timed:
        setup_loss, hold_loss = step_losses(name, indices[position], steps)
        if setup_loss > CODE_STEP_SHIFT / 2:
            short["setup"].append((position, setup))
        if hold_loss > CODE_STEP_SHIFT / 2:
            short["hold"].append((position, hold))
    return short


def capture_window(capture_edges, data_edges):
    """Time from the last data transition before each capture edge, and to the first one after it."""
    setups, holds = [], []
    for edge in capture_edges:
        before = data_edges[data_edges < edge]
        after = data_edges[data_edges > edge]
        if len(before) and len(after):
            setups.append(edge - before[-1])
            holds.append(after[0] - edge)
    if not setups:
        raise ValueError("no capture edge with data on both sides")
    return min(setups), min(holds)


def duty(time, volts, level, start):
    rises = measure.crossings(time, volts, level, "rise")
    rises = rises[rises > start]
    if len(rises) < 5:
        raise ValueError("too few clock cycles for a duty cycle")
    falls = measure.crossings(time, volts, level, "fall")
    falls = falls[falls > rises[0]]
    count = min(len(rises) - 1, len(falls))
    periods = np.diff(rises)[:count]
    highs = falls[:count] - rises[:count]

    # cycles that a phase step shortened are left out
    steady = np.abs(periods - np.median(periods)) < 1e-12
    if np.count_nonzero(steady) < 4:
        raise ValueError("too few clock cycles for a duty cycle")
    return float(np.mean(highs[steady] / periods[steady]))


def word_errors(q_values, decided):
    """Compare each captured 16-bit word with the decided bits in WORD_ORDER.

    q_values[name] is an array (captures x 4) of q0..q3; decided[name] maps firing index to bit.
    The divider starts in any state, so the de index of q_de3 in the first capture is searched:
    the alignment with the lowest error rate over its complete words wins, and a later capture
    holds the de bit four firings on. A capture whose own best alignment is another one, with
    fewer errors, is a slip. Returns the bit errors at that alignment, the slips, and the count
    of words checked.
    """
    rows = len(q_values["de"])

    def wrong(row, index):
        count = 0
        for name, shift in WORD_ORDER.items():
            for bit in range(4):
                firing = index + shift - (3 - bit)
                if firing not in decided[name]:
                    return None
                count += int(q_values[name][row, bit] != decided[name][firing])
        return count

    candidates = range(min(decided["de"]) - 4 * rows, max(decided["de"]) + 1)
    best = None
    for first in candidates:
        counts = [wrong(row, first + 4 * row) for row in range(rows)]
        complete = [count for count in counts if count is not None]
        if not complete:
            continue
        key = (sum(complete) / len(complete), -len(complete))
        if best is None or key < best[0]:
            best = (key, counts)
    if best is None:
        return 0, 0, 0

    errors, slips, checked = 0, 0, 0
    _, counts = best
    for row, count in enumerate(counts):
        if count is None:
            continue
        checked += 1
        errors += count
        own = [wrong(row, index) for index in sorted(decided["de"])]
        if min((value for value in own if value is not None), default=count) < count:
            slips += 1
    return errors, slips, checked


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    folder = spice.run_folder("retime")
    text, probes = deck("retime: samplers into the deserialisers")
    spice.run(text, folder, "retime")
    time, values = spice.read_wrdata(folder / "retime.txt", len(probes))
    wave = {probe: values[:, column] for column, probe in enumerate(probes)}

    def logic(probe, when):
        return np.interp(when, time, wave[probe]) > level

    # decisions and retiming windows, stream by stream
    figures = {}
    decided = {}
    decision_errors = 0
    transitions = 0
    short_transitions = 0
    small_transitions = 0
    for name, (clock, retime, offset) in STREAMS.items():
        fires = measure.crossings(time, wave[clock], level, "rise")
        fires = fires[(fires > SETTLE) & (fires < STOP - PERIOD)]
        indices = [firing_index(name, fire) for fire in fires]
        signs, amplitudes = stream_bits(name)
        decided[name] = {}
        for fire, index in zip(fires, indices):
            if not 0 <= index < BITS:
                continue
            bit = int(logic(f"out_{name}", fire + 0.85 * PERIOD))
            decided[name][index] = bit
            if amplitudes[index] >= 10 and bit != signs[index]:
                decision_errors += 1
            if amplitudes[index] == 1 and decided[name].get(index - 1, bit) != bit:
                small_transitions += 1
        data_edges = both_edges(time, wave[f"out_{name}"], level)
        clock_edges = measure.crossings(time, wave[retime], level, "rise")
        timed = retime_transitions(fires, data_edges, clock_edges, PERIOD)
        figures[f"setup_{name}_ps"] = min(setup for _, setup, _ in timed) * 1e12
        figures[f"hold_{name}_ps"] = min(hold for _, _, hold in timed) * 1e12
        transitions += len(timed)

        # the same windows on the cycles that a phase step shortened
        short = shortened(name, timed, indices)
        short_transitions += len({position for position, _ in short["setup"] + short["hold"]})
        for kind, values in short.items():
            if not values:
                raise ValueError(f"stream {name}: no {kind} timed on a shortened cycle")
            figures[f"{kind}_short_{name}_ps"] = min(value for _, value in values) * 1e12
    figures["setup_min_ps"] = min(figures[f"setup_{name}_ps"] for name in STREAMS)
    figures["hold_min_ps"] = min(figures[f"hold_{name}_ps"] for name in STREAMS)
    figures["setup_short_min_ps"] = min(figures[f"setup_short_{name}_ps"] for name in STREAMS)
    figures["hold_short_min_ps"] = min(figures[f"hold_short_{name}_ps"] for name in STREAMS)

    # word flops: shift register against the delayed word clock inside each deserialiser
    setups, holds = [], []
    for name in STREAMS:
        edges = measure.crossings(time, wave[f"xdeser_{name}.wck"], level, "rise")
        edges = edges[edges > SETTLE + 2 * PERIOD]
        bit_edges = np.sort(np.concatenate([both_edges(time, wave[f"xdeser_{name}.bit{bit}"], level)
                                            for bit in range(4)]))
        setup, hold = capture_window(edges, bit_edges)
        setups.append(setup)
        holds.append(hold)
    figures["setup_word_ps"] = min(setups) * 1e12
    figures["hold_word_ps"] = min(holds) * 1e12

    # the 16 outputs at the logic's capture edge, in the fixed order
    captures = measure.crossings(time, wave["ck1g6"], level, "rise")
    captures = captures[captures > SETTLE + 4 * PERIOD]
    q_values = {name: np.array([[int(logic(f"q_{name}{bit}", when)) for bit in range(4)] for when in captures])
                for name in STREAMS}
    errors, slips, checked = word_errors(q_values, decided)
    if checked < 2:
        raise spice.SpiceError(f"{checked} complete words at ck1g6, too few to check the order")

    figures["word_bit_errors"] = errors
    figures["word_slips"] = slips
    figures["words_checked"] = checked
    figures["decision_errors"] = decision_errors
    figures["transitions_timed"] = transitions
    figures["transitions_shortened"] = short_transitions
    figures["transitions_1mv"] = small_transitions

    # The clock buffers take a few cycles to recover from a phase step, and the duty cycle over
    # the later unshortened cycles includes that, about 0.3 % low at ss.
    figures["duty_ckd_pct"] = duty(time, wave["ckd"], level, STOP / 2) * 100
    figures["duty_cke_pct"] = duty(time, wave["cke"], level, STOP / 2) * 100
    for key, value in figures.items():
        print(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"retime: {error}", file=sys.stderr)
        sys.exit(1)
