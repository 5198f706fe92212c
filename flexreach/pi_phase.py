"""Phase of the interpolator and clock buffer against the bench clock, code by code."""

import os
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from flexreach import measure, spice

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 6.4e9
PERIOD = 1.0 / FREQUENCY
EDGE = 10e-12
BIAS = 50e-6
STEP = 2e-12
CHANGE_PHASE = 100e-12
RAMP = 50e-12
# Trapezoidal integration stalls in the sampler at ff (timestep too small near 1 ns), gear does not.
OPTIONS = ".options method=gear\n"

Sweep = namedtuple("Sweep", "delays supply_ma log")


def subckt_ports(name):
    """Port names of a circuit's subcircuit, or None when its file does not exist yet."""
    path = ROOT / "circuits" / f"{name}.sp"
    if not path.is_file():
        return None
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"{path}: no .subckt {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def divider_instance(clock, prefix):
    """The divider on the buffer's ckx output, or a small capacitor while circuits/divider.sp is missing."""
    ports = subckt_ports("divider")
    if ports is None:
        return f"C{prefix}div {clock} 0 {{1f*cscale}}\n", []
    nets = [clock]
    outputs = []
    for port in ports[1:]:
        if port.lower() == "vdd":
            nets.append("vdd_load")
        elif port.lower() == "vss":
            nets.append("0")
        else:
            nets.append(f"{prefix}_{port}")
            outputs.append(f"{prefix}_{port}")
    text = f"X{prefix}div {' '.join(nets)} divider\n"
    text += "".join(f"C{net} {net} 0 {{0.5f*cscale}}\n" for net in outputs)
    return text, outputs


def bench_clocks(common_mode=0.5, amplitude=0.2, source_ohms=50, quadrature_deg=0.0):
    """Quadrature 6.4 GHz sines, each side from its own source resistance.

    By default 0.5 V common mode, 0.2 V amplitude (0.4 Vpp a side) and 50 ohm. quadrature_deg moves
    the Q and QB pair together off their -90 and +90 deg, so Q lags I by 90 - quadrature_deg deg.
    """
    values = (common_mode, amplitude, source_ohms, quadrature_deg)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)
               for value in values):
        raise ValueError(f"bench clocks need finite numbers, got {values}")
    if amplitude <= 0 or source_ohms <= 0 or common_mode - amplitude < 0:
        raise ValueError(f"bench clocks need a positive amplitude and source above ground, got {values}")
    lines = ["* bench clocks"]
    for name, phase in (("ck_i", 0), ("ck_q", -90 + quadrature_deg), ("ck_ib", 180), ("ck_qb", 90 + quadrature_deg)):
        lines.append(f"Vsrc_{name} src_{name} 0 sin({common_mode:g} {amplitude:g} {FREQUENCY:g} 0 0 {phase:g})")
        lines.append(f"Rsrc_{name} src_{name} {name} {source_ohms:g}")
    return "\n".join(lines) + "\n"


def bias():
    """The lane's bias reference: 50 uA into four unit stacks."""
    return ("* bias reference\n"
            f"Ibias vdd_bias vbn {BIAS:g}\n"
            "Nref1 vbn vbn vref 0 nmos_lvt l=20n nfin=2 m=4\n"
            "Nref2 vref vbn 0 0 nmos_lvt l=20n nfin=2 m=4\n")


