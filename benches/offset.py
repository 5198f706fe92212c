#!/usr/bin/env python3
# Sampler offset before and after trim over fixed area-scaled mismatch seeds, CTLE input shorted by cal

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import front_end, mismatch, sampler_timing, spice  # noqa: E402

SEEDS = 20
FIRST_SEED = 1
PERIOD = sampler_timing.PERIOD
BOOST = 6
STREAMS = ("de", "do", "ee", "eo")
BITS = 6

# every stream takes one decision a cycle on its own clock edge, data and edge samplers on the
# same clock: the offset does not depend on where in the cycle a sampler fires
CLOCKS = {"de": "ck", "do": "ckb", "ee": "ck", "eo": "ckb"}
HALF = {"de": 0.0, "do": 0.5, "ee": 0.0, "eo": 0.5}

# input transistors keep at least the specification's 8 mV whatever their fins
INPUTS = {"ctle_stage": ("Nip", "Nin"), "sampler": ("Ninp", "Ninn")}

# The first decision a cycle after power-up read the same offsets and codes as two cycles (seeds 1
# to 3 at tt), so one cycle of start serves.
START = 1

# CTLE trim search on the majority of the four samplers, which fire half a cycle apart. An update
# follows the later pair's decision and ends 3 ps before the earlier pair fires again, so that
# decision is left out and a step takes one and a half cycles.
CTLE_STEPS = BITS
CTLE_CYCLES = 1.5 * CTLE_STEPS
# A 2-2 tie holds the code. Settling on a tie leaves the code between the middle two samplers,
# where a tie broken by one sampler left that sampler at zero and spread the other three further.

# The window before trim reaches twice the trim range, so that an offset beyond the trim is
# measured and printed rather than lost at the window's edge.
BEFORE = (48e-3, 7)      # first step and decisions, window +-95 mV, code 32, 0.75 mV resolution
TRIM_STEPS = BITS
# A sampler beyond the trim range keeps up to the trim range's shortfall after trim, so the
# window after trim reaches the 12 mV row and past it.
AFTER = (8e-3, 5)        # window +-15 mV at the trimmed code, resolved to 0.5 mV

# Against 1 ps, a 2 ps step moved the offset before trim by under 0.01 mV and the residual after
# trim by up to 1 mV, except for one search in eight that ended a code lower and read 3.5 mV more
# (seeds 6 and 9, tt). It halves the run. At 4 ps the run stops with a time step too small on vbn.
STEP = 2e-12

ACC_FARADS = 1e-12
UPDATE_DELAY = 55e-12
UPDATE_WIDTH = 20e-12
SETTLE = UPDATE_DELAY + UPDATE_WIDTH + 5e-12

# nominal sampler's thresholds at the ends of the trim and at code 32
RANGE_CODES = (0, 32, 63)
NOMINAL_STEP = 1.5e-3
RANGE_SEARCH = (12e-3, 9)


# deck-level copies of the cells, one for each instance, with delvtrand on every transistor

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*\n", re.IGNORECASE | re.MULTILINE | re.DOTALL)
INSTANCE = re.compile(r"^(X\S*\s[^\n$;]*?)(\s*[$;].*)?$", re.IGNORECASE | re.MULTILINE)


def library(*texts):
    """Subcircuit texts by lower-case name, from netlists; a name defined twice fails."""
    cells = {}
    for text in texts:
        for match in SUBCKT.finditer(text):
            name = match.group(1).lower()
            if name in cells:
                raise spice.SpiceError(f"subcircuit {name} is defined twice")
            cells[name] = match.group(0)
    return cells


