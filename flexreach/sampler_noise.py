"""Input-referred noise of one sampler, from seeded noise currents and counted decisions."""

import math
import os
import re
from pathlib import Path

import numpy as np

from flexreach import measure, sampler_timing, spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PERIOD = sampler_timing.PERIOD

# Channel noise factor. We take 1 for these short channels (2/3 is the long-channel figure in
# saturation, and 1 is right at zero drain voltage).
GAMMA = 1.0

# noisy elements
# Every transistor with its drain or source on one of these nets carries a noise current: the input
# pair and tail, the precharge of xp and xn, the latch with its PMOS pair and precharge, and the
# trim DAC's auxiliary pair and tail. So does every resistor of the trim DAC, whose differential
# noise on gp and gn reaches the auxiliary pair as an input.
NETS = {"sampler": ("xp", "xn", "tail", "ra", "rb"), "trim_dac": ("xp", "xn", "atail")}
RESISTOR_CELLS = ("trim_dac",)
INSTANCES = {"sampler": "xsampler", "trim_dac": "xtrim"}
LATCH = ("Nra", "Nrb", "Npra", "Nprb", "Npqa", "Npqb")
REQUIRED = {"sampler": ("Ntail", "Ninp", "Ninn", "Npxp", "Npxn") + LATCH, "trim_dac": ("Nan", "Nap", "Nat")}

# The trim DAC's bit inverters and unit drivers do not switch at a fixed code, and they were over
# half of the transistors left in the noise run. That run drops every DAC transistor with no
# terminal on these nets and holds the nets they drove at their levels in the operating run.
DAC_NETS = ("gp", "gn", "xp", "xn", "atail", "clk")
RAILS = ("vdd", "vss")

# Knots of the noise currents, from each rising clock crossing. A small charge moved between xp and
# xn, or between ra and rb, shifted the threshold by 3 % of its peak or less outside 32 ps before to
# 20 ps after the crossing at ss, and by less at tt, so the rest of the cycle carries well under
# 0.1 % of the noise power. The knots lie 4 ps apart while the clock is low, where the precharge
# devices and the DAC's resistors settle their noise onto the nodes over about 10 ps, and 2 ps
# apart from 10 ps before the crossing.
KNOTS = np.concatenate([np.arange(-32, -10, 4), np.arange(-10, 21, 2)]) * 1e-12

# Each source is a straight line between knots, with an independent Gaussian value at each knot,
# zero at the first and last. An XSPICE filesource in each cell plays the knots of all its sources
# from one file, in microamps, into a transconductance across each element. Behavioural pwl()
# sources cost about a microsecond an element at every iteration, and read in a time that grows
# as the square of their length, which together tripled the run at 800 decisions.
MICROAMPS = 1e-6

# 800 decisions pin sigma to about 6 % (one standard error), so the bound lies about 11 % above the
# estimate, and the run took under 100 CPU seconds at ss on a loaded machine
LEVELS = 5
DECISIONS = 160
# Level spacing. Sigma's standard error is least at a spacing of about one sigma and rises by a
# tenth at 0.65 or 1.4 sigma. Sigma was 3.4 mV at tt with the 16-fin pair and 24-fin latch, and 5.8
# and 7.2 mV at tt and ss with the 8-fin pair and 4-fin latch.
SPACING = 4.5e-3

# the input moves after the clock has fallen, and the latch is read just before the next edge
CHANGE = 0.55
READ = 0.85
RAMP = 10e-12

# Largest step of the noise run. The knots set the step inside each window by their breakpoints,
# and outside them the sampler only settles and holds. A 5 ps step stopped once with timestep too
# small on the tail just after a window (tt, latch sources alone, 24-fin latch), and 20 ps always.
STEP = 4e-12


# corner

