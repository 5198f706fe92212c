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


def changed_lines(before, after):
    return [bit for bit in range(18) if ((before ^ after) >> bit) & 1]


def skew_groups(lines):
    """Split the lines that change into two groups (a lone line is moved early and late in turn)."""
    half = len(lines) // 2
    return lines[:half], lines[half:]


def schedule(words, settle=16):
    """Control changes: walks between the cases, then each case both ways at 16 phases of the cycle."""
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
    return events, time + 2 * PERIOD


def control_text(words, events):
    """Behavioural sources for every line, each change carrying its own skew.

    The edges are raised cosines of pi_phase.EDGE, which cross half the supply where the PWL ramps
    did, and set no breakpoints (see pi_phase.smooth_levels).
    """
    vdd = pi_phase.supply_voltage()
    points = {bit: [(0.0, (words[TRANSITIONS[0][0]] >> bit) & 1)] for bit in range(18)}
    for time, code, skew in events:
        for bit in range(18):
            value = (words[code] >> bit) & 1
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
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        print(f"pi_glitch: {error}", file=sys.stderr)
        sys.exit(1)