def instance_copies(cells, cell, copy, rng):
    """Text of cell renamed to copy, every transistor drawn, and a drawn copy of every subcircuit
    that it instantiates, named copy_instance. Returns the texts, innermost first, and the draws
    as (path, device, sigma, shift).

    Every instance gets its own draw, so a cell used twice spreads as two devices do.
    """
    key = cell.lower()
    if key not in cells:
        raise spice.SpiceError(f"no subcircuit {cell}")
    text = re.sub(rf"^\.subckt\s+{re.escape(cell)}\b", f".subckt {copy}", cells[key], count=1,
                  flags=re.IGNORECASE | re.MULTILINE)
    draws = []
    if mismatch.DEVICE.search(text):
        try:
            text, drawn = mismatch.draw(text, rng, inputs=INPUTS.get(key, ()))
        except ValueError as error:
            raise spice.SpiceError(f"{cell}: {error}") from error
        draws += [(copy, *item) for item in drawn]
    elif key in INPUTS:
        raise spice.SpiceError(f"{cell} holds no transistor")

    texts = []

    def renamed(match):
        body, comment = match.group(1), match.group(2) or ""
        tokens = body.split()
        names = [token for token in tokens[1:] if "=" not in token]
        target = names[-1].lower() if names else ""
        if target not in cells:
            raise spice.SpiceError(f"{copy}: {tokens[0]} instantiates {target or 'nothing'}, which is not in the cells")
        inner = f"{copy}_{tokens[0].lower()}"
        inner_texts, inner_draws = instance_copies(cells, target, inner, rng)
        texts.extend(inner_texts)
        draws.extend(inner_draws)
        index = tokens.index(names[-1], 1)
        tokens[index] = inner
        return " ".join(tokens) + comment

    text = INSTANCE.sub(renamed, text)
    texts.append(text)
    return texts, draws


def undrawn(text):
    """Transistor lines of text without a delvtrand."""
    return [match.group(1) for match in mismatch.DEVICE.finditer(text) if not mismatch.DELVTRAND.search(match.group(2))]


def cells_for_seed(cells, seed):
    """Drawn copies of the CTLE, the four samplers and the four trim DACs for one seed, and the draws."""
    rng = np.random.default_rng(seed)
    texts, draws = instance_copies(cells, "ctle", "ctle_seed", rng)
    for stream in STREAMS:
        for cell in ("sampler", "trim_dac"):
            more, drawn = instance_copies(cells, cell, f"{cell}_{stream}", rng)
            texts += more
            draws += drawn
    text = "\n".join(texts)
    missing = undrawn(text)
    if missing:
        raise spice.SpiceError(f"seed {seed}: no mismatch on {', '.join(missing[:5])}")
    return text, draws


# search schedule

def pulses(edges, charges):
    """Update pulses into the accumulators, one after each decision edge."""
    return sampler_timing.smooth_pulses(edges, charges, UPDATE_DELAY, UPDATE_WIDTH)


def ctle_schedule(phase):
    """Update times of the CTLE search (each after the later of its two decisions) and the
    decision edges of every stream that each step reads."""
    updates, reads = [], []
    first = phase + START * PERIOD
    for step in range(CTLE_STEPS):
        edge = first + 1.5 * step * PERIOD
        updates.append(edge + PERIOD / 2)
        reads.append((edge, edge + PERIOD / 2))
    return updates, reads


def schedule(phase):
    """Decision edges of each phase of the sampler's own searches for a stream whose clock rises at phase."""
    cycle = START + math.ceil(CTLE_CYCLES)
    plan = {}
    for name, count in (("before", BEFORE[1]), ("trim", TRIM_STEPS), ("after", AFTER[1])):
        plan[name] = [phase + (cycle + k) * PERIOD for k in range(count)]
        cycle += count
    plan["stop"] = phase + cycle * PERIOD
    return plan


def decision(stream):
    return f"sgn(v(outp_{stream})-v(outn_{stream}))"


def majority():
    """Sign of the four decisions' sum, zero on a tie."""
    return f"sgn({'+'.join(decision(stream) for stream in STREAMS)})"


def trim_lines(code, prefix):
    """Six trim lines prefix0..prefix5 from the rounded code on net code, with 5 ps edges."""
    lines = []
    for bit in range(BITS):
        lines += [
            f"B{prefix}src{bit} {prefix}src{bit} 0 V=v(vdd)*(floor((floor(v({code})+0.5))/{2 ** bit})"
            f"-2*floor((floor(v({code})+0.5))/{2 ** (bit + 1)}))",
            f"R{prefix}{bit} {prefix}src{bit} {prefix}{bit} 1k",
            f"C{prefix}{bit} {prefix}{bit} 0 3f",
        ]
    return lines


