# sampler noise: the fit of decision counts, its bound, and the noise run's sources and deck

import math
import re
import shutil

import numpy as np
import pytest

from flexreach import sampler_noise as sn
from flexreach import spice

THRESHOLD = 0.4e-3
SIGMA = 3e-3
ROOT = spice.ROOT


def decisions(sigma, spacing=SIGMA, count=400, seed=7, threshold=THRESHOLD):
    """Record of a sampler with Gaussian noise of sigma at five levels about its threshold."""
    rng = np.random.default_rng(seed)
    levels = np.repeat(sn.spaced(threshold, spacing), count)
    ones = levels + rng.normal(0.0, sigma, levels.size) > threshold
    return np.column_stack([levels, ones.astype(float)])


def exact_record(sigma=2.5e-3, threshold=1e-3, per_level=1000, spacing=2e-3):
    """Counts that follow Phi exactly at five levels."""
    rows = []
    for level in sn.spaced(threshold, spacing):
        ones = round(per_level * 0.5 * math.erfc(-(level - threshold) / sigma / math.sqrt(2)))
        rows += [(level, 1.0)] * ones + [(level, 0.0)] * (per_level - ones)
    return np.array(rows)


# fit

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_known_sigma_recovered(seed):
    threshold, sigma, error = sn.fit_cumulative(decisions(SIGMA, seed=seed))
    assert sigma == pytest.approx(SIGMA, rel=0.1)
    assert threshold == pytest.approx(THRESHOLD, abs=0.3 * SIGMA)
    assert 0 < error < 0.1 * SIGMA


def test_twice_the_noise_is_told_apart():
    _, once, _ = sn.fit_cumulative(decisions(SIGMA))
    _, twice, _ = sn.fit_cumulative(decisions(2 * SIGMA, spacing=2 * SIGMA))
    assert twice / once == pytest.approx(2, rel=0.15)


def test_threshold_follows_an_offset():
    threshold, _, _ = sn.fit_cumulative(decisions(SIGMA, threshold=-5e-3))
    assert threshold == pytest.approx(-5e-3, abs=0.3 * SIGMA)


def test_order_of_rows_does_not_matter():
    record = decisions(SIGMA)
    forward = sn.fit_cumulative(record)
    assert sn.fit_cumulative(record[::-1]) == pytest.approx(forward, rel=1e-9)
    shuffled = record[np.random.default_rng(5).permutation(len(record))]
    assert sn.fit_cumulative(shuffled) == pytest.approx(forward, rel=1e-9)


def test_levels_given_high_to_low():
    rng = np.random.default_rng(11)
    levels = np.repeat(sn.spaced(THRESHOLD, SIGMA)[::-1], 400)
    ones = levels + rng.normal(0.0, SIGMA, levels.size) > THRESHOLD
    _, sigma, _ = sn.fit_cumulative(np.column_stack([levels, ones]))
    assert sigma == pytest.approx(SIGMA, rel=0.1)


def test_exact_cumulative_is_fitted_exactly():
    threshold, sigma, _ = sn.fit_cumulative(exact_record())
    assert sigma == pytest.approx(2.5e-3, rel=0.01)
    assert threshold == pytest.approx(1e-3, abs=2e-5)


def test_standard_error_shrinks_as_the_root_of_the_decisions():
    _, _, few = sn.fit_cumulative(exact_record(per_level=200))
    _, _, many = sn.fit_cumulative(exact_record(per_level=800))
    assert few / many == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("garble", ["three columns", "one column", "nan", "infinite", "all ones", "all zeros",
                                    "four levels", "decision of 2", "empty", "separated", "falling"])
