"""Input-referred noise of one sampler, from seeded noise currents and counted decisions."""

import math
import os
import re
from pathlib import Path

import numpy as np

from flexreach import measure, sampler_timing, spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Channel noise factor. We take 1 for these short channels (2/3 is the long-channel figure in
# saturation, and 1 is right at zero drain voltage).
GAMMA = 1.0

# integrating stage of each cell, and its instance in sampler_timing.default_drive
DEVICES = {"sampler": ("Ninp", "Ninn", "Ntail", "Npxp", "Npxn"), "trim_dac": ("Nan", "Nap", "Nat")}
INSTANCES = {"sampler": "xsampler", "trim_dac": "xtrim"}

# 10 aC moved from xp to xn in 1 ps shifted the threshold by a quarter of its peak or more from
# about 4 ps before to 6 ps after the clock's rising crossing, and by about 0.1 mV of 8 mV at
# 12 ps (tt), so each device's conductance is averaged over that window.
WINDOW = (-4e-12, 6e-12)

# Every source holds one Gaussian draw for HOLD, so its density is flat to about 1/(4 HOLD),
# 42 GHz, and its noise bandwidth is 1/(2 HOLD), 83 GHz. Against a 1 ps hold this loses about 12 %
# of the noise power in the window above (6 % of sigma), at a fifth of the CPU time. ngspice ends
# a step at every draw and takes about five points a draw, so the hold sets the cost. Note that a
# 5 ps hold under the 2 ps step froze every source after its first draws, so the draws are checked.
HOLD = 6e-12
STEP = 2e-12

# 200 decisions: with 90 the fit's standard error was about 18 % of sigma, and the figures at one
# corner ranged from 3.5 to 5.5 mV over slices of a 400-decision run
LEVELS = 5
DECISIONS = 40
# level spacing, about the sigma found at tt, ss and ff
SPACING = 4e-3

# the input moves after the clock has fallen, and the latch is read just before the next edge
CHANGE = 0.55
READ = 0.85
RAMP = 10e-12


# deck

def temperature(header):
    """Temperature of the corner header in kelvin."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), flags=re.IGNORECASE | re.MULTILINE)
    if not found:
        raise spice.SpiceError(f"{header} sets no .temp")
    return float(found[-1]) + KELVIN


def check_seed(header):
    """The header must seed ngspice, and its seed wins over any later .option seed."""
    if not re.search(r"^\s*\.options?\s.*\bseed\s*=", Path(header).read_text(), flags=re.IGNORECASE | re.MULTILINE):
        raise spice.SpiceError(f"{header} sets no .option seed, so the noise would not repeat")


subckt_text = spice.subckt_text


def terminals(text, device):
    """Drain and source of a device line in a subcircuit's text."""
    match = re.search(rf"^{device}\s+(\S+)\s+\S+\s+(\S+)\s", text, flags=re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"no device {device}")
    return match.group(1), match.group(2)


def noise_cells(netlist, sigmas):
    """Copies of the sampler and the trim DAC named *_noise, each integrating device given a
    Gaussian current from drain to source of sigmas[cell, device] amps, held for HOLD.

    Keep every noise source in the deck a current source: a voltage source with trrandom or
    trnoise beside them held each current source near its first draw.
    """
    copies = []
    for cell, devices in DEVICES.items():
        text = subckt_text(netlist, cell)
        text = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_noise", text, count=1,
                      flags=re.IGNORECASE | re.MULTILINE)
        sources = []
        for device in devices:
            drain, source = terminals(text, device)
            sigma = sigmas[cell, device]
            if not math.isfinite(sigma) or sigma < 0:
                raise ValueError(f"noise of {cell} {device} is {sigma!r} A")
            sources.append(f"Inoise_{device.lower()} {drain} {source} dc 0 trrandom(2 {HOLD:.6e} 0 {sigma:.6e} 0)")
        text = re.sub(r"^\.ends\b", "\n".join(sources) + "\n.ends", text, count=1, flags=re.IGNORECASE | re.MULTILINE)
        copies.append(text)
    return "".join(copies)


def bare_drive():
    """sampler_timing's drive without the retiming flop behind outp.

    The flop samples outp half a period after the decision and only loads the latch's output,
    and it took a tenth of the noise run's CPU time.
    """
    drive = sampler_timing.default_drive()
    kept = [line for line in drive.splitlines() if not re.match(r"(Xretime|Cwire_retimed)\s", line)]
    if len(kept) != len(drive.splitlines()) - 2:
        raise spice.SpiceError("no retiming flop in the sampler drive")
    return "\n".join(kept)