def ctle_search(phase):
    """Accumulator of the CTLE trim code, moved against the majority of the four decisions.

    A majority of ones means the CTLE output sits above the samplers' thresholds, so the code,
    which moves the output up, comes down. The last step takes the code below on a majority of
    ones and holds it otherwise.
    """
    updates, _ = ctle_schedule(phase)
    charges = [ACC_FARADS * 2.0 ** (BITS - 2 - k) for k in range(CTLE_STEPS - 1)]
    vote = majority()
    return "\n".join([
        f"Bcmag_ctle cmag_ctle 0 V={pulses(updates[:-1], charges)}",
        f"Blast_ctle last_ctle 0 V={pulses(updates[-1:], [ACC_FARADS * 0.5])}",
        f"Ccode_ctle code_ctle 0 {ACC_FARADS:g}",
        f"Bcode_ctle 0 code_ctle I=-v(cmag_ctle)*{vote} - v(last_ctle)*({vote}+abs({vote}))",
        f".ic v(code_ctle)={front_end.CTLE_TRIM_ZERO}",
        *trim_lines("code_ctle", "trim_ctle"),
    ])


def stream_search(stream, plan):
    """Accumulators and switches of one stream's search.

    acc_S is the voltage added in series at the sampler input (moved against the decision),
    code_S the trim code as volts (moved with the decision, then rounded into the six lines).
    """
    s = stream
    before_edges, trim_edges, after_edges = plan["before"], plan["trim"], plan["after"]
    voltage_edges = before_edges + after_edges
    voltage_steps = [BEFORE[0] / 2 ** k for k in range(BEFORE[1])] + [AFTER[0] / 2 ** k for k in range(AFTER[1])]
    volt_charges = [ACC_FARADS * step for step in voltage_steps]
    code_charges = [ACC_FARADS * 2.0 ** (BITS - 2 - k) for k in range(TRIM_STEPS - 1)]
    last_charges = [ACC_FARADS * 0.5]

    # clear the voltage accumulator between the before and trim phases, hold it at zero during trim
    clear_start = before_edges[-1] + SETTLE
    clear_stop = after_edges[0] - PERIOD / 2
    vote = decision(s)
    return "\n".join([
        f"Bvmag_{s} vmag_{s} 0 V={pulses(voltage_edges, volt_charges)}",
        f"Bcmag_{s} cmag_{s} 0 V={pulses(trim_edges[:-1], code_charges)}",
        f"Blast_{s} last_{s} 0 V={pulses(trim_edges[-1:], last_charges)}",
        f"Vclear_{s} clear_{s} 0 {sampler_timing.pwl([(0, 0), (clear_start, 0), (clear_start + 2e-12, 1), (clear_stop, 1), (clear_stop + 2e-12, 0)])}",
        f"Cacc_{s} acc_{s} 0 {ACC_FARADS:g}",
        f"Bacc_{s} 0 acc_{s} I=-v(vmag_{s})*{vote} - v(clear_{s})*v(acc_{s})*0.1",
        f"Ccode_{s} code_{s} 0 {ACC_FARADS:g}",
        f"Bcode_{s} 0 code_{s} I=v(cmag_{s})*{vote} + v(last_{s})*({vote}-1)",
        f".ic v(code_{s})=32 v(acc_{s})=0",
        *trim_lines(f"code_{s}", f"t_{s}_"),
        # series injection between the CTLE outputs and this sampler
        f"Binp_{s} inp_{s} samp_p V=v(acc_{s})/2",
        f"Binn_{s} inn_{s} samp_n V=-v(acc_{s})/2",
        f"Xs_{s} inp_{s} inn_{s} {CLOCKS[s]} outp_{s} outn_{s} xp_{s} xn_{s} vdd 0 sampler_{s}",
        f"Xt_{s} {' '.join(f't_{s}_{bit}' for bit in range(BITS))} {CLOCKS[s]} xp_{s} xn_{s} vbn vdd 0 trim_dac_{s}",
        f"Cwp_{s} outp_{s} 0 {{0.15f*cscale*wire_scale}}",
        f"Cwn_{s} outn_{s} 0 {{0.15f*cscale*wire_scale}}",
    ])