def temperature(header):
    """Temperature of the corner header in kelvin."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), flags=re.IGNORECASE | re.MULTILINE)
    if not found:
        raise spice.SpiceError(f"{header} sets no .temp")
    return float(found[-1]) + KELVIN


def header_seed(header):
    """The header's ngspice seed, which also seeds the noise currents here."""
    found = re.findall(r"^\s*\.options?\s.*\bseed\s*=\s*(\d+)", Path(header).read_text(),
                       flags=re.IGNORECASE | re.MULTILINE)
    if not found:
        raise spice.SpiceError(f"{header} sets no .option seed, so the noise would not repeat")
    return int(found[0])


subckt_text = spice.subckt_text


# noisy elements of the netlist

def noisy_devices(text, cell):
    """(name, drain, source) of each transistor of the cell with its drain or source on NETS[cell].

    Every device of REQUIRED[cell] must be among them, so a renamed or rewired device stops the run.
    """
    nets = NETS[cell]
    found = []
    for line in subckt_text(text, cell).splitlines()[1:]:
        fields = line.split()
        if len(fields) < 6 or not re.fullmatch(r"N\w+", fields[0], flags=re.IGNORECASE):
            continue
        drain, source = fields[1], fields[3]
        if drain.lower() in nets or source.lower() in nets:
            found.append((fields[0], drain, source))
    names = {name for name, _, _ in found}
    missing = [name for name in REQUIRED.get(cell, ()) if name not in names]
    if missing:
        raise spice.SpiceError(f"{cell}: no device {', '.join(missing)} on {', '.join(nets)}")
    return found


def resistors(text, cell):
    """(name, one end, other end) of each resistor of the cell."""
    found = []
    for line in subckt_text(text, cell).splitlines()[1:]:
        fields = line.split()
        if len(fields) >= 4 and re.fullmatch(r"R\w+", fields[0], flags=re.IGNORECASE):
            found.append((fields[0], fields[1], fields[2]))
    if not found:
        raise spice.SpiceError(f"{cell}: no resistors")
    return found


def elements(text):
    """Every noisy element as {(cell, name): (plus, minus, kind)}, kind 'device' or 'resistor'."""
    found = {}
    for cell in NETS:
        for name, drain, source in noisy_devices(text, cell):
            found[cell, name] = (drain, source, "device")
    for cell in RESISTOR_CELLS:
        for name, plus, minus in resistors(text, cell):
            found[cell, name] = (plus, minus, "resistor")
    return found


def static_logic(text, cell="trim_dac"):
    """Names of the cell's transistors with no terminal on DAC_NETS, and the internal nets that
    they touch, which the noise run holds."""
    lines = subckt_text(text, cell).splitlines()
    ports = {name.lower() for name in lines[0].split()[2:]}
    names, nets = [], set()
    for line in lines[1:]:
        fields = line.split()
        if len(fields) < 6 or not re.fullmatch(r"N\w+", fields[0], flags=re.IGNORECASE):
            continue
        terminals = {net.lower() for net in fields[1:4]}
        if terminals & set(DAC_NETS):
            continue
        names.append(fields[0])
        nets |= terminals
    return names, sorted(nets - ports - set(RAILS))


# operating cycle

