"""Bench pi_glitch: skewed control steps at the quadrant boundaries, runt pulses and divider slips."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flexreach import measure, pi_phase, rtl, spice  # noqa: E402

PERIOD = pi_phase.PERIOD
SKEW = 10e-12
TRANSITIONS = [(63, 0), (7, 8), (15, 16), (31, 32)]
PHASES = 16
WALK_CODES = 4
# After 8 cycles the ck delay lies within 0.3 ps of its settled value (pi bench, tt).
SETTLE = 8

# spread-spectrum loads through each quadrant boundary
BOUNDARIES = (32, 48, 0, 16)
LOADS = (2, 3, 4)
HALF_WORD = 4 * PERIOD
# Each case starts 5/16 of a cycle later than a whole number of cycles after the one before,
# so the 24 cases visit every sixteenth of the cycle at least once.
CASE_PHASE = 5 / 16


def changed_lines(before, after):
    return [bit for bit in range(18) if ((before ^ after) >> bit) & 1]


def word_of(words, state):
    """Control word of a code, or of a (lines, signs) pair: the steering lines of one code under
    the signs of another, as the lines stand while a boundary waits for its sign."""
    if isinstance(state, tuple):
        lines, signs = state
        return (words[lines] & 0xFFFF) | (words[signs] & 0x30000)
    return words[state]


def boundary_case(words, boundary, load, upward):
    """One multi-code pass through a quadrant boundary, as the logic loads it.

    The steering lines of the step onto the boundary change together while the signs stay, the
    sign of the idle pair follows half a word later, and the next word steps on. Returns the
    first code and the states (step on, sign, step off).
    """
    direction = 1 if upward else -1
    start = (boundary - direction * load) % 64
    end = (boundary + direction * load) % 64
    states = [(boundary, start), (boundary, end), end]
    if bin((words[start] ^ words[end]) & 0x30000).count("1") != 1:
        raise ValueError(f"codes {start} and {end} differ in other than one sign")
    return start, states


def quadrant_walk(code, target):
    """Codes of a walk up to WALK_CODES a step that stays inside one quadrant."""
    distance = (target - code + 32) % 64 - 32
    if code // 16 != target // 16 or code % 16 == 0 or target % 16 == 0:
        raise ValueError(f"walk {code} to {target} leaves its quadrant")
    codes = []
    while code != target:
        step = max(-WALK_CODES, min(WALK_CODES, distance))
        code += step
        distance -= step
        codes.append(code)
    return codes


def boundary_schedule(words, code, time):
    """Multi-code loads of 2, 3 and 4 codes up to and away from every boundary, both ways.

    The first turn takes each boundary up and down at 2 and 3 codes and up at 4, and leaves
    above it, and the second turn comes back down at 4 codes, so no walk crosses a boundary.
    """
    passes = []
    for boundary in BOUNDARIES:
        for load in LOADS:
            passes.append((boundary, load, True))
            if load != LOADS[-1]:
                passes.append((boundary, load, False))
    passes += [(boundary, LOADS[-1], False) for boundary in reversed(BOUNDARIES)]

    events = []
    loads = 0
    for index, (boundary, load, upward) in enumerate(passes):
        start, states = boundary_case(words, boundary, load, upward)
        for step in quadrant_walk(code, start):
            events.append((time, step, {}))
            time += PERIOD
        lead = SKEW if index % 2 == 0 else -SKEW
        before = word_of(words, start)
        moments = (time, time + HALF_WORD, time + HALF_WORD + PERIOD)
        for moment, state, sign in zip(moments, states, (lead, 0.0, -lead)):
            after = word_of(words, state)
            skew = {}
            if sign:
                early, late = skew_groups(changed_lines(before, after))
                skew = {bit: -sign for bit in early}
                skew.update({bit: sign for bit in late})
                loads += 1
            events.append((moment, state, skew))
            before = after
        code = states[-1]
        time = moments[-1] + PERIOD + CASE_PHASE * PERIOD
    return events, time, loads, len(passes)


def skew_groups(lines):
    """Split the lines that change into two groups (a lone line is moved early and late in turn)."""
    half = len(lines) // 2
    return lines[:half], lines[half:]


def schedule(words, settle=16):
    """Control changes: walks between the cases, then each single-code case both ways at 16
    phases of the cycle, then the multi-code loads through every boundary."""
    spacing = PERIOD + PERIOD / PHASES
    events = []
    time = settle * PERIOD
    code = TRANSITIONS[0][0]
    for before, after in TRANSITIONS:
        # walk a few codes a cycle to the case, so that no jump is taken as a glitch
        while code != before:
            distance = (before - code) % 64
            code = (code + min(distance, WALK_CODES)) % 64
            events.append((time, code, {}))
            time += PERIOD
        early, late = skew_groups(changed_lines(words[before], words[after]))
        for index in range(PHASES):
            target = after if index % 2 == 0 else before
            lead = SKEW if index % 4 < 2 else -SKEW
            skew = {bit: -lead for bit in early}
            skew.update({bit: lead for bit in late})
            events.append((time, target, skew))
            code = target
            time += spacing
    multi, time, _, _ = boundary_schedule(words, code, time)
    return events + multi, time + 2 * PERIOD


def multi_code_loads(words, events):
    """Skewed events that move two steering lines or more at once."""
    count = 0
    before = words[TRANSITIONS[0][0]]
    for _, state, skew in events:
        after = word_of(words, state)
        if skew and bin((before ^ after) & 0xFFFF).count("1") > 1:
            count += 1
        before = after
    return count


def control_text(words, events):
    """Behavioural sources for every line, each change carrying its own skew.

    The edges are raised cosines of pi_phase.EDGE, which cross half the supply where the PWL ramps
    did, and set no breakpoints (see pi_phase.smooth_levels).
    """
    vdd = pi_phase.supply_voltage()
    points = {bit: [(0.0, (words[TRANSITIONS[0][0]] >> bit) & 1)] for bit in range(18)}
    for time, code, skew in events:
        for bit in range(18):
            value = (word_of(words, code) >> bit) & 1
            if value != points[bit][-1][1]:
                start = time + skew.get(bit, 0.0)
                points[bit] += [(start, points[bit][-1][1]), (start + pi_phase.EDGE, value)]
    lines = ["* control lines, skewed"]
    for bit in range(18):
        lines.append(f"Bc{bit} c{bit} 0 V={pi_phase.smooth_levels([(t, v * vdd) for t, v in points[bit]])}")
    return "\n".join(lines) + "\n"


def pulse_widths(time, value, level):
    """Widths of every complete high and low pulse."""
    rising = measure.crossings(time, value, level, "rise")
    falling = measure.crossings(time, value, level, "fall")
    edges = np.sort(np.concatenate([rising, falling]))
    if len(edges) < 3:
        raise ValueError("fewer than three edges")
    return np.diff(edges)


def slips(divided, clock, ratio):
    """Periods of the divided clock that do not hold exactly ratio rising edges of the clock."""
    if len(divided) < 3:
        raise ValueError("the divided clock has fewer than three edges")
    counts = np.array([np.count_nonzero((clock > start) & (clock <= end))
                       for start, end in zip(divided[:-1], divided[1:])])
    return int(np.count_nonzero(counts != ratio))


def main():
    words = rtl.pi_table()
    folder = spice.run_folder("pi_glitch")
    events, stop = schedule(words, SETTLE)
    chain, outputs = pi_phase.edge_chain(divider=True)
    divided = [name for name in outputs if name.endswith("ck1g6")]
    if not divided:
        raise RuntimeError("the divider has no ck1g6 output")
    start = SETTLE * PERIOD - PERIOD / 2
    deck = (spice.preamble("* pi glitch", ()) + pi_phase.supplies() + pi_phase.bench_clocks()
            + pi_phase.bias() + control_text(words, events) + chain
            + "* run\n" + pi_phase.OPTIONS
            + f".tran {pi_phase.STEP:g} {stop:.4e} 0 {pi_phase.STEP:g} uic\n"
            ".control\nset wr_singlescale\nrun\n"
            f"wrdata glitch.txt v(ck) v(pi_p)-v(pi_n) v({divided[0]})\n"
            ".endc\n.end\n")
    spice.run(deck, folder, "pi_glitch")
    time, data = pi_phase.read_columns(folder / "glitch.txt", 3)
    keep = time >= start
    time, data = time[keep], data[keep]
    vdd = pi_phase.supply_voltage()
    widths = np.concatenate([pulse_widths(time, data[:, 0], vdd / 2),
                             pulse_widths(time, data[:, 1], 0.0)])
    edges = measure.crossings(time, data[:, 2], vdd / 2, "rise")
    clock = measure.crossings(time, data[:, 0], vdd / 2, "rise")
    print(f"# {len(events)} control changes, {len(edges)} ck1g6 edges")
    print(f"min_pulse_ps = {np.min(widths) * 1e12:.3f}")
    print(f"divider_slips = {slips(edges, clock, 4)}")
    print(f"multi_code_loads = {multi_code_loads(words, events)}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        print(f"pi_glitch: {error}", file=sys.stderr)
        sys.exit(1)
