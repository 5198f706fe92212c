#!/usr/bin/env python3
"""Writes the stripline channel models channels/short.sp and channels/long.sp, or one trace of a given length."""

import argparse
import math
import re
from pathlib import Path

import numpy as np

LIGHT = 299792458.0
Z0 = 50.0
FREF = 6.4e9

# FR-4 class laminate at 6.4 GHz
DK = 3.9
DF = 0.022

# 3 mil trace in half-ounce copper, ohm per metre
R_DC = 12.9

# skin branch poles, 10 MHz to 300 GHz
SKIN_POLES = np.geomspace(1e7, 3e11, 7)

# dielectric branch poles, 300 MHz to 300 GHz
DEBYE_POLES = np.geomspace(3e8, 3e11, 5)

# one ladder section, short against a 25 GHz period
SECTION_DELAY = 4e-12

# The ladder keeps every ohm and siemens of the trace but only part of its delay. The
# compression raises R/wL and G/wC in the ladder, so the share of delay left in it is a
# trade between node count and how closely the pulse follows the uncompressed line.
CHANNELS = {
    "short": {"length": 0.040, "loss": 4.0, "ladder_delay": 65e-12},
    "long": {"length": 0.160, "loss": 16.0, "ladder_delay": 180e-12},
}

# other lengths: the committed traces' loss per metre, and their ladder delays on a straight line
LOSS_PER_METRE = 100.0
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def trace_spec(length):
    """Loss and ladder delay of a trace of the given length in metres."""
    if not 0.005 <= length <= 0.5:
        raise ValueError(f"a trace of {length * 1e3:g} mm is outside 5 to 500 mm")
    short, long = CHANNELS["short"], CHANNELS["long"]
    slope = (long["ladder_delay"] - short["ladder_delay"]) / (long["length"] - short["length"])
    ladder_delay = short["ladder_delay"] + slope * (length - short["length"])
    # whole picoseconds, and never under one section
    ladder_delay = max(round(ladder_delay * 1e12), round(SECTION_DELAY * 1e12)) * 1e-12
    return {"length": length, "loss": round(LOSS_PER_METRE * length, 6), "ladder_delay": ladder_delay}


def _fit(basis, target):
    weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
    if np.any(weights <= 0):
        raise ValueError("branch fit gave a non-positive element")
    return weights


def skin_weights():
    """Resistance of each R-L pair, per ohm of skin resistance at 1 GHz."""
    freq = np.geomspace(SKIN_POLES[0] * 3, SKIN_POLES[-1] / 3, 300)
    ratio = 1j * freq[:, None] / SKIN_POLES
    basis = ratio / (1 + ratio)
    target = (1 + 1j) * np.sqrt(freq / 1e9)
    rows = np.vstack([basis.real / target.real[:, None], basis.imag / target.imag[:, None]])
    return _fit(rows, np.ones(rows.shape[0]))


def debye_weights():
    """Capacitance of each R-C branch, per farad of tan(delta) x C."""
    freq = np.geomspace(1e9, 1e11, 300)
    omega = 2 * np.pi * freq
    basis = 1j * omega[:, None] / (1 + 1j * freq[:, None] / DEBYE_POLES)
    return _fit(basis.real / omega[:, None], np.ones(len(freq)))


def round_value(value):
    return float(f"{value:.6g}")


def ladder_values(length, ladder_delay, skin_1g):
    """Element values of one section, rounded as they are written."""
    velocity = LIGHT / math.sqrt(DK)
    total_delay = length / velocity
    sections = math.ceil(ladder_delay / SECTION_DELAY - 1e-9)
    omega = 2 * np.pi * FREF

    skin_r = skin_weights() * skin_1g * length
    skin_l = skin_r / (2 * np.pi * SKIN_POLES)
    ratio = 1j * FREF / SKIN_POLES
    internal_l = float(np.sum(skin_r * ratio / (1 + ratio)).imag) / omega

    debye_c = debye_weights() * DF * length / (Z0 * velocity)
    debye_r = 1 / (2 * np.pi * DEBYE_POLES * debye_c)
    debye_eff = float(np.sum(debye_c / (1 + 1j * FREF / DEBYE_POLES)).real)

    # Inductance and capacitance fill up to 50 ohm and the ladder delay at 6.4 GHz.
    outer_l = Z0 * ladder_delay - internal_l
    bulk_c = ladder_delay / Z0 - debye_eff
    if outer_l <= 0 or bulk_c <= 0:
        raise ValueError("ladder delay too short for the loss it carries")

    def per_section(value):
        return [round_value(item / sections) for item in np.atleast_1d(value)]

    # series R of a dielectric branch scales up as its C scales down
    def per_section_r(value):
        return [round_value(item * sections) for item in np.atleast_1d(value)]

    return {
        "sections": sections,
        "line_delay": round_value(total_delay - ladder_delay),
        "outer_l": per_section(outer_l)[0],
        "r_dc": per_section(R_DC * length)[0],
        "skin_r": per_section(skin_r),
        "skin_l": per_section(skin_l),
        "bulk_c": per_section(bulk_c)[0],
        "debye_c": per_section(debye_c),
        "debye_r": per_section_r(debye_r),
    }


def _mul(left, right):
    a1, b1, c1, d1 = left
    a2, b2, c2, d2 = right
    return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)