def operating_cycle(folder, preamble, drive, threshold, found, held=(), cycles=2):
    """Noiseless run of the whole drive with the input at the threshold.

    Returns the phase of the clock's rising crossing ("phase"), one period of clk as (phase,
    volts) rows ("clock"), the level of each of the trim DAC's held nets ("held"), and the
    conductance of every noisy element at each knot ("conductance"): gm + gds of a transistor,
    the larger over the last cycles' edges, and 1/R of a resistor. In the square law gm + gds is
    the channel conductance at zero drain voltage in both regions, so one rule serves the input
    pairs, which saturate, and the tails and precharge devices, which are in triode for much of
    the window.
    """
    devices = [key for key, (_, _, kind) in found.items() if kind == "device"]
    others = [key for key, (_, _, kind) in found.items() if kind == "resistor"]
    names = {key: f"@n.{INSTANCES[key[0]]}.{key[1].lower()}" for key in devices}
    vectors = ["v(clk)", "v(vdd)"] + [f"{names[key]}[{part}]" for key in devices for part in ("gm", "gds")]
    vectors += [f"v({INSTANCES['trim_dac']}.{net})" for net in held]
    lets = {key: f"noise_r{index}" for index, key in enumerate(others)}
    control = [f"let {lets[key]} = 1/@r.{INSTANCES[key[0]]}.{key[1].lower()}[resistance]" for key in others]
    control += [f"print {name}" for name in lets.values()]
    # the clock buffer settles from its initial conditions over START + 4 cycles at ss
    stop = (sampler_timing.START + cycles + 3) * PERIOD
    transient = sampler_timing.transient(stop, vectors, "operating")
    deck = preamble + "\n".join([
        drive,
        sampler_timing.code_sources(32),
        inputs(threshold),
        ".save " + " ".join(vectors),
        transient.replace(".endc", "\n".join(control + [".endc"]), 1),
    ])
    log = spice.run(deck, folder, "operating")
    time, columns = spice.read_vectors(folder / "operating.txt", vectors)
    vdd = float(np.median(columns["v(vdd)"]))

    edges = measure.crossings(time, columns["v(clk)"], vdd / 2, "rise")
    edges = edges[(edges + KNOTS[0] > (sampler_timing.START - 1) * PERIOD) & (edges + KNOTS[-1] < time[-1])]
    if len(edges) < cycles:
        raise spice.SpiceError(f"{len(edges)} whole windows in the operating run, {cycles} needed")
    edges = edges[-cycles:]
    if np.any(np.abs(np.diff(edges) - PERIOD) > 0.01 * PERIOD):
        raise spice.SpiceError(f"clock edges {np.diff(edges) * 1e12} ps apart, expected {PERIOD * 1e12:.2f} ps")

    conductance = {}
    for key in devices:
        wave = columns[f"{names[key]}[gm]"] + columns[f"{names[key]}[gds]"]
        values = np.max([np.interp(edge + KNOTS, time, wave) for edge in edges], axis=0)
        if not np.all(np.isfinite(values)) or values.min() < -0.01 * max(values.max(), 1e-12):
            raise spice.SpiceError(f"{key[0]} {key[1]}: conductance {values.min():.3e} S in the window")
        conductance[key] = np.clip(values, 0, None)
    read = spice.measures(log, list(lets.values()))
    for key in others:
        value = read[lets[key]]
        if not math.isfinite(value) or value <= 0:
            raise spice.SpiceError(f"{key[0]} {key[1]}: conductance {value!r} S")
        conductance[key] = np.full(KNOTS.size, value)

    # The buffer's phase still wanders by a few tenths of a picosecond a cycle here, so the knots
    # follow the edge of the period that is replayed.
    clock = clock_period(time, columns["v(clk)"], edges[-1])
    rising = measure.crossings(clock[:, 0], clock[:, 1], vdd / 2, "rise")
    if rising.size != 1:
        raise spice.SpiceError(f"the replayed clock period rises {rising.size} times")

    levels = {}
    for net in held:
        wave = columns[f"v({INSTANCES['trim_dac']}.{net})"][time > edges[-1] - PERIOD]
        if np.ptp(wave) > 2e-3:
            raise spice.SpiceError(f"trim_dac net {net} moves by {np.ptp(wave) * 1e3:.1f} mV, so it cannot be held")
        levels[net] = float(np.mean(wave))
    return {"phase": float(rising[0]), "clock": clock, "held": levels, "conductance": conductance}