def test_garbled_record_raises(garble):
    record = decisions(SIGMA)
    if garble == "three columns":
        record = np.column_stack([record, record[:, 1]])
    elif garble == "one column":
        record = record[:, :1]
    elif garble == "nan":
        record[17, 0] = np.nan
    elif garble == "infinite":
        record[17, 1] = np.inf
    elif garble == "all ones":
        record[:, 1] = 1
    elif garble == "all zeros":
        record[:, 1] = 0
    elif garble == "four levels":
        record = record[record[:, 0] < record[:, 0].max()]
    elif garble == "decision of 2":
        record[3, 1] = 2
    elif garble == "empty":
        record = np.zeros((0, 2))
    elif garble == "separated":
        record[:, 1] = record[:, 0] > THRESHOLD
    elif garble == "falling":
        record[:, 1] = 1 - record[:, 1]
    with pytest.raises(ValueError):
        sn.fit_cumulative(record)


def test_record_file_round_trip(tmp_path):
    record = decisions(SIGMA, count=50)
    sn.write_record(tmp_path / "decisions.txt", record)
    assert np.array_equal(sn.read_record(tmp_path / "decisions.txt"), np.round(record, 9))


@pytest.mark.parametrize("text", [None, "", "# input_v decision\n1e-3 1 0\n2e-3 0 1\n", "# input_v decision\nhigh 1\n"])
def test_missing_or_garbled_file_raises(tmp_path, text):
    path = tmp_path / "decisions.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        sn.fit_cumulative(sn.read_record(path))


# bound

def test_bound_is_the_estimate_plus_two_standard_errors():
    assert sn.upper_bound(5.0e-3, 0.4e-3) == pytest.approx(5.8e-3, rel=1e-12)
    _, sigma, error = sn.fit_cumulative(exact_record(per_level=300))
    assert sn.upper_bound(sigma, error) == pytest.approx(sigma + 2 * error, rel=1e-12)
    assert sn.upper_bound(sigma, error) > sigma + 1.9 * error


@pytest.mark.parametrize("sigma, error", [(5e-3, 0.0), (5e-3, -1e-4), (0.0, 1e-4), (math.nan, 1e-4), (5e-3, math.inf)])
def test_bound_of_a_bad_fit_raises(sigma, error):
    with pytest.raises(ValueError):
        sn.upper_bound(sigma, error)


# decisions read from the latch

def test_decisions_read_from_outputs():
    time = np.linspace(0, 1e-9, 1001)
    outp = np.where(time < 0.5e-9, 0.7, 0.0)
    record = sn.decision_record(time, outp, 0.7 - outp, 0.7, [(0.2e-9, 1e-3), (0.8e-9, -1e-3)])
    assert record.tolist() == [[1e-3, 1.0], [-1e-3, 0.0]]


def test_undecided_latch_raises():
    time = np.linspace(0, 1e-9, 1001)
    outp = np.full_like(time, 0.36)
    with pytest.raises(Exception, match="undecided"):
        sn.decision_record(time, outp, 0.7 - outp, 0.7, [(0.2e-9, 1e-3)])


def test_run_stopped_before_its_last_decision_raises():
    time = np.linspace(0, 1e-9, 1001)
    outp = np.full_like(time, 0.7)
    with pytest.raises(Exception, match="before its last decision"):
        sn.decision_record(time, outp, 0.7 - outp, 0.7, [(0.2e-9, 1e-3), (1.2e-9, 1e-3)])


def test_schedule_holds_each_level_for_its_decisions():
    steps, reads = sn.schedule(10e-12, [1.0, 2.5, -1.0], 3)
    assert [level for _, level in reads] == [1.0] * 3 + [2.5] * 3 + [-1.0] * 3
    moments = [moment for moment, _ in reads]
    assert np.diff(moments) == pytest.approx(np.full(8, sn.PERIOD))
    assert [change for _, change in steps] == [1.5, -3.5]
    edges = np.array(moments) - sn.READ * sn.PERIOD
    # the input moves after the clock falls on the last edge at the old level, and settles before the
    # next edge's first knot
    for (moment, _), last in zip(steps, (2, 5)):
        assert edges[last] + sn.PERIOD / 2 < moment < moment + sn.RAMP < edges[last + 1] + sn.KNOTS[0]


