#!/usr/bin/env python3
# Sampler clock spacing with threshold mismatch on every interpolator and clock-buffer transistor

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import clock_spacing, front_end, mismatch, pi_phase, rtl, spice  # noqa: E402

SEEDS = 10
FIRST_SEED = 1

# Code 8 puts half the steering current on each pair, where the output phase leans hardest on the
# ratio of the two pairs' currents, so the cells' mismatch shows most there. Code 24 on the edge
# interpolator is the same point of the next quadrant.
CODE_D = 8
CODE_E = (CODE_D + 16) % 64

# From power-up the spacings settle with the buffer's bias loops, within about 0.0005 UI after 8
# cycles with nominal devices at tt, and then ripple by about +-0.0005 UI with a period of 8 cycles.
# At ss with mismatch some seeds still move by 0.002 UI a cycle after 10 cycles.
# The step stays at 2 ps because at 4 and 6 ps the run stopped with a time step too small on ibias.
STEP = 2e-12
SETTLE_CYCLES = 8
MEASURE_CYCLES = 2
PERIOD = pi_phase.PERIOD
CLOCKS = ("ckd", "ckdb", "cke", "ckeb")
INSTANCES = {"Xpi_d": ("pi", "d"), "Xpi_e": ("pi", "e"), "Xclkbuf_d": ("clkbuf", "d"), "Xclkbuf_e": ("clkbuf", "e")}
# the front end of rx_lane, replaced by a source on the sampler inputs
FRONT_END = ("Xterm", "Xctle", "Cw_vcm")


driven = front_end.driven


# deck-level copies of the cells, one for each instance, every transistor with its own draw

subckt_text = spice.subckt_text


def instance_cell(text, instance, cell, copy):
    """The instance line of `instance` pointed at copy instead of cell."""
    pattern = rf"^({instance}\s(?:[^\n$;]*?\s)?){cell}(?=(\s+\w+\s*=[^\n$;]*)?\s*([$;][^\n]*)?$)"
    text, count = re.subn(pattern, rf"\g<1>{copy}", text, count=1, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise spice.SpiceError(f"no instance {instance} of {cell}")
    return text


def with_mismatch(text, cell, copy, rng, params=None, children=()):
    """The cell renamed to copy, each transistor given delvtrand drawn from its own area, each
    instance in children (instance, cell, copy) pointed at its own copy. Returns the text and the
    draws as (device, sigma, shift)."""
    text = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {copy}", text, count=1, flags=re.IGNORECASE | re.MULTILINE)
    text = re.sub(rf"^\.ends\s+{cell}\b", f".ends {copy}", text, count=1, flags=re.IGNORECASE | re.MULTILINE)
    try:
        text, drawn = mismatch.draw(text, rng, params=params)
    except ValueError as error:
        raise spice.SpiceError(f"{cell}: {error}") from error
    for instance, child, child_copy in children:
        text = instance_cell(text, instance, child, child_copy)
    return text, drawn


def parameters(line):
    """Parameters written name=value on a subcircuit or instance line, as numbers."""
    line = re.split(r"[$;]", line, maxsplit=1)[0]
    return {name: float(value) for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line)}


def instance_parameters(text, instance, cell):
    """The cell's default parameters, overridden by those on the instance line of `instance`."""
    header = re.search(rf"^\.subckt\s+{cell}\b[^\n]*", text, re.IGNORECASE | re.MULTILINE)
    line = re.search(rf"^{instance}\s[^\n]*", text, re.MULTILINE)
    if header is None or line is None:
        raise spice.SpiceError(f"no {cell} or no instance {instance}")
    return {**parameters(header.group(0)), **parameters(line.group(0))}


def instances_of(text, cell):
    """Instance names of a subcircuit within a cell's text, in order."""
    return re.findall(rf"^(X\S+)\s[^\n$;]*\s{cell}(?:\s+\w+\s*=[^\n$;]*)?\s*(?:[$;].*)?$", text,
                      re.IGNORECASE | re.MULTILINE)


