#!/usr/bin/env python3
# Host PRBS7 reaching the sampler inputs while cal holds the CTLE gates at vcm

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import front_end, prbs, spice  # noqa: E402

UI = 78.125e-12
EDGE = 15e-12
START = 100e-12
BOOST = {"short": 0, "long": 6}
BITS = 127 + 24
# The residue reads the same from 0.5 ns on (tt, both traces), so 1.5 ns of settling leaves room.
SETTLE = 1.5e-9
# A 2 ps step moves the residue by about 1e-6 mVpp against 1 ps. With 5 ps the ss run stopped at
# start-up with a time step too small on vbn.
STEP = 2e-12
TRIM = 32
STREAMS = ("de", "do", "ee", "eo")


def far_end(channel, bits):
    """PRBS far end, +-0.3 V open circuit behind 50 ohm a side, the trace and the board's coupling capacitors.

    The sources sit at 0 V for the operating point, the mean of a running pattern. Starting at the
    first bit's level would leave 0.3 V of differential offset on the 100 nF capacitors for tens of us.
    """
    high = [(0.0, 0.0)] + prbs.pwl_points(bits, UI, EDGE, 0.3, -0.3, START)
    low = [(time, -volts) for time, volts in high]
    return [
        prbs.pwl_source("farp", "farp", "0", high).rstrip(),
        prbs.pwl_source("farn", "farn", "0", low).rstrip(),
        *front_end.board("farp", "farn", channel),
    ]


def samplers():
    """The four samplers as load, clocks held low: a clocked latch would add its own kickback to the residue."""
    trim = " ".join(f"trim{bit}" for bit in range(6))
    lines = ["Vck ck 0 0"]
    for stream in STREAMS:
        lines += [
            f"Xs{stream} samp_p samp_n ck o{stream} ob{stream} x{stream}p x{stream}n vdd 0 sampler",
            f"Xt{stream} {trim} ck x{stream}p x{stream}n vbn vdd 0 trim_dac",
        ]
    lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{(TRIM >> bit) & 1}}}" for bit in range(6)]
    return lines


def deck(channel, stop):
    text = spice.preamble(f"* cal feedthrough, {channel} trace", ["circuits/ctle.sp", f"channels/{channel}.sp"])
    boost = BOOST[channel]
    text += "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Ibias vbench vbn 50u",
        *far_end(channel, prbs.prbs7(BITS)),
        "Xterm pad_p pad_n vcm vbn vdd vdd 0 rx_term",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5 vbn vdd 0 ctle",
        front_end.levels("trim_ctle", front_end.CTLE_TRIM_ZERO, 6),
        "Vcal cal 0 {vdd}",
        *[f"Vboost{bit} boost{bit} 0 {{vdd*{(boost >> bit) & 1}}}" for bit in range(3)],
        *samplers(),
        f".tran 0.5p {stop:.4e} 0 {STEP:g}",
        ".control",
        "run",
        "wrdata residue.txt v(samp_p)-v(samp_n) v(pad_p)-v(pad_n) v(xctle.gatep) v(xctle.gaten)",
        ".endc",
        ".end",
    ]) + "\n"
    return text


def feedthrough(channel):
    """Peak-to-peak differential residue at the sampler inputs, in mV, after settling."""
    stop = START + BITS * UI
    folder = spice.run_folder(channel)
    spice.run(deck(channel, stop), folder, "feedthrough")
    time, columns = spice.read_wrdata(folder / "residue.txt", 4)
    if time[-1] < stop * 0.999:
        raise spice.SpiceError(f"{channel}: run stopped at {time[-1]:.3e} s")
    window = time >= SETTLE
    # one whole pattern must fall inside the window after the trace's delay
    if time[-1] - SETTLE < 127 * UI:
        raise spice.SpiceError(f"{channel}: window shorter than one PRBS7 period")
    residue = columns[window, 0]
    pads = columns[window, 1]
    if not np.all(np.isfinite(residue)):
        raise spice.SpiceError(f"{channel}: non-finite residue")
    # the pads must actually carry the pattern, or a dead source would read as zero feedthrough
    if np.ptp(pads) < 0.1:
        raise spice.SpiceError(f"{channel}: only {np.ptp(pads) * 1e3:.0f} mVpp at the pads")
    gates = max(np.ptp(columns[window, 2]), np.ptp(columns[window, 3]))
    return np.ptp(residue) * 1e3, np.ptp(pads) * 1e3, gates * 1e3


def main():
    figures = {}
    for channel in BOOST:
        figures[channel], pads, gates = feedthrough(channel)
        # a matched schematic cancels the differential residue, so the swing left on each gate shows what mismatch could convert
        print(f"# {channel} trace: {pads:.0f} mVppd at the pads, {gates:.4f} mVpp on each CTLE gate")
    print(f"feedthrough_short_mvpp = {figures['short']:.6f}")
    print(f"feedthrough_long_mvpp = {figures['long']:.6f}")
    print(f"feedthrough_mvpp = {max(figures.values()):.6f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        print(f"cal_feedthrough: {error}", file=sys.stderr)
        sys.exit(1)