def test_input_steps_are_smooth_and_signed():
    text = sn.inputs(-8e-3, [(1e-9, 4e-3)])
    assert "PWL" not in text
    assert "Bdp dp 0 V=0.525+(-8.000000e-03 + 4.000000e-03*0.5*(1-cos(" in text
    assert "Bdn dn 0 V=0.525-(-8.000000e-03 + 4.000000e-03*0.5*(1-cos(" in text


# noisy elements of the project's netlist

def project_netlist():
    return "".join((ROOT / f"circuits/{cell}.sp").read_text() for cell in ("sampler", "trim_dac", "clkbuf"))


def test_every_conducting_device_is_noisy():
    found = sn.elements(project_netlist())
    devices = {name for (cell, name), (_, _, kind) in found.items() if kind == "device"}
    assert set(sn.LATCH) <= devices
    assert {"Ntail", "Ninp", "Ninn", "Npxp", "Npxn", "Nan", "Nap", "Nat"} <= devices
    # the output buffers, the SR latch and the DAC's logic carry none
    assert not devices & {"Nbp", "Npbp", "Nssn", "Nkp", "Npkp", "Nup5", "Nib0"}
    assert found["sampler", "Nra"][:2] == ("ra", "xp")
    assert found["sampler", "Npqb"][:2] == ("rb", "vdd")


def test_dac_resistors_are_noisy():
    found = sn.elements(project_netlist())
    resistors = {name for (cell, name), (_, _, kind) in found.items() if kind == "resistor"}
    assert {"Rs", "Rlp", "Rln", "Rup0", "Run5", "Rzp", "Rzn"} <= resistors
    assert all(cell == "trim_dac" for (cell, _), (_, _, kind) in found.items() if kind == "resistor")


def test_resized_devices_need_no_change():
    text = re.sub(r"nfin=(\d+)", lambda match: f"nfin={2 * int(match.group(1))}", project_netlist())
    assert sorted(sn.elements(text)) == sorted(sn.elements(project_netlist()))


def test_a_device_added_on_the_latch_is_noisy():
    text = project_netlist().replace("* precharge\n", "* precharge\nNextra ra clk vdd vdd pmos_lvt l=20n nfin=1\n", 1)
    assert sn.elements(text)["sampler", "Nextra"][:2] == ("ra", "vdd")


@pytest.mark.parametrize("device", ["Nra", "Nprb", "Npqa", "Nap"])
def test_a_missing_device_raises_by_name(device):
    text = re.sub(rf"^{device} \S+", f"Nother{device[1:]} nowhere", project_netlist(), flags=re.MULTILINE)
    with pytest.raises(spice.SpiceError, match=device):
        sn.elements(text)


def test_static_logic_is_the_dac_bits_and_units():
    names, nets = sn.static_logic(project_netlist())
    assert {"Nib0", "Npib5", "Nup0", "Npun5", "Nzp", "Npzn"} <= set(names)
    assert not set(names) & {"Nan", "Nap", "Nat"}
    assert "up5" in nets and "b0" in nets
    assert not set(nets) & set(sn.DAC_NETS)
    assert not set(nets) & {"t0", "vdd", "vss", "vbn"}


# source sizes

def test_knot_sigma_known_answer():
    # 4kT gamma g / (2a) at 300 K and 1 mS: a is 2 ps on the fine knots and 4 ps on the coarse ones
    sigma = sn.knot_sigmas(np.full(sn.KNOTS.size, 1e-3), 300.0)
    fine = int(np.argmin(np.abs(sn.KNOTS)))
    coarse = 2
    assert sn.KNOTS[fine + 1] - sn.KNOTS[fine - 1] == pytest.approx(4e-12)
    assert sn.KNOTS[coarse + 1] - sn.KNOTS[coarse - 1] == pytest.approx(8e-12)
    assert sigma[fine] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 * sn.GAMMA * 1e-3 / 4e-12))
    assert sigma[fine] == pytest.approx(2.035e-6, rel=0.01)
    assert sigma[coarse] == pytest.approx(sigma[fine] / math.sqrt(2))
    assert sigma[0] == 0 and sigma[-1] == 0