def s21(values, freq):
    """S21 of one side with 50 ohm source and load, from the written element values."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    series = s * values["outer_l"] + values["r_dc"]
    for r, l in zip(values["skin_r"], values["skin_l"]):
        series = series + r * s * l / (r + s * l)
    shunt = s * values["bulk_c"]
    for r, c in zip(values["debye_r"], values["debye_c"]):
        shunt = shunt + s * c / (1 + s * r * c)

    one = np.ones_like(s)
    zero = np.zeros_like(s)
    half = (one, zero, shunt / 2, one)
    full = (one, zero, shunt, one)
    step = (one, series, zero, one)
    matrix = half
    for index in range(values["sections"]):
        matrix = _mul(matrix, step)
        matrix = _mul(matrix, full if index < values["sections"] - 1 else half)
    theta = s.imag * values["line_delay"]
    line = (np.cos(theta), 1j * Z0 * np.sin(theta), 1j * np.sin(theta) / Z0, np.cos(theta))
    a, b, c, d = _mul(matrix, line)
    return 2 / (a + b / Z0 + c * Z0 + d)


def fit_channel(spec):
    """Bisect the skin resistance until the ladder loses the channel's loss at 6.4 GHz."""
    low, high = 0.0, 3000.0
    for _ in range(60):
        middle = (low + high) / 2
        try:
            values = ladder_values(spec["length"], spec["ladder_delay"], middle)
            loss = -20 * math.log10(abs(s21(values, [FREF])[0]))
        except ValueError:
            loss = math.inf
        if loss > spec["loss"]:
            high = middle
        else:
            low = middle
    return low, ladder_values(spec["length"], spec["ladder_delay"], low)


def netlist(name, spec):
    skin_1g, values = fit_channel(spec)
    cell = f"channel_{name}"
    sections = values["sections"]
    lines = [
        "* generated by channels/generate.py, do not edit",
        f"* {name} host trace: {round(spec['length'] * 1e3, 3):g} mm stripline a side, 50 ohm, "
        f"Dk {DK}, Df {DF}, {spec['loss']:g} dB at 6.4 GHz",
        f"* skin resistance {skin_1g:.1f} ohm/m at 1 GHz, dc {R_DC} ohm/m, "
        f"{sections} sections of {spec['ladder_delay'] / sections * 1e12:.2f} ps, "
        f"then {values['line_delay'] * 1e12:.1f} ps lossless",
        "",
        f".subckt {cell} inp inn outp outn",
        f"Xp inp outp {cell}_side",
        f"Xn inn outn {cell}_side",
        ".ends",
        "",
        f".subckt {cell}_side a b",
        f"Xh0 a {cell}_half",
    ]
    for index in range(sections):
        left = "a" if index == 0 else f"n{index}"
        right = "m" if index == sections - 1 else f"n{index + 1}"
        shunt = "half" if index == sections - 1 else "shunt"
        lines.append(f"Xs{index + 1} {left} {right} {cell}_series")
        lines.append(f"Xp{index + 1} {right} {cell}_{shunt}")
    lines += [f"T1 m 0 b 0 z0={Z0:g} td={values['line_delay']:.6g} rel=10", ".ends", ""]

    lines += [f".subckt {cell}_series a b", f"L0 a s0 {values['outer_l']:.6g}",
              f"R0 s0 s1 {values['r_dc']:.6g}"]
    pairs = len(values["skin_r"])
    for index, (r, l) in enumerate(zip(values["skin_r"], values["skin_l"]), start=1):
        right = "b" if index == pairs else f"s{index + 1}"
        lines.append(f"R{index} s{index} {right} {r:.6g}")
        lines.append(f"L{index} s{index} {right} {l:.6g}")
    lines += [".ends", ""]

    for shunt, scale in (("shunt", 1.0), ("half", 0.5)):
        lines += [f".subckt {cell}_{shunt} a", f"C0 a 0 {round_value(values['bulk_c'] * scale):.6g}"]
        for index, (r, c) in enumerate(zip(values["debye_r"], values["debye_c"]), start=1):
            lines.append(f"R{index} a d{index} {round_value(r / scale):.6g}")
            lines.append(f"C{index} d{index} 0 {round_value(c * scale):.6g}")
        lines += [".ends", ""]
    return "\n".join(lines)


def write(folder, traces=None):
    """Write NAME.sp into folder for each trace, by default the committed two."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, spec in (CHANNELS if traces is None else traces).items():
        if not NAME.fullmatch(name):
            raise ValueError(f"trace name {name!r} must be a letter followed by letters, digits or _")
        path = folder / f"{name}.sp"
        path.write_text(netlist(name, spec))
        paths.append(path)
    return paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=Path(__file__).resolve().parent, type=Path)
    parser.add_argument("--name", help="name of one trace to write instead of the committed two")
    parser.add_argument("--length-mm", type=float, help="its length a side, in mm")
    args = parser.parse_args()
    if (args.name is None) != (args.length_mm is None):
        parser.error("--name and --length-mm go together")
    traces = None if args.name is None else {args.name: trace_spec(args.length_mm * 1e-3)}
    try:
        paths = write(args.out, traces)
    except ValueError as error:
        parser.error(str(error))
    for path in paths:
        print(path)


if __name__ == "__main__":
    main()