def noise_drive(drive):
    """The sampler drive with its sampler and trim DAC swapped for the noisy copies."""
    for cell, instance in INSTANCES.items():
        drive, count = re.subn(rf"^({instance}\s.*\s){cell}\s*$", rf"\g<1>{cell}_noise", drive,
                               count=1, flags=re.IGNORECASE | re.MULTILINE)
        if count != 1:
            raise spice.SpiceError(f"no {cell} instance {instance} in the drive")
    return drive


def inputs(level, steps=()):
    """Differential input that starts at level and moves by each (time, change) over RAMP,
    through the drive's source resistance.

    The steps are raised cosines in a behavioural source, so they add no breakpoints to the
    noise sources' own.
    """
    terms = [f"{level:.6e}"]
    for moment, change in steps:
        terms.append(f"{change:.6e}*0.5*(1-cos({math.pi / RAMP:.9e}*min(max(time-{moment:.9e},0),{RAMP:.9e})))")
    difference = " + ".join(terms)
    return "\n".join([
        f"Bdp dp 0 V={sampler_timing.COMMON}+({difference})/2",
        f"Bdn dn 0 V={sampler_timing.COMMON}-({difference})/2",
        f"Rdp dp inp {sampler_timing.SOURCE_OHMS}",
        f"Rdn dn inn {sampler_timing.SOURCE_OHMS}",
    ])


# operating point

def conductances(folder, preamble, drive, phase, threshold, cycles=2):
    """gm + gds of each integrating device, averaged over WINDOW around the clock's last rising
    crossings, with the input at the threshold and no noise.

    In the square law gm + gds is the channel conductance at zero drain voltage in both regions,
    so one rule serves the input pairs, which saturate, and the tails and precharge devices,
    which are in triode for much of the window.
    """
    devices = [(cell, device) for cell, names in DEVICES.items() for device in names]
    names = {key: f"@n.{INSTANCES[key[0]]}.{key[1].lower()}" for key in devices}
    vectors = ["v(clk)", "v(vdd)"] + [f"{names[key]}[{part}]" for key in devices for part in ("gm", "gds")]
    first = sampler_timing.START
    stop = phase + (first + cycles) * sampler_timing.PERIOD
    deck = preamble + "\n".join([
        drive,
        sampler_timing.code_sources(32),
        inputs(threshold),
        ".save " + " ".join(vectors),
        sampler_timing.transient(stop, vectors, "conductance"),
    ])
    spice.run(deck, folder, "conductance")
    time, columns = spice.read_vectors(folder / "conductance.txt", vectors)
    vdd = float(np.median(columns["v(vdd)"]))
    edges = measure.crossings(time, columns["v(clk)"], vdd / 2, "rise")
    edges = edges[edges > time[-1] - (cycles + 0.5) * sampler_timing.PERIOD]
    edges = edges[edges + WINDOW[1] < time[-1]]
    if len(edges) != cycles:
        raise spice.SpiceError(f"{len(edges)} clock edges in the last {cycles} cycles of the conductance run")
    result = {}
    for key in devices:
        conductance = columns[f"{names[key]}[gm]"] + columns[f"{names[key]}[gds]"]
        means = []
        for edge in edges:
            grid = np.linspace(edge + WINDOW[0], edge + WINDOW[1], 241)
            means.append(np.mean(np.interp(grid, time, conductance)))
        value = float(np.mean(means))
        if not math.isfinite(value) or value < 0:
            raise spice.SpiceError(f"{key[0]} {key[1]}: conductance {value!r} S in the window")
        result[key] = value
    return result


def source_sigmas(conductance, kelvin, hold=HOLD):
    """Current sigma of a source held for hold seconds with the density 4kT gamma g (A^2/Hz).

    A sequence of independent draws held for hold has the one-sided density 2 sigma^2 hold at
    low frequency.
    """
    return {key: math.sqrt(4 * BOLTZMANN * kelvin * GAMMA * value / (2 * hold)) for key, value in conductance.items()}


# decisions

def schedule(phase, levels, decisions):
    """Input steps (time, change) and the (read time, level) of every decision, levels taken in turn.

    Decision k is taken on the clock edge START + k cycles after the start.
    """
    period = sampler_timing.PERIOD
    steps, reads = [], []
    for index, level in enumerate(levels):
        for count in range(decisions):
            edge = phase + (sampler_timing.START + index * decisions + count) * period
            if count == 0 and index > 0:
                steps.append((edge - (1 - CHANGE) * period, level - levels[index - 1]))
            reads.append((edge + READ * period, level))
    return steps, reads