def test_sources_follow_the_conductance_through_the_window():
    # a precharge device that switches off at the clock edge: no noise after it, full noise before
    conductance = np.where(sn.KNOTS < 0, 2e-4, 0.0)
    sigma = sn.knot_sigmas(conductance, 300.0)
    assert np.all(sigma[sn.KNOTS >= 0] == 0)
    before = (sn.KNOTS < 0) & (sn.KNOTS > sn.KNOTS[0])
    expected = np.sqrt(4 * 1.380649e-23 * 300 * 2e-4 / (2 * np.gradient(sn.KNOTS)[before]))
    assert sigma[before] == pytest.approx(expected, rel=1e-9)


def test_knot_sigmas_need_one_conductance_a_knot():
    with pytest.raises(ValueError):
        sn.knot_sigmas(np.full(sn.KNOTS.size - 1, 1e-3), 300.0)


def test_window_integral_has_the_thermal_density():
    # the charge that a source moves over its window has the variance 2kT gamma g L of white noise
    # with the one-sided density 4kT gamma g, L being the window less half a knot at each end
    g, kelvin = 1e-3, 300.0
    sigma = sn.knot_sigmas(np.full(sn.KNOTS.size, g), kelvin)
    currents = sn.draw_currents(3, {("sampler", "Ninp"): sigma}, 20000)["sampler", "Ninp"]
    charges = np.trapezoid(currents, sn.KNOTS, axis=1)
    length = sn.KNOTS[-1] - sn.KNOTS[0] - (sn.KNOTS[1] - sn.KNOTS[0]) / 2 - (sn.KNOTS[-1] - sn.KNOTS[-2]) / 2
    expected = 2 * 1.380649e-23 * kelvin * sn.GAMMA * g * length
    assert np.var(charges) == pytest.approx(expected, rel=0.05)


def test_draws_repeat_with_the_seed_and_survive_a_source_switched_off():
    sigmas = {("sampler", "Ninp"): np.ones(sn.KNOTS.size), ("sampler", "Nra"): np.ones(sn.KNOTS.size)}
    first = sn.draw_currents(1, sigmas, 50)
    again = sn.draw_currents(1, sigmas, 50)
    assert np.array_equal(first["sampler", "Nra"], again["sampler", "Nra"])
    quiet = sn.draw_currents(1, sn.select(sigmas, ["Nra"]), 50)
    assert np.array_equal(quiet["sampler", "Nra"], first["sampler", "Nra"])
    assert not np.any(quiet["sampler", "Ninp"])
    assert not np.array_equal(sn.draw_currents(2, sigmas, 50)["sampler", "Nra"], first["sampler", "Nra"])


def test_latch_alone_keeps_only_the_latch_sources():
    sigmas = {("sampler", name): np.full(sn.KNOTS.size, 1e-6) for name in ("Ninp", "Ntail") + sn.LATCH}
    latch = sn.select(sigmas, sn.LATCH)
    assert all(latch["sampler", name].max() == 1e-6 for name in sn.LATCH)
    assert latch["sampler", "Ninp"].max() == 0 and latch["sampler", "Ntail"].max() == 0
    with pytest.raises(ValueError, match="Nnone"):
        sn.select(sigmas, ["Nnone"])


def test_fresh_draws_pass():
    sigma = sn.knot_sigmas(np.full(sn.KNOTS.size, 1e-3), 300.0)
    currents = sn.draw_currents(5, {"key": sigma}, 200)["key"]
    sn.check_draws(currents, sigma, "Ninp")


@pytest.mark.parametrize("fault", ["frozen", "twice", "half", "biased", "too few", "live end"])
def test_bad_draws_raise(fault):
    sigma = sn.knot_sigmas(np.full(sn.KNOTS.size, 1e-3), 300.0)
    currents = sn.draw_currents(5, {"key": sigma}, 200)["key"]
    if fault == "frozen":
        currents[50:] = currents[49]
    elif fault == "twice":
        currents *= 2
    elif fault == "half":
        currents /= 2
    elif fault == "biased":
        currents += 0.5 * sigma
    elif fault == "too few":
        currents = currents[:3]
    elif fault == "live end":
        currents[7, -1] = 1e-9
    with pytest.raises(ValueError):
        sn.check_draws(currents, sigma, "Ninp")


