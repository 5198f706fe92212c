#!/usr/bin/env python3
# Sampler offset before and after trim over fixed mismatch seeds, CTLE input shorted by cal

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import front_end, sampler_timing, spice  # noqa: E402

SEEDS = 20
FIRST_SEED = 1
SIGMA = 8e-3
PERIOD = sampler_timing.PERIOD
BOOST = 6
STREAMS = ("de", "do", "ee", "eo")

# every stream takes one decision a cycle on its own clock edge, data and edge samplers on the
# same clock: the offset does not depend on where in the cycle a sampler fires
CLOCKS = {"de": "ck", "do": "ckb", "ee": "ck", "eo": "ckb"}
HALF = {"de": 0.0, "do": 0.5, "ee": 0.0, "eo": 0.5}

# The first decision a cycle after power-up read the same offsets and codes as two cycles (seeds 1
# to 3 at tt), so one cycle of start serves.
START = 1
# The window before trim reaches twice the trim range, so that an offset beyond the trim is
# measured and printed rather than lost at the window's edge.
BEFORE = (48e-3, 8)      # first step and decisions, window +-96 mV, code 32
TRIM_STEPS = 6
# A sampler beyond the trim range keeps up to the trim range's shortfall after trim (about 8 mV
# at ss for the worst seed), so the window after trim reaches the 12 mV row and past it.
AFTER = (8e-3, 6)        # window +-16 mV at the trimmed code, resolved to 0.25 mV
TRIM_RANGE = 48e-3
GAP = 0

# Against 1 ps, a 2 ps step moved the offset before trim by under 0.01 mV and the residual after
# trim by up to 1 mV, except for one search in eight that ended a code lower and read 3.5 mV more
# (seeds 6 and 9, tt). It halves the run. At 4 ps the run stops with a time step too small on vbn.
STEP = 2e-12

ACC_FARADS = 1e-12
UPDATE_DELAY = 55e-12
UPDATE_WIDTH = 20e-12

# The trim DAC's auxiliary pair and the sampler's latch add to the offset that the trim must cover.
INPUT_DEVICES = {"sampler": ("Ninp", "Ninn", "Nra", "Nrb", "Npra", "Nprb"), "ctle_stage": ("Nip", "Nin"),
                 "trim_dac": ("Nan", "Nap")}


# deck-level copies of the cells, one for each instance, with delvtrand on the drawn devices

subckt_text = spice.subckt_text


