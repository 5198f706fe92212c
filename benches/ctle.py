#!/usr/bin/env python3
# CTLE small-signal response, pads to sampler inputs, at the short and long boost

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import front_end, spice  # noqa: E402

BOOST = {"short": 0, "long": 6}
NYQUIST = 6.4e9
LOW = 1e6
TRIM = 32
STREAMS = (("de", 1), ("do", 0), ("ee", 1), ("eo", 0))


def samplers():
    """The four samplers on the CTLE outputs, trims at mid code, two clocks high and two low."""
    lines = []
    for stream, clock in STREAMS:
        trim = " ".join(f"trim{bit}" for bit in range(6))
        lines += [
            f"Vck{stream} ck{stream} 0 {{vdd*{clock}}}",
            f"Xs{stream} samp_p samp_n ck{stream} o{stream} ob{stream} x{stream}p x{stream}n vdd 0 sampler",
            f"Xt{stream} {trim} ck{stream} x{stream}p x{stream}n vbn vdd 0 trim_dac",
        ]
    lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{(TRIM >> bit) & 1}}}" for bit in range(6)]
    return lines


def deck(boost):
    text = spice.preamble(f"* ctle ac response, boost {boost}", ["circuits/ctle.sp"])
    text += "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vfront vfront 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Ibias vbench vbn 50u",

        # 50 ohm a side, AC coupled like the board
        "Vsrcp srcp 0 dc 0 ac 0.5",
        "Vsrcn srcn 0 dc 0 ac -0.5",
        "Rsrcp srcp srcp1 50",
        "Rsrcn srcn srcn1 50",
        "Cacp srcp1 pad_p 100n",
        "Cacn srcn1 pad_n 100n",

        "Xterm pad_p pad_n vcm vbn vfront vfront 0 rx_term",
        "Xctle pad_p pad_n vcm samp_p samp_n boost0 boost1 boost2 cal trim_ctle0 trim_ctle1 trim_ctle2 trim_ctle3 trim_ctle4 trim_ctle5 vbn vfront 0 ctle",
        front_end.levels("trim_ctle", front_end.CTLE_TRIM_ZERO, 6),
        "Vcal cal 0 0",
        *[f"Vboost{bit} boost{bit} 0 {{vdd*{(boost >> bit) & 1}}}" for bit in range(3)],
        *samplers(),

        ".control",
        "op",
        "let supply = -i(vfront)",
        "print supply",
        "ac dec 40 100k 40g",
        "let ratio = (v(samp_p) - v(samp_n)) / (v(pad_p) - v(pad_n))",
        "let gain = db(ratio)",
        "let in_phase = real(ratio)",
        f"meas ac gain_low find gain at={LOW:g}",
        f"meas ac in_phase_low find in_phase at={LOW:g}",
        f"meas ac gain_nyquist find gain at={NYQUIST:g}",
        ".endc",
        ".end",
    ]) + "\n"
    return text


def polarity(in_phase):
    """+1 when the sampler inputs follow the pads at low frequency, -1 when they are inverted."""
    if not math.isfinite(in_phase) or in_phase == 0:
        raise spice.SpiceError(f"the in-phase gain at {LOW:g} Hz reads {in_phase!r}, so it has no sign")
    return 1 if in_phase > 0 else -1


def main():
    figures = {}
    for name, boost in BOOST.items():
        folder = spice.run_folder(f"boost{boost}")
        log = spice.run(deck(boost), folder, "ac")
        found = spice.measures(log, ["gain_low", "gain_nyquist", "supply", "in_phase_low"])
        figures[f"polarity_{name}"] = polarity(found["in_phase_low"])
        figures[f"peak_{name}_db"] = found["gain_nyquist"] - found["gain_low"]
        figures[f"dc_gain_{name}_db"] = found["gain_low"]
        # the supply only changes with boost through leakage, so the long setting's is kept
        figures["supply_ma"] = found["supply"] * 1e3
    figures["polarity"] = min(figures["polarity_short"], figures["polarity_long"])

    for name in ("peak_long_db", "peak_short_db", "dc_gain_long_db", "dc_gain_short_db", "supply_ma"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("polarity_short", "polarity_long", "polarity"):
        print(f"{name} = {figures[name]}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        print(f"ctle: {error}", file=sys.stderr)
        sys.exit(1)