def seed_cells(netlist, seed):
    """Copies of pi (with its cells and flops) and clkbuf for each lane instance, and the draws
    (device, sigma, shift) of each copy."""
    rng = np.random.default_rng(seed)
    pi = subckt_text(netlist, "pi")
    parts, shifts = [], {}
    for instance, (cell, side) in INSTANCES.items():
        top = subckt_text(netlist, cell)
        children = []
        if cell == "pi":
            for child in ("pi_cell", "pi_dff"):
                names = instances_of(pi, child)
                if not names:
                    raise spice.SpiceError(f"pi holds no {child}")
                child_text = subckt_text(netlist, child)
                for name in names:
                    copy = f"{child}_{side}_{name[1:].lower()}"
                    params = instance_parameters(child_text + "\n" + pi, name, child)
                    text, drawn = with_mismatch(child_text, child, copy, rng, params)
                    parts.append(text)
                    shifts[f"{instance}.{name}"] = drawn
                    children.append((name, child, copy))
        text, drawn = with_mismatch(top, cell, f"{cell}_{side}", rng, children=children)
        parts.append(text)
        shifts[instance] = drawn
    return "\n".join(parts), shifts


def clock_lane(lane_text):
    """rx_lane without its termination and CTLE, the sampler inputs as ports in place of the pads,
    and the interpolators and buffers on this seed's copies."""
    text = subckt_text(lane_text, "rx_lane")
    text = re.sub(r"^\.subckt\s+rx_lane\s+pad_p\s+pad_n\s", ".subckt clock_lane samp_p samp_n ", text, count=1,
                  flags=re.MULTILINE)
    if not text.startswith(".subckt clock_lane"):
        raise spice.SpiceError("rx_lane does not begin with the pads")
    text = re.sub(r"^\.ends\s+rx_lane\b", ".ends clock_lane", text, count=1, flags=re.MULTILINE)
    for name in FRONT_END:
        text, count = re.subn(rf"^{name}\s[^\n]*\n", "", text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise spice.SpiceError(f"no {name} in rx_lane")
    for instance, (cell, side) in INSTANCES.items():
        text = instance_cell(text, instance, cell, f"{cell}_{side}")
    return text


# deck

def stimulus(table):
    """Supplies, bias reference, bench clocks, sampler inputs and the lane's static controls."""
    supply = f"PWL(0 0 {front_end.RAMP:g} {{vdd}})"
    trims = {stream: 32 for stream in front_end.STREAMS}
    return "\n".join([
        f"Vdd vdd 0 {supply}",
        f"Vbench vbench 0 {supply}",
        "Ibias vbench ibias 50u",
        # the bias reference of rx_term, which this deck leaves out
        "Nref1 ibias ibias ref_mid 0 nmos_lvt l=20n nfin=2 m=4 asej=0 psej=0 adej={2*fin_area} pdej={2*fin_perimeter}",
        "Nref2 ref_mid ibias 0 0 nmos_lvt l=20n nfin=2 m=4 asej={2*fin_area} psej={2*fin_perimeter} "
        "adej={2*fin_area} pdej={2*fin_perimeter}",
        "Cw_ref ref_mid 0 {0.15f*cscale*wire_scale}",
        pi_phase.bench_clocks().rstrip(),
        # held sampler inputs in place of the CTLE outputs
        "Vsamp_p samp_ps 0 0.51",
        "Rsamp_p samp_ps samp_p 50",
        "Vsamp_n samp_ns 0 0.49",
        "Rsamp_n samp_ns samp_n 50",
        driven(front_end.statics(0, 0, trims)),
        driven(front_end.levels("pi_d", table[CODE_D], 18)),
        driven(front_end.levels("pi_e", table[CODE_E], 18)),
    ])


def deck(preamble, cells, lane_text, table, name, stop):
    bus = front_end.bus
    outputs = " ".join(f"q_{stream}{index}" for stream in front_end.STREAMS for index in range(4))
    vectors = " ".join(f"v(xclock.{clock})" for clock in CLOCKS)
    return preamble + cells + "\n" + lane_text + "\n" + "\n".join([
        stimulus(table),
        "Xclock samp_p samp_n ck_i ck_q ck_ib ck_qb ibias vdd",
        f"+ {bus('pi_d', 18)}",
        f"+ {bus('pi_e', 18)}",
        "+ boost0 boost1 boost2 cal",
        f"+ {bus('trim_de', 6)} {bus('trim_do', 6)} {bus('trim_ee', 6)} {bus('trim_eo', 6)} {bus('trim_ctle', 6)}",
        f"+ {outputs} ck1g6 vdd 0 clock_lane",
        # the logic's inputs, as in the lane bench
        *[f"Cload_{net} {net} 0 {{1f*cscale}}" for net in outputs.split() + ["ck1g6"]],
        front_end.OPTIONS,
        f".tran {STEP:g} {stop:.6e} 0 {STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        "run",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def run_seed(folder, preamble, netlist, lane_text, table, seed, vdd):
    """Spacing errors of one seed over the cycles after settling, and the shifts drawn."""
    cells, shifts = seed_cells(netlist, seed)
    settle = SETTLE_CYCLES * PERIOD
    stop = settle + (MEASURE_CYCLES + 0.5) * PERIOD
    name = f"seed{seed}"
    spice.run(deck(preamble, cells, clock_lane(lane_text), table, name, stop), folder, name)
    names = [f"v(xclock.{clock})" for clock in CLOCKS]
    time, columns = spice.read_vectors(folder / f"{name}.txt", names)
    waves = {clock: columns[f"v(xclock.{clock})"] for clock in CLOCKS}
    return clock_spacing.clock_errors(time, waves, vdd / 2, settle), shifts


def main():
    folder = spice.run_folder("clock_mismatch")
    preamble = spice.preamble("* clock path with threshold mismatch, one seed")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lane_text = (spice.ROOT / "circuits/rx_lane.sp").read_text()
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    table = rtl.pi_table()

    print(f"# code_d {CODE_D}, code_e {CODE_E}, delvtrand on every transistor of both interpolators and both "
          f"clock buffers (schematic)")
    print(f"# sigma {mismatch.ANCHOR_SIGMA * 1e3:.0f} mV x sqrt({mismatch.ANCHOR_FINS}/N) for a device of N = nfin x m, "
          "one draw a device line, no input-transistor floor in the clock path")
    per_seed = []
    for seed in range(FIRST_SEED, FIRST_SEED + SEEDS):
        errors, shifts = run_seed(folder, preamble, netlist, lane_text, table, seed, vdd)
        per_seed.append(errors)
        count = sum(len(values) for values in shifts.values())
        print(f"# seed {seed}: even-odd data {errors['even_odd_data']:+.4f} UI, edge {errors['even_odd_edge']:+.4f} UI; "
              f"data-edge even {errors['data_edge_even']:+.4f} UI, odd {errors['data_edge_odd']:+.4f} UI "
              f"({count} transistors drawn, schematic)")

    print("# each figure is the three-sigma bound |mean| + 3 x sample standard deviation over the seeds, "
          "worst of its two clock pairs (schematic)")
    for group, names in clock_spacing.GROUPS.items():
        name, result = clock_spacing.worst(per_seed, names)
        print(f"# {group}: worst pair {name}")
        print(f"{group}_error_ui = {result['bound']:.4f}")
        print(f"{group}_mean_ui = {result['mean']:+.4f}")
        print(f"{group}_sigma_ui = {result['sigma']:.4f}")
    print(f"seeds = {SEEDS}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, RuntimeError, ValueError, KeyError) as error:
        print(f"clock_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
