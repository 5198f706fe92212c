#!/usr/bin/env python3
# Transistor lane: characterise at the corner, choose the codes, carry PRBS7 over the trace

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import lane, measure, pi_phase, prbs, rtl, sampler_timing, spice  # noqa: E402

UI = lane.UI
EDGE = 15e-12
RAMP = 200e-12
START = 1.5e-9
# trapezoidal integration stalls on the bias node at clock edges
OPTIONS = ".options method=gear"
TRIM = 32
BOOST = {"long": 6, "short": 0}
PATTERN = prbs.prbs7(127)

# run lengths in bits
CHARACTERISE_BITS = 127 + 32
SETTLE_BITS = 32
COMPARE_WORDS = 32
TAIL_BITS = 16

STREAMS = lane.STREAMS
CODE_STRIDE = 4
STEP = 2e-12


def bus(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def levels(prefix, word, count):
    """DC sources holding a control word on nets prefix0..prefix(count-1)."""
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{(word >> bit) & 1}}}" for bit in range(count))


def far_end(channel, bits):
    """PRBS far end, 50 ohm a side, the channel and the board's AC coupling to the pads."""
    # start from the pattern's mean, so the coupling capacitors' operating point carries no offset
    high = [(0.0, 0.0)] + prbs.pwl_points(bits, UI, EDGE, 0.3, -0.3, START)
    low = [(time, -volts) for time, volts in high]
    return "\n".join([
        prbs.pwl_source("farp", "fp", "0", high),
        prbs.pwl_source("farn", "fn", "0", low),
        "Rfarp fp fp1 50",
        "Rfarn fn fn1 50",
        f"Xchannel fp1 fn1 chp chn channel_{channel}",
        "Cacp chp pad_p 100n",
        "Cacn chn pad_n 100n",
    ])


def buffer_clocks():
    """Sines standing in for the interpolators' outputs: 0.45 V common mode, 0.2 Vpp a side, 200 ohm."""
    lines = []
    for name, phase in (("pid_p", 0), ("pid_n", 180), ("pie_p", -90), ("pie_n", 90)):
        lines.append(f"V{name} {name}_src 0 SIN(0.45 0.1 6.4G 0 0 {phase})")
        lines.append(f"R{name} {name}_src {name} 200")
    return "\n".join(lines)


def supplies(vcm, vcm_node):
    """Lane supply apart from the bench's, so that its energy is the lane's alone.

    The self-biased clock buffer inputs leave the operating point without a solution, so the run
    starts powered down (uic) and the supplies ramp up. The pads and vcm start at vcm, as they would
    after the board's coupling capacitors have charged.
    """
    ramp = f"PWL(0 0 {RAMP:g} {{vdd}})"
    return "\n".join([
        f"Vdd vdd 0 {ramp}",
        f"Vbench vbench 0 {ramp}",
        "Ibias vbench ibias 50u",
        f".ic v(pad_p)={vcm:.4f} v(pad_n)={vcm:.4f} v({vcm_node})={vcm:.4f}",
    ])