def clock_period(time, clock, last_edge, resolution=0.25e-12, tolerance=0.5e-3):
    """One period of the clock before last_edge, as (phase, volts) rows from 0 to PERIOD, with the
    points that straight lines between their neighbours miss by under tolerance left out.

    The period is cut where the clock sits low, a quarter period before a rising edge, because the
    buffer's phase still wanders and a cut on an edge leaves a step in the replay.
    """
    start = last_edge - 1.25 * PERIOD
    if start < time[0]:
        raise spice.SpiceError("no whole clock period in the operating run")
    offsets = np.linspace(0, PERIOD, int(round(PERIOD / resolution)) + 1)
    taken = np.interp(start + offsets, time, clock)
    if abs(taken[0] - taken[-1]) > 5e-3:
        raise spice.SpiceError(f"the clock moved {abs(taken[0] - taken[-1]) * 1e3:.1f} mV over a period")
    phases = (start + offsets[:-1]) % PERIOD
    order = np.argsort(phases)
    phases, taken = phases[order], taken[:-1][order]
    grid = offsets
    volts = np.interp(grid, np.concatenate([[phases[-1] - PERIOD], phases, [phases[0] + PERIOD]]),
                      np.concatenate([[taken[-1]], taken, [taken[0]]]))
    kept = [0]
    end = 1
    while end < grid.size - 1:
        base = kept[-1]
        inside = slice(base + 1, end + 2)
        line = np.interp(grid[inside], grid[[base, end + 1]], volts[[base, end + 1]])
        if np.abs(line - volts[inside]).max() > tolerance:
            kept.append(end)
        end += 1
    kept.append(grid.size - 1)
    return np.column_stack([grid[kept], volts[kept]])


def replay_drive(drive, clock):
    """The drive with the clock buffer swapped for a behavioural source that repeats one period of
    the buffer's own clk, taken with the sampler and trim DAC on it.

    The buffer was over half of the deck's devices, and the noise run took 2.6 times as long
    with it.
    """
    buffer = sampler_timing.clock_drive()
    if drive.count(buffer) != 1:
        raise spice.SpiceError("no clock buffer in the sampler drive")
    table = ", ".join(f"{phase:.9e}, {volts:.6e}" for phase, volts in clock)
    replay = "\n".join([
        f"Bclock_phase clock_phase 0 V=time-{PERIOD:.9e}*floor(time/{PERIOD:.9e})",
        "Rclock_phase clock_phase 0 1meg",
        f"Bclock clk 0 V=pwl(v(clock_phase), {table})",
    ])
    return drive.replace(buffer, replay)


# noise currents

def knot_sigmas(conductance, kelvin):
    """Current sigma at each knot of a source with the density 4kT gamma g (A^2/Hz), g taken at the knot.

    Straight lines between independent knot values a apart have the one-sided density
    2 sigma^2 a at low frequency, where a is the area under each knot's triangle. The first and
    last knots stay at zero.
    """
    conductance = np.asarray(conductance, float)
    if conductance.shape != KNOTS.shape:
        raise ValueError(f"{conductance.size} conductances for {KNOTS.size} knots")
    area = np.zeros(KNOTS.size)
    area[1:-1] = (KNOTS[2:] - KNOTS[:-2]) / 2
    sigma = np.zeros(KNOTS.size)
    sigma[1:-1] = np.sqrt(4 * BOLTZMANN * kelvin * GAMMA * conductance[1:-1] / (2 * area[1:-1]))
    return sigma


def draw_currents(seed, sigmas, count):
    """Noise currents at the knots of count windows, {key: array (count, knots)}, drawn in the
    order of the sorted keys so that a source switched off leaves every other draw unchanged."""
    generator = np.random.default_rng(seed)
    return {key: generator.standard_normal((count, KNOTS.size)) * sigmas[key] for key in sorted(sigmas)}


def check_draws(currents, sigma, name, tolerance=0.1):
    """The knot values of one source must have its sigma at every knot, no mean and no repeats.

    A source without noise must be zero.
    """
    currents, sigma = np.asarray(currents, float), np.asarray(sigma, float)
    if currents.ndim != 2 or currents.shape[1] != sigma.size:
        raise ValueError(f"{name}: {currents.shape} knot values against {sigma.size} knots")
    live = sigma > 0
    if np.any(currents[:, ~live] != 0):
        raise ValueError(f"{name}: a knot set to no noise carries current")
    if not live.any():
        return
    unit = (currents[:, live] / sigma[live]).ravel()
    if unit.size < 100:
        raise ValueError(f"{name}: {unit.size} draws, too few to check")
    repeats = np.mean(unit[1:] == unit[:-1])
    spread, mean = float(np.std(unit)), float(np.mean(unit))
    if repeats > 0 or abs(spread - 1) > tolerance or abs(mean) > 5 / math.sqrt(unit.size):
        raise ValueError(f"{name}: draws repeat {repeats:.1%} of the time, spread {spread:.3f} and mean "
                         f"{mean:.3f} of sigma")


