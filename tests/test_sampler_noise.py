# sampler noise: the fit of decision counts and the deck's noise sources

import math

import numpy as np
import pytest

from flexreach import sampler_noise as sn

THRESHOLD = 0.4e-3
SIGMA = 3e-3


def decisions(sigma, spacing=SIGMA, count=400, seed=7, threshold=THRESHOLD):
    """Record of a sampler with Gaussian noise of sigma at five levels about its threshold."""
    rng = np.random.default_rng(seed)
    levels = np.repeat(sn.spaced(threshold, spacing), count)
    ones = levels + rng.normal(0.0, sigma, levels.size) > threshold
    return np.column_stack([levels, ones.astype(float)])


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
    # counts that follow Phi exactly, in thousands
    levels = sn.spaced(1e-3, 2e-3)
    rows = []
    for level in levels:
        ones = round(1000 * 0.5 * math.erfc(-(level - 1e-3) / 2.5e-3 / math.sqrt(2)))
        rows += [(level, 1.0)] * ones + [(level, 0.0)] * (1000 - ones)
    threshold, sigma, _ = sn.fit_cumulative(np.array(rows))
    assert sigma == pytest.approx(2.5e-3, rel=0.01)
    assert threshold == pytest.approx(1e-3, abs=2e-5)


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


def test_schedule_holds_each_level_for_its_decisions():
    steps, reads = sn.schedule(10e-12, [1.0, 2.5, -1.0], 3)
    assert [level for _, level in reads] == [1.0] * 3 + [2.5] * 3 + [-1.0] * 3
    moments = [moment for moment, _ in reads]
    assert np.diff(moments) == pytest.approx(np.full(8, sn.sampler_timing.PERIOD))
    assert [change for _, change in steps] == [1.5, -3.5]
    edges = np.array(moments) - sn.READ * sn.sampler_timing.PERIOD
    # the input moves after the clock falls on the last edge at the old level, and settles before the next
    for (moment, _), last in zip(steps, (2, 5)):
        assert edges[last] + sn.sampler_timing.PERIOD / 2 < moment < moment + sn.RAMP < edges[last + 1] - 50e-12


def test_input_steps_are_smooth_and_signed():
    text = sn.inputs(-8e-3, [(1e-9, 4e-3)])
    assert "PWL" not in text
    assert "Bdp dp 0 V=0.525+(-8.000000e-03 + 4.000000e-03*0.5*(1-cos(" in text
    assert "Bdn dn 0 V=0.525-(-8.000000e-03 + 4.000000e-03*0.5*(1-cos(" in text


# draws of the noise sources

def held(draws, hold=4e-12, points=5):
    """Time points and current of draws held for hold each, as a transient would write them."""
    time = np.concatenate([k * hold + np.linspace(0, hold, points, endpoint=False) for k in range(len(draws))])
    return time, np.repeat(draws, points)


def test_fresh_draws_pass():
    time, current = held(np.random.default_rng(3).normal(0, 2e-6, 3000))
    sn.check_draws(time, current, 2e-6, 4e-12, "Ninp")


@pytest.mark.parametrize("fault", ["frozen", "twice", "half", "biased", "no draws"])
def test_bad_draws_raise(fault):
    draws = np.random.default_rng(3).normal(0, 2e-6, 3000)
    sigma = 2e-6
    if fault == "frozen":
        draws[100:] = draws[99]
    elif fault == "twice":
        sigma = 1e-6
    elif fault == "half":
        sigma = 4e-6
    elif fault == "biased":
        draws += 0.5e-6
    elif fault == "no draws":
        draws = draws[:20]
    time, current = held(draws)
    with pytest.raises(Exception):
        sn.check_draws(time, current, sigma, 4e-12, "Ninp")


def test_silent_source_must_stay_at_zero():
    time, current = held(np.zeros(3000))
    sn.check_draws(time, current, 0.0, 4e-12, "Ninp")
    current[700:705] = 1e-9
    with pytest.raises(Exception, match="no noise"):
        sn.check_draws(time, current, 0.0, 4e-12, "Ninp")


# deck

def test_sources_sized_from_conductance():
    # 4kT gamma g / (2 hold) at 300 K, 1 mS and a 4 ps hold
    sigma = sn.source_sigmas({("sampler", "Ninp"): 1e-3}, 300.0, 4e-12)[("sampler", "Ninp")]
    assert sigma == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 * sn.GAMMA * 1e-3 / 8e-12))
    assert sigma == pytest.approx(1.44e-6, rel=0.01)


NETLIST = """\
.subckt sampler inp inn clk outp outn xp xn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=16
Ninp xp inp tail vss nmos_lvt l=20n nfin=8 $ input
Ninn xn inn tail vss nmos_lvt l=20n nfin=8
Npxp xp clk vdd vdd pmos_lvt l=20n nfin=1
Npxn xn clk vdd vdd pmos_lvt l=20n nfin=1
.ends
.subckt trim_dac t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd vss
Nan xn gp atail vss nmos_lvt l=20n nfin=8
Nap xp gn atail vss nmos_lvt l=20n nfin=8
Nat atail clk vss vss nmos_lvt l=20n nfin=16
.ends
"""


def test_noise_cells_put_one_source_across_each_device():
    sigmas = {(cell, device): 1e-6 * (k + 1) for k, (cell, device) in
              enumerate((cell, device) for cell, names in sn.DEVICES.items() for device in names)}
    text = sn.noise_cells(NETLIST, sigmas)
    assert ".subckt sampler_noise " in text and ".subckt trim_dac_noise " in text
    assert "Inoise_ninp xp tail dc 0 trrandom(2 6.000000e-12 0 1.000000e-06 0)" in text
    assert "Inoise_npxn xn vdd " in text
    assert "Inoise_nap xp atail " in text
    assert "Inoise_nat atail vss " in text
    assert text.count("trrandom(") == 8
    # every source inside its own cell
    sampler, dac = text.split(".subckt trim_dac_noise")
    assert sampler.count("trrandom(") == 5 and dac.count("trrandom(") == 3


def test_noise_cells_need_every_device():
    sigmas = {(cell, device): 1e-6 for cell, names in sn.DEVICES.items() for device in names}
    with pytest.raises(Exception, match="Npxp"):
        sn.noise_cells(NETLIST.replace("Npxp xp", "Nother xp"), sigmas)


def test_noise_drive_swaps_both_cells():
    drive = sn.noise_drive(sn.bare_drive())
    assert "Xsampler inp inn clk outp outn xp xn vdd 0 sampler_noise" in drive
    assert "Xtrim t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd 0 trim_dac_noise" in drive
    assert "retime" not in drive and "Xclock " in drive and "Ibias " in drive


def test_header_without_seed_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    with pytest.raises(Exception, match="seed"):
        sn.check_seed(header)
    header.write_text("* tt\n.option seed=1 \n.temp 25\n")
    sn.check_seed(header)
    assert sn.temperature(header) == pytest.approx(298.15)