# deck text

def read_noise_file(text):
    table = np.array([[float(value) for value in line.split()] for line in text.splitlines()])
    assert np.all(np.diff(table[:, 0]) > 0) and not table[0].any()
    return table


def test_noise_file_carries_the_knot_values():
    edges = 1e-9 + sn.PERIOD * np.arange(7)
    sigma = sn.knot_sigmas(np.full(sn.KNOTS.size, 1e-3), 300.0)
    currents = sn.draw_currents(9, {"a": sigma, "b": 2 * sigma}, edges.size)
    table = read_noise_file(sn.noise_file(edges, currents, ["b", "a"]))
    assert table.shape == (1 + edges.size * sn.KNOTS.size, 3)
    assert table[1:, 0] == pytest.approx((edges[:, None] + sn.KNOTS).ravel(), rel=1e-9)
    # columns in the order given, in microamps
    assert table[1:, 1] == pytest.approx(currents["b"].ravel() / 1e-6, rel=1e-5, abs=1e-9)
    assert table[1:, 2] == pytest.approx(currents["a"].ravel() / 1e-6, rel=1e-5, abs=1e-9)
    # every window starts and ends at zero, so nothing flows between windows
    first, last = table[1::sn.KNOTS.size], table[sn.KNOTS.size::sn.KNOTS.size]
    assert not first[:, 1:].any() and not last[:, 1:].any()


def test_overlapping_windows_raise():
    edges = 1e-9 + 40e-12 * np.arange(3)
    currents = {"a": np.zeros((3, sn.KNOTS.size))}
    with pytest.raises(ValueError, match="overlap"):
        sn.noise_file(edges, currents, ["a"])


def test_noise_cells_give_every_live_element_its_source():
    netlist = project_netlist()
    found = sn.elements(netlist)
    edges = 1e-9 + sn.PERIOD * np.arange(3)
    sigmas = sn.select({key: np.full(sn.KNOTS.size, 1e-6) for key in found}, sn.LATCH + ("Nan", "Rs"))
    currents = sn.draw_currents(1, sigmas, edges.size)
    _, nets = sn.static_logic(netlist)
    text, files = sn.noise_cells(netlist, found, edges, currents, {net: 0.1 for net in nets})
    sampler, dac = text.split(".subckt trim_dac_noise")
    assert sampler.startswith(".subckt sampler_noise ")
    for name in sn.LATCH:
        drain, source, _ = found["sampler", name]
        assert f"Gnoise_{name.lower()} {drain} {source} noise_{name.lower()} 0 1e-06" in sampler
    outputs = " ".join(f"noise_{name.lower()} 0" for name in sorted(sn.LATCH))
    assert f"anoise %vd([{outputs}]) noise_file" in sampler
    assert 'file="noise_sampler.txt" amploffset=[0 0 0 0 0 0] amplscale=[1 1 1 1 1 1]' in sampler
    assert "Gnoise_nan xn atail noise_nan 0 1e-06" in dac and "Gnoise_rs gp gn noise_rs 0 1e-06" in dac
    assert "Gnoise_ninp" not in sampler and "Gnoise_nat" not in dac
    table = read_noise_file(files["noise_sampler.txt"])
    assert table[1:, 1] == pytest.approx(currents["sampler", sorted(sn.LATCH)[0]].ravel() / 1e-6, rel=1e-5)
    assert sorted(files) == ["noise_sampler.txt", "noise_trim_dac.txt"]
    # the DAC's logic is held, its analog part kept
    assert "Vhold_up5 up5 vss 1.000000e-01" in dac
    assert not re.search(r"^Nup5 ", dac, flags=re.MULTILINE) and re.search(r"^Nan ", dac, flags=re.MULTILINE)
    with pytest.raises(ValueError, match="held nets"):
        sn.noise_cells(netlist, found, edges, currents, {"up5": 0.1})