def clock():
    """6.4 GHz sine through 50 ohm into an inverter chain that gives ck and ckb.

    The bench uses this chain and not clkbuf: clkbuf starts from initial conditions and needs
    four cycles to settle, which cost a fifth of the run, and the offset does not depend on the
    clock's edge.
    """
    return "\n".join([
        f"Vclock clock_source 0 SIN({{vdd/2}} 0.2 {1 / PERIOD:.6g} 0 0 -90)",
        "Rclock clock_source clock_in 50",
        "Nck1 ck1 clock_in 0 0 nmos_lvt l=20n nfin=2",
        "Npck1 ck1 clock_in vdd vdd pmos_lvt l=20n nfin=2",
        "Nck2 ck2 ck1 0 0 nmos_lvt l=20n nfin=4",
        "Npck2 ck2 ck1 vdd vdd pmos_lvt l=20n nfin=4",
        "Nck3 ckb ck2 0 0 nmos_lvt l=20n nfin=12",
        "Npck3 ckb ck2 vdd vdd pmos_lvt l=20n nfin=12",
        "Nck4 ck3 ck1 0 0 nmos_lvt l=20n nfin=4",
        "Npck4 ck3 ck1 vdd vdd pmos_lvt l=20n nfin=4",
        "Nck5 ck4 ck3 0 0 nmos_lvt l=20n nfin=8",
        "Npck5 ck4 ck3 vdd vdd pmos_lvt l=20n nfin=8",
        "Nck6 ck ck4 0 0 nmos_lvt l=20n nfin=12",
        "Npck6 ck ck4 vdd vdd pmos_lvt l=20n nfin=12",
        *[f"Cw_{net} {net} 0 {{0.15f*cscale*wire_scale}}" for net in ("ck1", "ck2", "ck3", "ck4", "ck", "ckb")],
    ])


def front_end_deck(vcm):
    """Bias reference and vcm from rx_term, the drawn CTLE with cal high at the long boost, the clock."""
    boost = [f"{{vdd*{(BOOST >> bit) & 1}}}" for bit in range(3)]
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Ibias vbench vbn 50u",
        "Xterm pad_p pad_n vcm vbn vdd vdd 0 rx_term",
        "Rpad_p pad_p vcm_bench 50",
        "Rpad_n pad_n vcm_bench 50",
        f"Vpad vcm_bench 0 {vcm:.4f}",
        f"Vboost0 boost0 0 {boost[0]}",
        f"Vboost1 boost1 0 {boost[1]}",
        f"Vboost2 boost2 0 {boost[2]}",
        "Vcal cal 0 {vdd}",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal "
        f"{front_end.bus('trim_ctle', BITS)} vbn vdd 0 ctle_seed",
        f".ic v(vcm)={vcm:.4f} v(pad_p)={vcm:.4f} v(pad_n)={vcm:.4f} v(vbn)=0.42",
        clock(),
    ])


def nominal_drive():
    """One undrawn sampler and trim DAC on ck of the bench's own clock, for the trim range."""
    return "\n".join([
        "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Ibias vbench vbn 50u", ".ic v(vbn)=0.42",
        "Nref1 vbn vbn vref 0 nmos_lvt l=20n nfin=2 m=4", "Nref2 vref vbn 0 0 nmos_lvt l=20n nfin=2 m=4",
        clock(),
        "Xsampler inp inn ck outp outn xp xn vdd 0 sampler",
        "Xtrim t0 t1 t2 t3 t4 t5 ck xp xn vbn vdd 0 trim_dac",
        "Cwire_p outp 0 {0.15f*cscale*wire_scale}",
        "Cwire_n outn 0 {0.15f*cscale*wire_scale}",
    ])


def clock_phase(folder, preamble):
    """Rising edge of ck within the period, with the four samplers and their DACs as its load."""
    lines = ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Ibias vbench vbn 50u", ".ic v(vbn)=0.42",
             "Nref1 vbn vbn vref 0 nmos_lvt l=20n nfin=2 m=4", "Nref2 vref vbn 0 0 nmos_lvt l=20n nfin=2 m=4",
             clock()]
    for stream in STREAMS:
        lines += [
            f"Xs_{stream} inp inn {CLOCKS[stream]} outp_{stream} outn_{stream} xp_{stream} xn_{stream} vdd 0 sampler",
            f"Xt_{stream} t0 t1 t2 t3 t4 t5 {CLOCKS[stream]} xp_{stream} xn_{stream} vbn vdd 0 trim_dac",
        ]
    # The phase only places the updates 55 ps after each edge, so a coarse run serves.
    return sampler_timing.clock_edges(folder, preamble, "\n".join(lines), reference="ck", cycles=4, step=STEP)