def decision_record(time, outp, outn, vdd, reads):
    """(level, decision) rows, one for each read: 1 when outp is above outn."""
    if len(reads) == 0:
        raise ValueError("no decisions to read")
    moments = np.array([moment for moment, _ in reads])
    if moments[-1] > time[-1]:
        raise spice.SpiceError(f"the run stopped at {time[-1]:.4e} s, before its last decision")
    difference = np.interp(moments, time, outp - outn)
    undecided = np.abs(difference) < vdd / 2
    if undecided.any():
        first = int(np.argmax(undecided))
        raise spice.SpiceError(f"{int(undecided.sum())} decisions undecided, the first at {moments[first]:.4e} s")
    return np.column_stack([[level for _, level in reads], (difference > 0).astype(float)])


def run_levels(folder, preamble, cells, drive, phase, levels, decisions, name, sigmas):
    """Decision record of the noisy sampler at each level in turn, after a check of every
    source's draws against its sigma."""
    steps, reads = schedule(phase, levels, decisions)
    stop = reads[-1][0] + 2e-12
    sources = {key: f"@i.{INSTANCES[key[0]]}.inoise_{key[1].lower()}[current]" for key in sigmas}
    vectors = ["v(outp)", "v(outn)", "v(vdd)"] + list(sources.values())
    deck = preamble + cells + "\n".join([
        drive,
        sampler_timing.code_sources(32),
        inputs(levels[0], steps),
        ".save " + " ".join(vectors),
        sampler_timing.transient(stop, vectors, name, step=STEP),
    ])
    spice.run(deck, folder, name)
    time, columns = spice.read_vectors(folder / f"{name}.txt", vectors)
    for key, vector in sources.items():
        check_draws(time, columns[vector], sigmas[key], HOLD, f"{key[0]} {key[1]}")
    vdd = float(np.median(columns["v(vdd)"]))
    return decision_record(time, columns["v(outp)"], columns["v(outn)"], vdd, reads)


def check_draws(time, current, sigma, hold, name, tolerance=0.1):
    """A noise source must take a fresh draw every hold, with its sigma and no mean.

    The current is read in the middle of each hold. A source without noise must stay at zero.
    """
    middles = np.arange(0.5 * hold, time[-1] - hold, hold)
    if middles.size < 100:
        raise spice.SpiceError(f"{name}: {middles.size} draws, too few to check")
    draws = np.interp(middles, time, current)
    if sigma == 0:
        if np.any(draws != 0):
            raise spice.SpiceError(f"{name}: a source set to no noise carries current")
        return
    repeats = np.mean(draws[1:] == draws[:-1])
    spread, mean = float(np.std(draws)), float(np.mean(draws))
    if repeats > 0.01 or abs(spread / sigma - 1) > tolerance or abs(mean) > 5 * sigma / math.sqrt(draws.size):
        raise spice.SpiceError(f"{name}: draws repeat {repeats:.1%} of the time, sigma {spread:.3e} A, mean "
                               f"{mean:.3e} A, against {sigma:.3e} A")


# record and fit

def write_record(path, record):
    np.savetxt(path, record, fmt=["%.6e", "%d"], header="input_v decision")


def read_record(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"missing decision record {path}")
    return np.loadtxt(path, ndmin=2)


def _normal_cdf(values):
    return np.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in values])


def _normal_sf(values):
    return np.array([0.5 * math.erfc(value / math.sqrt(2)) for value in values])


def _log_likelihood(ones, totals, eta):
    below, above = _normal_cdf(eta), _normal_sf(eta)
    tiny = np.finfo(float).tiny
    return float(np.sum(ones * np.log(np.maximum(below, tiny)) + (totals - ones) * np.log(np.maximum(above, tiny))))


