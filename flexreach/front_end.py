"""Deck pieces of the lane and its characterisation: far end, supplies, clocks, static controls, loads."""

import re

from flexreach import lane, prbs, spice

UI = lane.UI
STREAMS = lane.STREAMS
EDGE = 15e-12
RAMP = 200e-12
START = 1.5e-9
STEP = 2e-12
# trapezoidal integration stalls on the bias node at clock edges
OPTIONS = ".options method=gear"
# offset-binary CTLE offset trim, zero at the middle code
CTLE_TRIM_ZERO = 32


def bus(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def levels(prefix, word, count):
    """DC sources holding a control word on nets prefix0..prefix(count-1)."""
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{(word >> bit) & 1}}}" for bit in range(count))


def far_end(channel, first, bits, coupling="100n", ui=UI, start=START):
    """PRBS7 far end from t = 0, 600 mVppd from 50 ohm a side, the trace and the board's AC coupling.

    Bit k starts at start + k * ui. Bit `first` starts with an edge from 0 V, and the coupling
    capacitors start uncharged (uic). The pattern's mean is near 0 V, so they stay near their
    settled state, as on a running link.
    """
    begin = start + first * ui
    if begin < EDGE / 2:
        raise ValueError("the first bit's edge would start before t = 0")
    level = 0.3 if bits[0] else -0.3
    high = [(0.0, 0.0), (begin - EDGE / 2, 0.0), (begin + EDGE / 2, level)]
    high += prbs.pwl_points(bits, ui, EDGE, 0.3, -0.3, begin)[1:]
    low = [(time, -volts) for time, volts in high]
    return "\n".join([
        prbs.pwl_source("farp", "fp", "0", high).rstrip(),
        prbs.pwl_source("farn", "fn", "0", low).rstrip(),
        *board("fp", "fn", channel, coupling),
    ])


def board(source_p, source_n, channel, coupling="100n"):
    """50 ohm a side behind the far end's two sources, the trace, and the coupling capacitors to the pads."""
    return [
        f"Rfarp {source_p} {source_p}1 50",
        f"Rfarn {source_n} {source_n}1 50",
        f"Xchannel {source_p}1 {source_n}1 chp chn channel_{channel}",
        f"Cacp chp pad_p {coupling}",
        f"Cacn chn pad_n {coupling}",
    ]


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
        "Xterm pad_p pad_n vcm ibias vdd vdd 0 rx_term",
        ".control",
        "op",
        "let common = v(vcm)",
        "print common",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.measures(spice.run(deck, folder, "common_mode"), ["common"])["common"]


def statics(boost, cal, trims, ctle_trim=CTLE_TRIM_ZERO):
    """Boost, cal, the four sampler trim words and the CTLE trim as DC levels; trims maps each stream to its code."""
    lines = [levels("boost", boost, 3), f"Vcal cal 0 {{vdd*{cal}}}", levels("trim_ctle", ctle_trim, 6)]
    for stream in STREAMS:
        lines.append(levels(f"trim_{stream}", trims[stream], 6))
    return "\n".join(lines)


def sampler_loads():
    """The four samplers with their trim DACs and retiming flip-flops, and the lane's route loads.

    Each sampler output carries the deserialiser's retiming flip-flop, the only part of it that
    loads the sampler. The rest of the deserialiser and the divider add nothing to the eye.
    """
    lines = []
    for stream, clock, retime in (("de", "ckd", "ckdb"), ("do", "ckdb", "ckd"), ("ee", "cke", "ckd"), ("eo", "ckeb", "ckdb")):
        lines.append(f"Xs{stream} samp_p samp_n {clock} o{stream} ob{stream} x{stream}p x{stream}n vdd 0 sampler")
        lines.append(f"Xt{stream} {bus(f'trim_{stream}', 6)} {clock} x{stream}p x{stream}n ibias vdd 0 trim_dac")
        lines.append(f"Xr{stream} o{stream} {retime} r{stream} vdd 0 deser_rise")
        lines += [f"Cw{net} {net} 0 {{1f*cscale*wire_scale}}" for net in (f"o{stream}", f"ob{stream}", f"r{stream}")]
    lines += [f"Cw{net} {net} 0 {{2f*cscale*wire_scale}}" for net in ("samp_p", "samp_n", "ckd", "ckdb", "cke", "ckeb")]
    lines += [f"Cw{net} {net} 0 {{1f*cscale*wire_scale}}" for net in ("vcm", "ckdx", "ckex")]
    return lines


# Each control line is held through the output resistance of a logic driver. A DC source straight
# on a net of gates fails ngspice's test on its own branch current once a clock edge cuts the step
# to femtoseconds, and the ss lane then stopped with timestep too small at some interpolator codes.
DRIVER_OHMS = 1000


def driven(sources):
    """DC control sources moved behind a logic driver's output resistance."""
    return re.sub(r"^V(\S+) (\S+) 0 (.+)$", rf"V\1 \2_drive 0 \3\nR\1 \2_drive \2 {DRIVER_OHMS}", sources,
                  flags=re.MULTILINE)