def control_sources(schedule, skew=None, smooth=False):
    """PWL sources for c0..c17. schedule is a list of (time, word); skew maps a line to extra delay.

    With smooth set, each line is a behavioural source whose edges are raised cosines of the same
    length (see smooth_levels).
    """
    skew = skew or {}
    vdd = supply_voltage()
    lines = ["* control lines, logic levels with real edges"]
    for bit in range(18):
        level = [(schedule[0][1] >> bit) & 1]
        points = [(0.0, level[0])]
        for time, word in schedule[1:]:
            value = (word >> bit) & 1
            if value != points[-1][1]:
                start = time + skew.get(bit, 0.0)
                points += [(start, points[-1][1]), (start + EDGE, value)]
        if smooth:
            lines.append(f"Bc{bit} c{bit} 0 V={smooth_levels([(t, v * vdd) for t, v in points])}")
            continue
        pwl = " ".join(f"{t:.5e} {v * vdd:g}" for t, v in points)
        lines.append(f"Vc{bit} c{bit} 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def smooth_levels(points):
    """Behavioural-source expression of a PWL of (time, volts), each sloped segment a raised cosine.

    A PWL source puts a breakpoint at every corner, and after each one ngspice restarts with a
    tenth of the step at first order. A behavioural source sets none, and the raised cosine keeps
    the slope continuous, so the step control passes the edges without restarting.
    """
    times = [time for time, _ in points]
    if not points or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise")
    terms = [f"{points[0][1]:g}"]
    for (start, before), (end, after) in zip(points, points[1:]):
        if after != before:
            length = end - start
            phase = f"{np.pi / length:.9e}*min(max(time-{start:.9e},0),{length:.9e})"
            terms.append(f"{(after - before) / 2:g}*(1-cos({phase}))")
    return " + ".join(terms)


def pi_chain(prefix="pd"):
    """pi, clkbuf, two samplers with their trim DACs at code 32 on each of ck and ckb, the divider on ckx."""
    ctl = " ".join(f"c{bit}" for bit in range(18))
    text = (f"Xpi ck_i ck_ib ck_q ck_qb {ctl} pi_p pi_n vbn vdd_pi 0 pi\n"
            "Xbuf pi_p pi_n ck ckb ckx vdd_load 0 clkbuf\n")
    for clock in ("ck", "ckb"):
        for index in range(2):
            name = f"{clock}{index}"
            text += (f"Xs{name} data_p data_n {clock} so{name}p so{name}n sx{name}p sx{name}n "
                     f"vdd_load 0 sampler\n"
                     f"Xt{name} 0 0 0 0 0 vdd_load {clock} sx{name}p sx{name}n vbn vdd_load 0 trim_dac\n"
                     f"Cso{name}p so{name}p 0 {{1f*cscale}}\nCso{name}n so{name}n 0 {{1f*cscale}}\n")
    divider, outputs = divider_instance("ckx", prefix)
    return text + divider, outputs


def edge_chain(divider=False):
    """pi and clkbuf with the edge path's load from the lane: one sampler with its trim DAC at code
    32 on each of ck and ckb, and the lane's wire loads. ckx drives the divider when divider is set,
    as on the data path, and only its wire otherwise, as on the edge path."""
    ctl = " ".join(f"c{bit}" for bit in range(18))
    text = (f"Xpi ck_i ck_ib ck_q ck_qb {ctl} pi_p pi_n vbn vdd_pi 0 pi\n"
            "Xbuf pi_p pi_n ck ckb ckx vdd_load 0 clkbuf\n")
    for clock in ("ck", "ckb"):
        text += (f"Xs{clock} data_p data_n {clock} so{clock}p so{clock}n sx{clock}p sx{clock}n vdd_load 0 sampler\n"
                 f"Xt{clock} 0 0 0 0 0 vdd_load {clock} sx{clock}p sx{clock}n vbn vdd_load 0 trim_dac\n"
                 f"Cso{clock}p so{clock}p 0 {{1f*cscale}}\nCso{clock}n so{clock}n 0 {{1f*cscale}}\n")

    # wire loads as in rx_lane
    for net, farads in (("pi_p", 1), ("pi_n", 1), ("ck", 2), ("ckb", 2), ("ckx", 1)):
        text += f"Cw_{net} {net} 0 {{{farads}f*cscale*wire_scale}}\n"
    outputs = []
    if divider:
        load, outputs = divider_instance("ckx", "pd")
        text += load
    return text, outputs


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise spice.SpiceError("SIGNOFF_VDD is not set: run benches through signoff")
    return float(value)


def supplies():
    """Supplies ramped from zero, the interpolator on its own.

    The operating point of the whole chain does not converge (the rank clock and the
    dynamic flop nodes sit at the trip point), so the run starts powered down with uic.
    """
    ramp = f"pwl(0 0 {RAMP:g} {supply_voltage():g})"
    return ("* supplies, the interpolator on its own\n"
            f"Vdd_pi vdd_pi 0 {ramp}\nVdd_load vdd_load 0 {ramp}\nVdd_bias vdd_bias 0 {ramp}\n"
            "* sampler data, held, from 50 ohm so the kickback has somewhere to go\n"
            "Vdata_p data_ps 0 0.51\nRdata_p data_ps data_p 50\n"
            "Vdata_n data_ns 0 0.49\nRdata_n data_ns data_n 50\n")


def unwrap(raw):
    """Delays made continuous: each step taken as the one nearest to zero modulo a period."""
    delays = [raw[0] % PERIOD]
    for value in raw[1:]:
        step = (value - delays[-1]) % PERIOD
        if step > PERIOD / 2:
            step -= PERIOD
        delays.append(delays[-1] + step)
    return np.array(delays)


def sweep(folder, preamble, words, cycles=2, settle=16, name="pi_phase", measured=tuple(range(64)), chain=None,
          smooth=False, measures=None, clocks=None, vectors=(), past=0):
    """Step through the measured codes and back to the first, each for a few cycles, and return their ck delays.

    chain is the deck text from the interpolator on (pi_chain's by default). With one cycle a code,
    each code is read at the crossing where the rank takes the next code, a cycle after its own.
    smooth gives the control lines raised-cosine edges from behavioural sources. clocks is the deck
    text of the bench clocks (bench_clocks() by default); the delays are read against v(ck_i)-v(ck_ib)
    at the interpolator's pins either way.

    In batch mode ngspice runs the transient a second time for a dot .meas line, so measures, when
    given, holds `meas` lines for the control block, and the supply measure joins them there. None
    keeps the supply as a dot .meas line.

    vectors are written to pi_phase.txt after the three the sweep reads. past runs the transient
    that many periods beyond the last window, so that an edge after the last ck edge is there too.
    """
    if len(words) != 64:
        raise ValueError("64 control words are needed")
    measured = list(measured)
    if not measured or len(set(measured)) != len(measured) or not all(0 <= code < 64 for code in measured):
        raise ValueError("measured codes must be distinct codes 0..63")
    stride = (measured[1] - measured[0]) % 64 if len(measured) > 1 else 1
    hold = cycles * PERIOD + stride * PERIOD / 64
    # Each change lands half a cycle from the rank clock edge of the code before, which
    # moves a 64th of a period a code. The first code is taken again at the end, once settled.
    codes = measured + measured[:1]
    changes = [settle * PERIOD + index * hold + CHANGE_PHASE for index in range(len(codes))]
    schedule = [(0.0, words[0])] + [(time, words[code]) for time, code in zip(changes[1:], codes[1:])]
    windows = read_windows(changes, cycles, hold)
    if past < 0:
        raise ValueError(f"the run cannot stop before its last window, got past={past}")
    stop = windows[-1][1] + past * PERIOD
    if chain is None:
        chain, _ = pi_chain()
    supply_measure = f"meas tran ipi avg i(vdd_pi) from={changes[0]:.4e} to={windows[-1][1]:.4e}\n"
    dot, after = ("." + supply_measure, "") if measures is None else ("", supply_measure + measures)
    if clocks is None:
        clocks = bench_clocks()
    deck = (preamble + supplies() + clocks + bias() + control_sources(schedule, smooth=smooth) + chain
            + "* run\n" + OPTIONS
            + f".tran {STEP:g} {stop:.4e} 0 {STEP:g} uic\n"
            + dot + ".control\nset wr_singlescale\nrun\n" + after
            + f"wrdata pi_phase.txt {' '.join(('v(ck_i)-v(ck_ib)', 'v(ck)', 'v(pi_p)-v(pi_n)') + tuple(vectors))}\n"
            ".endc\n.end\n")
    log = spice.run(deck, folder, name)
    supply = -spice.measures(log, ["ipi"])["ipi"] * 1e3
    time, data = read_columns(Path(folder) / "pi_phase.txt", 3 + len(vectors))
    reference = measure.crossings(time, data[:, 0], 0.0, "rise")
    edges = measure.crossings(time, data[:, 1], 0.5 * supply_voltage(), "rise")
    raw = dict(zip(codes[1:], window_delays(reference, edges, windows, codes[1:])))
    return Sweep(unwrap(np.array([raw[code] for code in measured])), supply, log)


def read_windows(changes, cycles, hold):
    """The (begin, end] window of each change after the first, in which its ck edge is read.

    A window opens a period after its change. With two cycles or more it closes at the next change
    (at the end, a hold later), and the last edge inside is read. With one cycle a code it closes
    two periods after its change, so it holds the single edge a cycle after the rank took the code.
    """
    if cycles < 1 or len(changes) < 2:
        raise ValueError("one cycle a code at least and two changes are needed")
    windows = []
    for index in range(1, len(changes)):
        if cycles > 1:
            end = changes[index + 1] if index + 1 < len(changes) else changes[-1] + hold
        else:
            end = changes[index] + 2 * PERIOD
        windows.append((changes[index] + PERIOD, end))
    return windows


def window_delays(reference, edges, windows, codes):
    """Delay of the last ck edge in each window after the bench clock edge before it."""
    raw = []
    for code, (begin, end) in zip(codes, windows):
        inside = edges[(edges > begin) & (edges <= end)]
        if len(inside) == 0:
            raise spice.SpiceError(f"code {code}: no ck edge a cycle after its change")
        before = reference[reference <= inside[-1]]
        if len(before) == 0:
            raise spice.SpiceError(f"code {code}: no bench clock edge before ck")
        raw.append(inside[-1] - before[-1])
    return raw


def read_columns(path, count):
    """wr_singlescale data: one time column, then the vectors."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SpiceError(f"missing waveform {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1:
        raise spice.SpiceError(f"{path}: {data.shape[1]} columns, expected {count + 1}")
    return data[:, 0], data[:, 1:]


def pi_phase(folder, preamble, words, cycles=3):
    """Delay of ck after the bench ck_i rising zero crossing for every code, in seconds, increasing with code."""
    return sweep(folder, preamble, words, cycles).delays