def fit_cumulative(record, least_levels=LEVELS):
    """Threshold, sigma and sigma's standard error, in volts, of a Gaussian cumulative fitted by
    maximum likelihood to (level, decision) rows.

    The chance of a one is Phi((level - threshold) / sigma). A record with a column too many or
    too few, a value that is not finite, a decision other than 0 or 1, fewer than least_levels
    levels, or no level where ones and zeros overlap (every zero below every one, so sigma is
    below the spacing and unresolved) raises ValueError, as does one that reads one more often
    at the lower levels.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 2 or record.shape[1] != 2 or record.shape[0] == 0:
        raise ValueError(f"a decision record has two columns (level, decision), not shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the decision record holds a value that is not finite")
    levels, decisions = record[:, 0], record[:, 1]
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is neither 0 nor 1")
    if decisions.all() or not decisions.any():
        raise ValueError(f"every decision reads {int(decisions[0])}")
    values, index = np.unique(levels, return_inverse=True)
    if values.size < least_levels:
        raise ValueError(f"{values.size} levels in the record, at least {least_levels} needed")
    totals = np.bincount(index).astype(float)
    ones = np.bincount(index, weights=decisions)
    if values[ones < totals].max() <= values[ones > 0].min():
        raise ValueError("every zero lies below every one, so sigma is below the level spacing")

    # probit regression on a centred and scaled level, by Fisher scoring
    centre, scale = float(np.mean(values)), float(np.std(values))
    u = (values - centre) / scale
    ratio = np.clip(ones / totals, 0.5 / totals, 1 - 0.5 / totals)
    slope, offset = np.polyfit(u, [math.sqrt(2) * _inverse_erf(2 * r - 1) for r in ratio], 1, w=np.sqrt(totals))
    a, b = (float(offset), float(slope)) if slope > 0 else (0.0, 1.0)
    likelihood = _log_likelihood(ones, totals, a + b * u)
    for _ in range(200):
        score, information = _scoring(ones, totals, u, a, b)
        step = np.linalg.solve(information, score)
        size = 1.0
        while True:
            trial = _log_likelihood(ones, totals, (a + size * step[0]) + (b + size * step[1]) * u)
            if trial >= likelihood or size < 1e-6:
                break
            size /= 2
        a, b, likelihood = a + size * step[0], b + size * step[1], trial
        if np.all(np.abs(size * step) < 1e-10 * max(abs(a), abs(b), 1)):
            break
    else:
        raise ValueError("the fit of the decision record did not converge")
    if b <= 0:
        raise ValueError("the record reads one more often at the lower levels")
    covariance = np.linalg.inv(_scoring(ones, totals, u, a, b)[1])
    sigma = scale / b
    return float(centre - a * sigma), float(sigma), float(sigma * math.sqrt(covariance[1, 1]) / b)


def _scoring(ones, totals, u, a, b):
    """Score and expected information of the probit likelihood in (a, b)."""
    eta = a + b * u
    below, above = _normal_cdf(eta), _normal_sf(eta)
    density = np.exp(-0.5 * eta**2) / math.sqrt(2 * math.pi)
    weight = density / np.maximum(below * above, np.finfo(float).tiny)
    residual = (ones - totals * below) * weight
    information = totals * density * weight
    return (np.array([np.sum(residual), np.sum(residual * u)]),
            np.array([[np.sum(information), np.sum(information * u)],
                      [np.sum(information * u), np.sum(information * u * u)]]))


def _inverse_erf(value):
    """Inverse error function by Newton's method, for starting values."""
    value = min(max(value, -1 + 1e-12), 1 - 1e-12)
    guess = 0.0
    for _ in range(100):
        error = math.erf(guess) - value
        guess -= error / (2 / math.sqrt(math.pi) * math.exp(-guess * guess))
        if abs(error) < 1e-14:
            break
    return guess


def spaced(threshold, spacing, count=LEVELS):
    return [threshold + (k - (count - 1) / 2) * spacing for k in range(count)]


# the characterisation

def characterise(folder, threshold=None, scale=1.0, spacing=SPACING, decisions=DECISIONS):
    """Input-referred noise of the sampler at trim code 32, at the corner of the run.

    threshold is the noiseless threshold at code 32 in volts (searched here when None). scale
    multiplies every source, so 0 gives the same deck and time steps without noise.
    """
    folder = Path(folder)
    preamble = spice.preamble("* sampler input-referred noise")
    header = os.environ["SIGNOFF_HEADER"]
    check_seed(header)
    kelvin = temperature(header)
    drive = bare_drive()
    # The phase only places the reads and the level changes, so the noise run's step serves. At ss
    # the clock buffer needs the default START + 4 cycles: after START + 2 its period was 4 % off.
    phase = sampler_timing.clock_edges(folder, preamble, drive, step=STEP)
    if threshold is None:
        threshold = sampler_timing.threshold_sweep(folder, preamble, drive, phase, (32,), 1.5e-3,
                                                   first=(12e-3, 10))[0]
    conductance = conductances(folder, preamble, drive, phase, threshold)
    sigmas = {key: scale * value for key, value in source_sigmas(conductance, kelvin).items()}
    cells = noise_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), sigmas)
    drive = noise_drive(drive)

    path = folder / "decisions.txt"
    write_record(path, run_levels(folder, preamble, cells, drive, phase, spaced(threshold, spacing), decisions, "levels",
                                  sigmas))
    centre, sigma, error = fit_cumulative(read_record(path))
    return {"sigma": sigma, "error": error, "threshold": centre, "searched": threshold, "decisions": decisions,
            "spacing": spacing, "conductance": conductance, "sources": sigmas, "kelvin": kelvin}