def with_mismatch(text, cell, copy, shifts):
    """The cell renamed to copy, each input device given its delvtrand (volts)."""
    if len(shifts) != len(INPUT_DEVICES[cell]):
        raise spice.SpiceError(f"{len(shifts)} shifts for the {len(INPUT_DEVICES[cell])} devices of {cell}")
    text = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {copy}", text, count=1, flags=re.IGNORECASE | re.MULTILINE)
    for device, shift in zip(INPUT_DEVICES[cell], shifts):
        pattern = rf"^({device}\s[^\n$;]*?)(\s*[$;].*)?$"
        text, count = re.subn(pattern, lambda m: f"{m.group(1)} delvtrand={shift:.6e}{m.group(2) or ''}",
                              text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise spice.SpiceError(f"no input device {device} in {cell}")
    return text


def mismatch(seed):
    """Threshold shifts in volts: two for each CTLE stage, six for each sampler (input pair, then
    latch) and two for each trim DAC.

    The input pairs take the first draws of the seed, so they keep the values that they had before
    the latch and the auxiliary pair were drawn.
    """
    rng = np.random.default_rng(seed)
    pairs = rng.normal(0.0, SIGMA, size=(2 + len(STREAMS), 2))
    latches = rng.normal(0.0, SIGMA, size=(len(STREAMS), 4))
    auxiliary = rng.normal(0.0, SIGMA, size=(len(STREAMS), 2))
    shifts = {"stage1": pairs[0], "stage2": pairs[1]}
    for k, stream in enumerate(STREAMS):
        shifts[stream] = np.concatenate([pairs[2 + k], latches[k]])
        shifts[f"trim_{stream}"] = auxiliary[k]
    return shifts


def cells_for_seed(netlist, ctle, shifts):
    stage = subckt_text(netlist, "ctle_stage")
    sampler = subckt_text(netlist, "sampler")
    lines = [with_mismatch(stage, "ctle_stage", f"ctle_stage_{name}", shifts[name]) for name in ("stage1", "stage2")]
    trim = subckt_text(netlist, "trim_dac")
    lines += [with_mismatch(sampler, "sampler", f"sampler_{stream}", shifts[stream]) for stream in STREAMS]
    lines += [with_mismatch(trim, "trim_dac", f"trim_dac_{stream}", shifts[f"trim_{stream}"]) for stream in STREAMS]
    ctle_copy = re.sub(r"^\.subckt\s+ctle\s", ".subckt ctle_seed ", ctle, count=1, flags=re.MULTILINE)
    for name in ("stage1", "stage2"):
        ctle_copy, count = re.subn(rf"^(Xstage{name[-1]}\s.*\s)ctle_stage\s*$", rf"\1ctle_stage_{name}",
                                   ctle_copy, count=1, flags=re.MULTILINE)
        if count != 1:
            raise spice.SpiceError(f"no {name} in ctle.sp")
    lines.append(ctle_copy)
    return "\n".join(lines)


# search schedule

def pwl(points):
    return sampler_timing.pwl(points)


def pulses(edges, charges):
    """Update pulses into the accumulators, one after each decision edge."""
    return sampler_timing.smooth_pulses(edges, charges, UPDATE_DELAY, UPDATE_WIDTH)


def schedule(phase):
    """Decision edges of each phase of the search for a stream whose clock rises at phase."""
    cycle = START
    plan = {}
    for name, count in (("before", BEFORE[1]), ("trim", TRIM_STEPS), ("after", AFTER[1])):
        plan[name] = [phase + (cycle + k) * PERIOD for k in range(count)]
        cycle += count + GAP
    plan["stop"] = phase + cycle * PERIOD
    return plan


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
    code_charges = [ACC_FARADS * 2.0 ** (4 - k) for k in range(TRIM_STEPS - 1)]
    last_charges = [ACC_FARADS * 0.5]

    # clear the voltage accumulator between the before and trim phases, hold it at zero during trim
    clear_start = before_edges[-1] + UPDATE_DELAY + UPDATE_WIDTH + 5e-12
    clear_stop = after_edges[0] - PERIOD / 2
    decision = f"sgn(v(outp_{s})-v(outn_{s}))"
    return "\n".join([
        f"Bvmag_{s} vmag_{s} 0 V={pulses(voltage_edges, volt_charges)}",
        f"Bcmag_{s} cmag_{s} 0 V={pulses(trim_edges[:-1], code_charges)}",
        f"Blast_{s} last_{s} 0 V={pulses(trim_edges[-1:], last_charges)}",
        f"Vclear_{s} clear_{s} 0 {pwl([(0, 0), (clear_start, 0), (clear_start + 2e-12, 1), (clear_stop, 1), (clear_stop + 2e-12, 0)])}",
        f"Cacc_{s} acc_{s} 0 {ACC_FARADS:g}",
        f"Bacc_{s} 0 acc_{s} I=-v(vmag_{s})*{decision} - v(clear_{s})*v(acc_{s})*0.1",
        f"Ccode_{s} code_{s} 0 {ACC_FARADS:g}",
        f"Bcode_{s} 0 code_{s} I=v(cmag_{s})*{decision} + v(last_{s})*({decision}-1)",
        f".ic v(code_{s})=32 v(acc_{s})=0",
        # the six trim lines, from the rounded code, with 5 ps edges
        *[f"Bt{bit}_{s} tsrc{bit}_{s} 0 V=v(vdd)*(floor((floor(v(code_{s})+0.5))/{2 ** bit})"
          f"-2*floor((floor(v(code_{s})+0.5))/{2 ** (bit + 1)}))" for bit in range(6)],
        *[f"Rt{bit}_{s} tsrc{bit}_{s} t{bit}_{s} 1k" for bit in range(6)],
        *[f"Ct{bit}_{s} t{bit}_{s} 0 3f" for bit in range(6)],
        # series injection between the CTLE outputs and this sampler
        f"Binp_{s} inp_{s} samp_p V=v(acc_{s})/2",
        f"Binn_{s} inn_{s} samp_n V=-v(acc_{s})/2",
        f"Xs_{s} inp_{s} inn_{s} {CLOCKS[s]} outp_{s} outn_{s} xp_{s} xn_{s} vdd 0 sampler_{s}",
        f"Xt_{s} t0_{s} t1_{s} t2_{s} t3_{s} t4_{s} t5_{s} {CLOCKS[s]} xp_{s} xn_{s} vbn vdd 0 trim_dac_{s}",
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


def front_end(vcm):
    """Bias reference and vcm from rx_term, the CTLE with cal high at the long boost, the clock."""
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
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5 vbn vdd 0 ctle_seed",
        front_end.levels("trim_ctle", front_end.CTLE_TRIM_ZERO, 6),
        f".ic v(vcm)={vcm:.4f} v(pad_p)={vcm:.4f} v(pad_n)={vcm:.4f} v(vbn)=0.42",
        clock(),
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


def run_seed(folder, header, cells, ctle, seed, phase, vcm):
    shifts = mismatch(seed)
    text = header + cells_for_seed(cells, ctle, shifts) + "\n" + front_end(vcm) + "\n"
    plans = {stream: schedule(phase + HALF[stream] * PERIOD) for stream in STREAMS}
    text += "\n".join(stream_search(stream, plans[stream]) for stream in STREAMS) + "\n"
    stop = max(plan["stop"] for plan in plans.values())
    vectors = [f"v(acc_{s})" for s in STREAMS] + [f"v(code_{s})" for s in STREAMS]
    text += "\n".join([
        f".tran 0.5p {stop:.6e} 0 {STEP:g} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata seed{seed}.txt " + " ".join(vectors), ".endc", ".end",
    ]) + "\n"
    name = f"seed{seed}"
    spice.run(text, folder, name)
    time, columns = spice.read_vectors(folder / f"{name}.txt", vectors)
    results = {}
    for s in STREAMS:
        plan = plans[s]
        settle = UPDATE_DELAY + UPDATE_WIDTH + 5e-12
        before = float(np.interp(plan["before"][-1] + settle, time, columns[f"v(acc_{s})"]))
        after = float(np.interp(plan["after"][-1] + settle, time, columns[f"v(acc_{s})"]))
        code = float(np.interp(plan["trim"][-1] + settle, time, columns[f"v(code_{s})"]))
        check_window(before, BEFORE, f"seed {seed} {s}: offset before trim")
        beyond = " beyond the trim range" if abs(before) > TRIM_RANGE else ""
        check_window(after, AFTER, f"seed {seed} {s}: offset after trim (code {code:.0f}, offset before trim "
                                   f"{before * 1e3:.2f} mV{beyond})")
        if abs(code - round(code)) > 0.1 or not 0 <= round(code) <= 63:
            raise spice.SpiceError(f"seed {seed} {s}: trim search ended at code {code:.3f}")
        results[s] = (before, int(round(code)), after)
    return results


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
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    cells = Path(netlist_path).read_text()
    ctle = subckt_text((spice.ROOT / "circuits/ctle.sp").read_text(), "ctle")
    helpers = (spice.ROOT / "circuits/ctle.sp").read_text().replace(ctle, "")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    vcm = vdd * 33 / 48
    phase = clock_phase(folder, preamble)

    header = "* offset bench, one seed\n" + "\n".join(header_lines[1:]) + "\n" + helpers + "\n"
    befores, afters, codes = [], [], []
    for seed in range(FIRST_SEED, FIRST_SEED + SEEDS):
        results = run_seed(folder, header, cells, ctle, seed, phase, vcm)
        for stream, (before, code, after) in results.items():
            print(f"# seed {seed} {stream}: before {before * 1e3:7.2f} mV, code {code:2d}, after {after * 1e3:6.2f} mV")
            if abs(before) > TRIM_RANGE:
                print(f"# seed {seed} {stream}: offset before trim lies beyond the +-{TRIM_RANGE * 1e3:.0f} mV "
                      f"trim range, so calibration would raise its flag")
            befores.append(before)
            afters.append(after)
            codes.append(code)

    wrong = trim_direction(befores, codes)
    positive = sum(1 for value in befores if value > 3e-3)
    negative = sum(1 for value in befores if value < -3e-3)
    print(f"# offsets beyond +3 mV: {positive}, beyond -3 mV: {negative}, trim moved the wrong way: {wrong}")
    if wrong or not positive or not negative:
        raise spice.SpiceError("the trim search did not move the code against the offset of each sign")
    print(f"seeds = {SEEDS}")
    print(f"samplers = {len(befores)}")
    print(f"before_trim_mv = {max(abs(value) for value in befores) * 1e3:.2f}")
    print(f"after_trim_mv = {max(abs(value) for value in afters) * 1e3:.2f}")
    print(f"trim_direction_errors = {wrong}")
    print(f"beyond_trim_range = {sum(1 for value in befores if abs(value) > TRIM_RANGE)}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