def test_quiet_cells_carry_no_source():
    netlist = project_netlist()
    text, files = sn.noise_cells(netlist, sn.elements(netlist), [], {}, None)
    assert files == {} and "Gnoise" not in text and "filesource" not in text
    assert re.search(r"^Nup5 ", text, flags=re.MULTILINE)


def test_replay_swaps_the_clock_buffer():
    clock = np.array([[0.0, 0.0], [5e-12, 0.35], [80e-12, 0.7], [sn.PERIOD, 0.0]])
    drive = sn.replay_drive(sn.bare_drive(), clock)
    assert "Xclock " not in drive and "Vclock_p" not in drive and ".ic v(xclock" not in drive
    assert "Bclock clk 0 V=pwl(v(clock_phase), 0.000000000e+00, 0.000000e+00, 5.000000000e-12, 3.500000e-01" in drive
    assert "Xsampler inp inn clk outp outn xp xn vdd 0 sampler" in drive
    with pytest.raises(spice.SpiceError, match="clock buffer"):
        sn.replay_drive(drive, clock)


def test_noise_drive_swaps_both_cells():
    drive = sn.noise_drive(sn.bare_drive())
    assert "Xsampler inp inn clk outp outn xp xn vdd 0 sampler_noise" in drive
    assert "Xtrim t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd 0 trim_dac_noise" in drive
    assert "retime" not in drive and "Xclock " in drive and "Ibias " in drive


def test_knot_source_breaks_at_every_knot():
    phase = 150e-12
    text = sn.knot_source(phase)
    moments = [float(value) for value in re.search(r"PWL\(([^)]*)\)", text).group(1).split()[0::2]]
    assert moments[0] == 0 and moments[-1] == pytest.approx(sn.PERIOD) and "r=0" in text
    assert np.all(np.diff(moments) > 0)
    assert sorted(moments[1:-1]) == pytest.approx(sorted((phase + sn.KNOTS) % sn.PERIOD), abs=1e-16)


def test_clock_period_is_one_period_thinned():
    time = np.linspace(0, 10 * sn.PERIOD, 20001)
    clock = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * (time - 3e-12) / sn.PERIOD) * 5)
    table = sn.clock_period(time, clock, 8.1 * sn.PERIOD)
    assert table[0, 0] == 0 and table[-1, 0] == pytest.approx(sn.PERIOD) and len(table) < 300
    grid = np.linspace(0, sn.PERIOD, 777)
    assert np.interp(grid, table[:, 0], table[:, 1]) == pytest.approx(np.interp(7 * sn.PERIOD + grid, time, clock),
                                                                       abs=1e-3)


def test_clock_period_is_cut_where_the_clock_is_flat():
    # a buffer whose phase still drifts by 0.3 ps a cycle leaves no step in the replay
    time = np.linspace(0, 10 * sn.PERIOD, 40001)
    drift = 0.3e-12 * time / sn.PERIOD
    clock = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * (time - 3e-12 - drift) / sn.PERIOD) * 5)
    table = sn.clock_period(time, clock, 8 * sn.PERIOD + 3e-12 + sn.PERIOD / 2)
    assert table[0, 1] == table[-1, 1]
    assert np.abs(np.diff(table[:, 1])).max() < 0.1
    with pytest.raises(spice.SpiceError, match="moved"):
        sn.clock_period(time, clock + 10e-3 * time / sn.PERIOD, 8 * sn.PERIOD)