def trim_reach(folder, preamble):
    """Offsets before trim that the trim reaches at each end, from a nominal sampler's thresholds
    at codes 0, 32 and 63: (code 32 less code 63, code 32 less code 0).

    A higher code raises the threshold, so an offset o is trimmed by the code whose shift is -o.
    """
    drive = nominal_drive()
    phase = sampler_timing.clock_edges(folder, preamble, drive, reference="ck", cycles=4, step=STEP)
    thresholds = sampler_timing.threshold_sweep(folder, preamble, drive, phase, RANGE_CODES, NOMINAL_STEP,
                                                first=RANGE_SEARCH, later=RANGE_SEARCH, name="reach")
    return reach_from_thresholds(dict(zip(RANGE_CODES, thresholds)))


def reach_from_thresholds(thresholds):
    """(low, high) ends of the offset that the trim covers, from thresholds at codes 0, 32 and 63."""
    values = [thresholds.get(code) for code in RANGE_CODES]
    if any(value is None or not math.isfinite(value) for value in values):
        raise ValueError(f"need finite thresholds at codes {RANGE_CODES}, got {thresholds}")
    bottom, middle, top = values
    if not bottom < middle < top:
        raise ValueError(f"thresholds at codes {RANGE_CODES} do not rise: {[f'{v * 1e3:.2f}' for v in values]} mV")
    return middle - top, middle - bottom


def beyond_fraction(mean, sigma, low, high):
    """Percentage of a Gaussian of this mean and sigma that lies below low or above high."""
    values = [mean, sigma, low, high]
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise ValueError(f"mean, sigma and range must be finite numbers, got {values}")
    if sigma <= 0:
        raise ValueError(f"sigma {sigma} is not positive")
    if not low < high:
        raise ValueError(f"range {low} to {high} is empty")
    below = 0.5 * math.erfc((mean - low) / (sigma * math.sqrt(2)))
    above = 0.5 * math.erfc((high - mean) / (sigma * math.sqrt(2)))
    return 100 * (below + above)


def spread(values):
    """Mean and sample sigma of the offsets; fewer than two, or a value that is not finite, fails."""
    array = np.asarray(values, float)
    if array.ndim != 1 or len(array) < 2 or not np.isfinite(array).all():
        raise ValueError(f"need two or more finite offsets, got {values!r}")
    return float(array.mean()), float(array.std(ddof=1))


def run_seed(folder, header, cells, seed, phase, vcm):
    drawn, _ = cells_for_seed(cells, seed)
    text = header + drawn + "\n" + front_end_deck(vcm) + "\n" + ctle_search(phase) + "\n"
    plans = {stream: schedule(phase + HALF[stream] * PERIOD) for stream in STREAMS}
    text += "\n".join(stream_search(stream, plans[stream]) for stream in STREAMS) + "\n"
    stop = max(plan["stop"] for plan in plans.values())
    vectors = [f"v(acc_{s})" for s in STREAMS] + [f"v(code_{s})" for s in STREAMS] + ["v(code_ctle)"]
    text += "\n".join([
        f".tran 0.5p {stop:.6e} 0 {STEP:g} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata seed{seed}.txt " + " ".join(vectors), ".endc", ".end",
    ]) + "\n"
    name = f"seed{seed}"
    spice.run(text, folder, name)
    time, columns = spice.read_vectors(folder / f"{name}.txt", vectors)
    updates, _ = ctle_schedule(phase)
    ctle_code = float(np.interp(updates[-1] + SETTLE, time, columns["v(code_ctle)"]))
    check_code(ctle_code, f"seed {seed}: CTLE trim search")
    results = {}
    for s in STREAMS:
        plan = plans[s]
        before = float(np.interp(plan["before"][-1] + SETTLE, time, columns[f"v(acc_{s})"]))
        after = float(np.interp(plan["after"][-1] + SETTLE, time, columns[f"v(acc_{s})"]))
        code = float(np.interp(plan["trim"][-1] + SETTLE, time, columns[f"v(code_{s})"]))
        check_window(before, BEFORE, f"seed {seed} {s}: offset before trim")
        check_window(after, AFTER, f"seed {seed} {s}: offset after trim (code {code:.0f}, offset before trim "
                                   f"{before * 1e3:.2f} mV)")
        check_code(code, f"seed {seed} {s}: trim search")
        results[s] = (before, int(round(code)), after)
    return int(round(ctle_code)), results