def common_mode(folder):
    """The termination's vcm at this corner, from an operating point of rx_term alone."""
    deck = spice.preamble("* termination common mode") + "\n".join([
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 50u",
        "Xterm pad_p pad_n vcm ibias vdd 0 rx_term",
        ".control",
        "op",
        "let common = v(vcm)",
        "print common",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.measures(spice.run(deck, folder, "common_mode"), ["common"])["common"]


def statics(boost, cal):
    lines = [levels("boost", boost, 3), f"Vcal cal 0 {{vdd*{cal}}}"]
    for stream in STREAMS:
        lines.append(levels(f"trim_{stream}", TRIM, 6))
    return "\n".join(lines)


def characterise_eye(channel, folder, vcm):
    """Eye at the sampler input, the front end loaded by the samplers and their retiming flip-flops.

    The clock buffers are driven at the interpolators' output level from 200 ohm. The interpolators
    themselves would double the cost of this run and play no part in the eye.
    """
    bits = prbs.prbs7(CHARACTERISE_BITS)
    stop = START + len(bits) * UI
    # Each sampler output carries the deserialiser's retiming flip-flop, the only part of it that
    # loads the sampler. The rest of the deserialiser and the divider add nothing to the eye.
    back = []
    for stream, clock, retime in (("de", "ckd", "ckdb"), ("do", "ckdb", "ckd"), ("ee", "cke", "ckd"), ("eo", "ckeb", "ckdb")):
        back.append(f"Xs{stream} samp_p samp_n {clock} o{stream} ob{stream} x{stream}p x{stream}n vdd 0 sampler")
        back.append(f"Xt{stream} {bus(f'trim_{stream}', 6)} {clock} x{stream}p x{stream}n ibias vdd 0 trim_dac")
        back.append(f"Xr{stream} o{stream} {retime} r{stream} vdd 0 deser_rise")
        back += [f"Cw{net} {net} 0 {{1f*cscale*wire_scale}}" for net in (f"o{stream}", f"ob{stream}", f"r{stream}")]
    deck = spice.preamble("* lane characterisation: eye at the sampler input",
                          ["circuits/ctle.sp", f"channels/{channel}.sp"])
    deck += "\n".join([
        supplies(vcm, "vcm"), buffer_clocks(), far_end(channel, bits), statics(BOOST[channel], 0),
        "Xterm pad_p pad_n vcm ibias vdd 0 rx_term",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal ibias vdd 0 ctle",
        "Xckd pid_p pid_n ckd ckdb ckdx vdd 0 clkbuf",
        "Xcke pie_p pie_n cke ckeb ckex vdd 0 clkbuf",
        *back,
        # the lane's estimated routes
        *[f"Cw{net} {net} 0 {{2f*cscale*wire_scale}}" for net in ("samp_p", "samp_n", "ckd", "ckdb", "cke", "ckeb")],
        *[f"Cw{net} {net} 0 {{1f*cscale*wire_scale}}" for net in ("vcm", "ckdx", "ckex")],
        OPTIONS,
        f".tran {STEP:g} {stop:.4e} 0 {STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(samp_p) v(samp_n)",
        "run",
        "wrdata eye.txt v(samp_p) v(samp_n)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, "characterise")
    time, columns = spice.read_vectors(folder / "eye.txt", ["v(samp_p)", "v(samp_n)"])
    skip = START + 30 * UI
    return measure.eye(time, columns["v(samp_p)"] - columns["v(samp_n)"], UI, PATTERN, skip)


def code_delays(table):
    """Clock buffer delay after ck_i for every code, from a sweep of every fourth code.

    The interpolator bench holds its INL to a few degrees, so a straight line between measured
    codes four apart is within a fraction of a picosecond, at a quarter of the cost of a full sweep.
    """
    measured = list(range(0, 64, CODE_STRIDE))
    preamble = spice.preamble("* decision instant against code")
    delays = pi_phase.sweep(spice.run_folder("pi_phase"), preamble, table, measured=measured).delays
    return lane.interpolate_delays(measured, delays)


def lane_deck(channel, bits, code_d, code_e, table, stop, vcm):
    outputs = " ".join(f"q_{stream}{index}" for stream in STREAMS for index in range(4))
    saved = " ".join(f"v({name})" for name in outputs.split())
    return spice.preamble("* transistor lane: PRBS7 over the trace",
                          ["circuits/ctle.sp", "circuits/rx_lane.sp", f"channels/{channel}.sp"]) + "\n".join([
        supplies(vcm, "xlane.vcm"), pi_phase.bench_clocks(), far_end(channel, bits), statics(BOOST[channel], 0),
        levels("pi_d", table[code_d], 18),
        levels("pi_e", table[code_e], 18),
        "Xlane pad_p pad_n ck_i ck_q ck_ib ck_qb ibias",
        f"+ {bus('pi_d', 18)}",
        f"+ {bus('pi_e', 18)}",
        "+ boost0 boost1 boost2 cal",
        f"+ {bus('trim_de', 6)} {bus('trim_do', 6)} {bus('trim_ee', 6)} {bus('trim_eo', 6)}",
        f"+ {outputs} ck1g6 vdd 0 rx_lane",
        # the logic's inputs
        *[f"Cload_{name} {name} 0 {{1f*cscale}}" for name in outputs.split() + ["ck1g6"]],
        OPTIONS,
        f".tran {STEP:g} {stop:.4e} 0 {STEP:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ck1g6) {saved} v(xlane.samp_p) v(xlane.samp_n) i(vdd)",
        "run",
        f"wrdata lane.txt v(ck1g6) {saved} v(xlane.samp_p) v(xlane.samp_n) i(vdd)",
        ".endc",
        ".end",
    ]) + "\n"


def recover(time, columns, vdd, settle):
    """Data and edge bits in time order from the 16 outputs, captured on ck1g6's rising edges."""
    names = [f"v(q_{stream}{index})" for stream in STREAMS for index in range(4)]
    lines = np.column_stack([columns[name] for name in names])
    keep = time >= settle
    words = measure.sample_bus(time[keep], columns["v(ck1g6)"][keep], lines[keep], vdd / 2, "rise")
    if len(words) < COMPARE_WORDS + 1:
        raise RuntimeError(f"only {len(words)} words after settling")
    return lane.unpack_words(words[:COMPARE_WORDS])


def main():
    channel = os.environ.get("CHANNEL", "long")
    if channel not in BOOST:
        raise SystemExit(f"CHANNEL must be one of {', '.join(BOOST)}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = rtl.pi_table()

    # eye centre at the sampler input
    vcm = common_mode(spice.run_folder("common_mode"))
    front = characterise_eye(channel, spice.run_folder("characterise"), vcm)
    centre = front["centre"]

    # decision instant of each code: clock buffer crossing plus the sampler's own offset
    crossing = code_delays(table)
    aperture = sampler_timing.decision_offset(spice.run_folder("aperture"))
    decision = crossing + aperture
    code_d, code_e, miss_d, miss_e = lane.choose_codes(decision, centre)
    print(f"# eye centre {centre * 1e12:.1f} ps modulo one UI, from a front-end run of {CHARACTERISE_BITS} bits")
    print(f"# sampler decision {aperture * 1e12:.1f} ps after its clock; code {code_d} places data "
          f"{miss_d * 1e12:.1f} ps from the centre, and code {code_e} places edge {miss_e * 1e12:+.1f} ps "
          f"from half a UI after data")
    print(f"code_d = {code_d}")
    print(f"code_e = {code_e}")
    print(f"eye_centre_ps = {centre * 1e12:.2f}")
    print(f"decision_offset_ps = {aperture * 1e12:.2f}")

    # the lane
    bits = prbs.prbs7(SETTLE_BITS + 8 * COMPARE_WORDS + TAIL_BITS)
    stop = START + len(bits) * UI
    folder = spice.run_folder("lane")
    spice.run(lane_deck(channel, bits, code_d, code_e, table, stop, vcm), folder, "lane")
    names = ["v(ck1g6)", "v(xlane.samp_p)", "v(xlane.samp_n)", "i(vdd)"]
    names += [f"v(q_{stream}{index})" for stream in STREAMS for index in range(4)]
    time, columns = spice.read_vectors(folder / "lane.txt", names)
    settle = START + SETTLE_BITS * UI
    data, edges = recover(time, columns, vdd, settle)
    result = measure.compare_bits(data, PATTERN)
    checked = measure.check_edges(data, edges)

    window = time >= settle
    eye = measure.eye(time[window], (columns["v(xlane.samp_p)"] - columns["v(xlane.samp_n)"])[window],
                      UI, PATTERN, settle)
    energy = measure.energy_per_bit(time[window], -columns["i(vdd)"][window], vdd,
                                    (time[window][-1] - time[window][0]) / UI)
    outputs = np.column_stack([columns[f"v(q_{stream}{index})"] for stream in STREAMS for index in range(4)])
    delays = measure.launch_delays(time[window], columns["v(ck1g6)"][window], outputs[window], vdd / 2, "fall")

    print(f"errors = {result['errors']}")
    print(f"bits_compared = {result['bits_compared']}")
    print(f"edge_errors = {checked['edge_errors']}")
    print(f"edges_checked = {checked['edges_checked']}")
    print(f"eye_height_mv = {eye['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['width']:.4f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"q_delay_min_ps = {delays['min'] * 1e12:.2f}")
    print(f"q_delay_max_ps = {delays['max'] * 1e12:.2f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