def test_checks_of_the_run_catch_a_shifted_clock_a_wrong_current_and_a_missed_knot():
    edges = 1e-9 + sn.PERIOD * np.arange(4)
    time = np.sort(np.concatenate([np.linspace(0, 2e-9, 4001), (edges[:, None] + sn.KNOTS).ravel()]))
    ramp = lambda shift: np.interp((time - shift) % sn.PERIOD, [0, 20e-12, sn.PERIOD], [0.0, 0.7, 0.0])
    sn.check_replay(time, ramp(edges[0] % sn.PERIOD - 10e-12), 0.7, edges)
    with pytest.raises(spice.SpiceError, match="replayed clock"):
        sn.check_replay(time, ramp(edges[0] % sn.PERIOD - 9e-12), 0.7, edges)
    sigma = sn.knot_sigmas(np.full(sn.KNOTS.size, 1e-3), 300.0)
    currents = sn.draw_currents(4, {"key": sigma}, edges.size)["key"]
    table = read_noise_file(sn.noise_file(edges, {"key": currents}, ["key"]))
    played = np.interp(time, table[:, 0], table[:, 1])
    sn.check_applied(time, played, edges, currents, "Ninp")
    with pytest.raises(spice.SpiceError, match="Ninp"):
        sn.check_applied(time, -played, edges, currents, "Ninp")
    with pytest.raises(spice.SpiceError, match="Ninp"):
        sn.check_applied(time, played * 1e-6, edges, currents, "Ninp")
    # the played current is compared at the run's own points, which may miss a knot slightly
    shifted = np.sort(time + np.where(np.arange(time.size) % 7 == 0, 0.04e-12, 0.0))
    sn.check_applied(shifted, np.interp(shifted, table[:, 0], table[:, 1]), edges, currents, "Ninp")
    sn.check_knots(time, edges)
    sn.check_knots(time + 0.04e-12, edges)
    with pytest.raises(spice.SpiceError, match="knot"):
        sn.check_knots(time + 0.3e-12, edges)
    with pytest.raises(spice.SpiceError, match="knot"):
        sn.check_knots(np.linspace(0, 2e-9, 1001), edges)


def test_header_without_seed_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    with pytest.raises(Exception, match="seed"):
        sn.header_seed(header)
    header.write_text("* tt\n.option seed=3 \n.temp 25\n")
    assert sn.header_seed(header) == 3
    assert sn.temperature(header) == pytest.approx(298.15)


# the sources on transistors, at tt

@pytest.fixture(scope="module")
def noise_setup(tmp_path_factory):
    """The noise run's shared parts at tt on the project's cells, with its noiseless threshold."""
    if shutil.which("ngspice") is None or not spice.OSDI.is_file():
        pytest.fail("ngspice with the ASAP7 models is needed")
    folder = tmp_path_factory.mktemp("noise")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {spice.PDK_ROOT / 'asap7/models/ngspice/7nm_TT.pm'}\n.option seed=1\n"
                      ".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    netlist = folder / "cells.spice"
    netlist.write_text(project_netlist())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {spice.OSDI}\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_HEADER", str(header))
        patch.setenv("SIGNOFF_NETLIST", str(netlist))
        patch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
        # the threshold searched on the noise run's own deck, so the levels below sit within 0.03 mV of it
        setup = sn.prepare(folder, threshold=0.0)
        setup["threshold"] = sn.quiet_threshold(setup)
        yield setup


CLOSE = 0.3e-3


def off_the_step(record, threshold):
    """Decisions that differ from a noiseless sampler's, away from the threshold itself."""
    away = np.abs(record[:, 0] - threshold) > CLOSE / 2
    return int(np.sum(record[away, 1] != (record[away, 0] > threshold)))


def test_quiet_deck_resolves_a_tenth_of_the_noise(noise_setup):
    # with every source off, five levels 0.3 mV apart (under a tenth of the 3.4 mV figure at tt) read
    # as a clean step at the threshold, so that sigma lies below the spacing
    levels = sn.spaced(noise_setup["threshold"], CLOSE)
    record = sn.decisions_at(noise_setup, levels, 3, scale=0.0, name="quiet_levels")
    assert off_the_step(record, noise_setup["threshold"]) == 0
    with pytest.raises(ValueError, match="below the level spacing"):
        sn.fit_cumulative(record)


def test_latch_sources_alone_move_the_decisions(noise_setup):
    # the latch's sources alone turn about two fifths of these decisions
    levels = sn.spaced(noise_setup["threshold"], CLOSE)
    record = sn.decisions_at(noise_setup, levels, 6, only=sn.LATCH, name="latch_levels")
    assert off_the_step(record, noise_setup["threshold"]) >= 4