def source_name(element):
    return f"noise_{element.lower()}"


def noise_file(edges, currents, keys):
    """Text of a filesource file: time, then each key's current in microamps, at every knot of
    every window after a row of zeros at time 0."""
    moments = (np.asarray(edges, float)[:, None] + KNOTS).ravel()
    if np.any(np.diff(moments) <= 0) or moments[0] <= 0:
        raise ValueError("the noise windows overlap or start before time 0")
    table = np.column_stack([moments] + [np.asarray(currents[key], float).ravel() / MICROAMPS for key in keys])
    table = np.vstack([np.zeros(table.shape[1]), table])
    rows = [" ".join(f"{value:.9e}" if index == 0 else f"{value:.6e}" for index, value in enumerate(row))
            for row in table]
    return "\n".join(rows) + "\n"


def noise_cells(netlist, found, edges, currents, held=None):
    """Copies of the sampler and the trim DAC named *_noise, each element with a current in currents
    given its source, and the DAC's static logic swapped for its levels held (held maps each net to
    its volts). Returns the cells' text and {file name: text} of the files that their sources play."""
    copies, files = [], {}
    for cell in INSTANCES:
        text = subckt_text(netlist, cell)
        text = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_noise", text, count=1,
                      flags=re.IGNORECASE | re.MULTILINE)
        sources = []
        if cell == "trim_dac" and held is not None:
            names, nets = static_logic(netlist, cell)
            if sorted(held) != nets:
                raise ValueError(f"held nets {sorted(held)} are not the static logic's {nets}")
            dropped = {name.lower() for name in names}
            text = "\n".join(line for line in text.splitlines()
                             if not line.split() or line.split()[0].lower() not in dropped) + "\n"
            sources += [f"Vhold_{net} {net} vss {held[net]:.6e}" for net in nets]
        keys = [key for key in sorted(currents) if key[0] == cell and np.any(currents[key])]
        if keys:
            name = f"noise_{cell}.txt"
            files[name] = noise_file(edges, currents, keys)
            outputs = " ".join(f"{source_name(key[1])} 0" for key in keys)
            ones, zeros = " ".join("1" for _ in keys), " ".join("0" for _ in keys)
            sources += [f"anoise %vd([{outputs}]) noise_file",
                        f'.model noise_file filesource (file="{name}" amploffset=[{zeros}] amplscale=[{ones}] '
                        "timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
            for key in keys:
                plus, minus, _ = found[key]
                sources.append(f"G{source_name(key[1])} {plus} {minus} {source_name(key[1])} 0 {MICROAMPS:g}")
        text = re.sub(r"^\.ends\b", "\n".join(sources) + "\n.ends", text, count=1, flags=re.IGNORECASE | re.MULTILINE)
        copies.append(text)
    return "".join(copies), files


def knot_source(phase):
    """A source that repeats every period with a breakpoint at every knot, so that the run steps
    onto each knot of the noise currents and integrates their straight lines exactly."""
    moments = np.unique(np.round((phase + KNOTS) % PERIOD, 16))
    moments = moments[(moments > 1e-15) & (moments < PERIOD - 1e-15)]
    points = " ".join(f"{moment:.9e} 0" for moment in [0.0, *moments, PERIOD])
    return f"Vknots knots 0 PWL({points}) r=0\nRknots knots 0 1meg"


# deck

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


# decisions

def schedule(phase, levels, decisions):
    """Input steps (time, change) and the (read time, level) of every decision, levels taken in turn.

    Decision k is taken on the clock edge START + k cycles after the start.
    """
    steps, reads = [], []
    for index, level in enumerate(levels):
        for count in range(decisions):
            edge = phase + (sampler_timing.START + index * decisions + count) * PERIOD
            if count == 0 and index > 0:
                steps.append((edge - (1 - CHANGE) * PERIOD, level - levels[index - 1]))
            reads.append((edge + READ * PERIOD, level))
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


def check_replay(time, clock, vdd, edges, tolerance=0.02):
    """The replayed clock must cross half the supply at the edges that the knots were placed on.

    A knot lies on each edge, so the run has a point there.
    """
    error = np.abs(np.interp(edges, time, clock) - vdd / 2)
    if error.max() > tolerance * vdd:
        raise spice.SpiceError(f"the replayed clock is {error.max() * 1e3:.1f} mV off half the supply at a knot's edge")


def check_applied(time, played, edges, currents, name):
    """The current that the run plays for one source (in microamps) must follow the straight lines
    between its knot values at every point of the run."""
    moments = (np.asarray(edges)[:, None] + KNOTS).ravel()
    expected = np.interp(time, moments, np.asarray(currents).ravel())
    error = np.abs(np.asarray(played) * MICROAMPS - expected).max()
    if error > 1e-3 * np.abs(currents).max():
        raise spice.SpiceError(f"{name}: the run's current misses its knot values by {error:.3e} A")


def check_knots(time, edges, tolerance=0.1e-12):
    """The run must step onto every knot, to within tolerance.

    ngspice lands a few breakpoints in a hundred up to 0.05 ps away from them.
    """
    moments = (np.asarray(edges)[:, None] + KNOTS).ravel()
    moments = moments[moments < time[-1]]
    after = np.clip(np.searchsorted(time, moments), 1, len(time) - 1)
    distance = np.minimum(np.abs(time[after] - moments), np.abs(time[after - 1] - moments))
    if distance.max() > tolerance:
        raise spice.SpiceError(f"the run passes a knot {distance.max() * 1e12:.3f} ps away")


def run_levels(folder, preamble, cells, drive, phase, levels, decisions, currents, reference, name):
    """Decision record of the noisy sampler at each level in turn, after checks that the clock
    replay lines up with the knots and that the reference source plays its knot values.

    cells is the (text, files) pair that noise_cells returns.
    """
    steps, reads = schedule(phase, levels, decisions)
    edges = [moment - READ * PERIOD for moment, _ in reads]
    stop = reads[-1][0] + 2e-12
    cells, files = cells
    for file_name, text in files.items():
        (Path(folder) / file_name).write_text(text)
    live = bool(np.any(currents[reference]))
    played = f"v({INSTANCES[reference[0]]}.{source_name(reference[1])})"
    vectors = ["v(outp)", "v(outn)", "v(vdd)", "v(clk)"] + ([played] if live else [])
    deck = preamble + cells + "\n".join([
        drive,
        sampler_timing.code_sources(32),
        inputs(levels[0], steps),
        knot_source(phase),
        ".save " + " ".join(vectors),
        sampler_timing.transient(stop, vectors, name, step=STEP),
    ])
    spice.run(deck, folder, name)
    time, columns = spice.read_vectors(folder / f"{name}.txt", vectors)
    vdd = float(np.median(columns["v(vdd)"]))
    check_replay(time, columns["v(clk)"], vdd, edges)
    check_knots(time, edges)
    if live:
        check_applied(time, columns[played], edges, currents[reference], f"{reference[0]} {reference[1]}")
    return decision_record(time, columns["v(outp)"], columns["v(outn)"], vdd, reads)


def noise_edges(phase, levels, decisions):
    _, reads = schedule(phase, levels, decisions)
    return np.array([moment - READ * PERIOD for moment, _ in reads])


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


def upper_bound(sigma, error):
    """The figure that the model and every margin take: the fitted sigma plus two standard errors."""
    if not (math.isfinite(sigma) and math.isfinite(error)) or sigma <= 0 or error <= 0:
        raise ValueError(f"sigma {sigma!r} with standard error {error!r} has no bound")
    return sigma + 2 * error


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

def select(sigmas, only):
    """The sigmas with every element outside only set to zero; None keeps them all."""
    if only is None:
        return dict(sigmas)
    names = {name for _, name in sigmas}
    unknown = [name for name in only if name not in names]
    if unknown:
        raise ValueError(f"no noisy element {', '.join(unknown)}")
    return {key: value if key[1] in only else np.zeros_like(value) for key, value in sigmas.items()}


def prepare(folder, threshold=None):
    """Everything the noise runs share at the corner of the run: the operating cycle at the
    threshold (searched here when None), the noisy elements and the corner's seed and temperature."""
    folder = Path(folder)
    preamble = spice.preamble("* sampler input-referred noise")
    header = os.environ["SIGNOFF_HEADER"]
    seed = header_seed(header)
    kelvin = temperature(header)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = elements(netlist)
    drive = bare_drive()
    if threshold is None:
        # at ss the clock buffer needs the default START + 4 cycles: after START + 2 its period was 4 % off
        edge = sampler_timing.clock_edges(folder, preamble, drive, step=2e-12)
        threshold = sampler_timing.threshold_sweep(folder, preamble, drive, edge, (32,), 1.5e-3,
                                                   first=(12e-3, 10))[0]
    operating = operating_cycle(folder, preamble, drive, threshold, found, static_logic(netlist)[1])
    sigmas = {key: knot_sigmas(value, kelvin) for key, value in operating["conductance"].items()}
    return {"folder": folder, "preamble": preamble, "netlist": netlist, "found": found, "threshold": threshold,
            "drive": noise_drive(replay_drive(drive, operating["clock"])), "operating": operating,
            "phase": operating["phase"], "sigmas": sigmas, "seed": seed, "kelvin": kelvin}


def decisions_at(setup, levels, decisions, scale=1.0, only=None, name="levels"):
    """Decision record of the noisy sampler at each level in turn, every source scaled by scale
    and only the elements named in only keeping theirs (None for all)."""
    sigmas = select({key: scale * value for key, value in setup["sigmas"].items()}, only)
    edges = noise_edges(setup["phase"], levels, decisions)
    currents = draw_currents(setup["seed"], sigmas, edges.size)
    for key in sorted(currents):
        check_draws(currents[key], sigmas[key], f"{key[0]} {key[1]}")
    reference = max(sorted(sigmas), key=lambda key: sigmas[key].max())
    cells = noise_cells(setup["netlist"], setup["found"], edges, currents, setup["operating"]["held"])
    return run_levels(setup["folder"], setup["preamble"], cells, setup["drive"], setup["phase"], levels, decisions,
                      currents, reference, name)


def quiet_threshold(setup, name="quiet"):
    """Threshold at code 32 of the noise run's own deck with no sources, searched as sampler_timing does."""
    cells, _ = noise_cells(setup["netlist"], {}, [], {}, setup["operating"]["held"])
    return sampler_timing.threshold_sweep(setup["folder"], setup["preamble"] + cells, setup["drive"], setup["phase"],
                                          (32,), 1.5e-3, first=(12e-3, 10), name=name)[0]


def characterise(folder, threshold=None, scale=1.0, spacing=SPACING, decisions=DECISIONS, only=None):
    """Input-referred noise of the sampler at trim code 32, at the corner of the run.

    threshold is the noiseless threshold at code 32 in volts (searched here when None). scale
    multiplies every source, so 0 gives the same deck and time steps without noise, and only
    names the elements that keep their sources (None for all).
    """
    setup = prepare(folder, threshold)
    path = setup["folder"] / "decisions.txt"
    write_record(path, decisions_at(setup, spaced(setup["threshold"], spacing), decisions, scale, only))
    centre, sigma, error = fit_cumulative(read_record(path))
    return {"sigma": sigma, "error": error, "bound": upper_bound(sigma, error), "threshold": centre,
            "searched": setup["threshold"], "decisions": decisions, "spacing": spacing,
            "conductance": setup["operating"]["conductance"], "kelvin": setup["kelvin"],
            "elements": sorted(setup["found"])}