def check_code(code, what):
    if abs(code - round(code)) > 0.1 or not 0 <= round(code) < 2 ** BITS:
        raise spice.SpiceError(f"{what} ended at code {code:.3f}")


def check_window(value, search, what):
    first, steps = search
    if abs(value) >= 2 * first - 1.5 * first / 2 ** (steps - 1):
        raise spice.SpiceError(f"{what} lies outside the search window of +-{2 * first * 1e3:.0f} mV")


def trim_direction(befores, codes):
    """Offsets of each sign must have moved the code the right way: down for a positive offset.

    A positive offset (the sampler needs a positive input to decide 1) means the sampler decides
    0 at zero input, so the search lowers the threshold and ends below code 32. Returns the count
    of samples with a clear sign (beyond 3 mV) that went the wrong way.
    """
    wrong = 0
    for before, code in zip(befores, codes):
        if before > 3e-3 and code >= 32:
            wrong += 1
        if before < -3e-3 and code < 32:
            wrong += 1
    return wrong


def main():
    folder = spice.run_folder("offset")
    preamble = spice.preamble("* offset bench, clock phase")
    header_lines = preamble.splitlines()
    cells = library(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), (spice.ROOT / "circuits/ctle.sp").read_text())
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    vcm = vdd * 33 / 48
    phase = clock_phase(folder, preamble)
    low, high = trim_reach(folder, preamble)
    print(f"# trim reaches offsets from {low * 1e3:.2f} to {high * 1e3:.2f} mV (nominal sampler)")

    header = "* offset bench, one seed\n" + "\n".join(header_lines[1:]) + "\n"
    befores, afters, codes, ctle_codes = [], [], [], []
    for seed in range(FIRST_SEED, FIRST_SEED + SEEDS):
        ctle_code, results = run_seed(folder, header, cells, seed, phase, vcm)
        ctle_codes.append(ctle_code)
        print(f"# seed {seed}: CTLE trim code {ctle_code}")
        for stream, (before, code, after) in results.items():
            beyond = " (beyond the trim)" if not low <= before <= high else ""
            print(f"# seed {seed} {stream}: before {before * 1e3:7.2f} mV, code {code:2d}, after {after * 1e3:6.2f} mV{beyond}")
            befores.append(before)
            afters.append(after)
            codes.append(code)

    wrong = trim_direction(befores, codes)
    positive = sum(1 for value in befores if value > 3e-3)
    negative = sum(1 for value in befores if value < -3e-3)
    print(f"# offsets beyond +3 mV: {positive}, beyond -3 mV: {negative}, trim moved the wrong way: {wrong}")
    if wrong or not positive or not negative:
        raise spice.SpiceError("the trim search did not move the code against the offset of each sign")
    mean, sigma = spread(befores)
    print(f"# CTLE trim codes: {' '.join(str(code) for code in ctle_codes)}")
    print(f"seeds = {SEEDS}")
    print(f"samplers = {len(befores)}")
    print(f"before_trim_mv = {max(abs(value) for value in befores) * 1e3:.2f}")
    print(f"mean_before_trim_mv = {mean * 1e3:.2f}")
    print(f"sigma_before_trim_mv = {sigma * 1e3:.2f}")
    print(f"trim_low_mv = {low * 1e3:.2f}")
    print(f"trim_high_mv = {high * 1e3:.2f}")
    print(f"beyond_trim_pct = {beyond_fraction(mean, sigma, low, high):.4f}")
    print(f"beyond_trim_range = {sum(1 for value in befores if not low <= value <= high)}")
    print(f"after_trim_mv = {max(abs(value) for value in afters) * 1e3:.2f}")
    print(f"trim_direction_errors = {wrong}")
    print(f"ctle_code_min = {min(ctle_codes)}")
    print(f"ctle_code_max = {max(ctle_codes)}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
