"""Sampler clock spacing errors, their spread over seeds, and the mismatch copies of the clock path."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from flexreach import clock_spacing, mismatch, spice
from flexreach.lane import PERIOD, UI

spec = importlib.util.spec_from_file_location("clock_mismatch_bench",
                                              Path(__file__).resolve().parent.parent / "benches/clock_mismatch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

STEP = 0.1e-12
LEVEL = 0.35


def square(time, delay, rise=15e-12):
    """A 6.4 GHz rail-to-rail clock with straight edges, rising at delay modulo the period."""
    phase = (time - delay + PERIOD / 4) % PERIOD - PERIOD / 4
    up = np.clip(phase / rise + 0.5, 0, 1)
    down = np.clip((phase - PERIOD / 2) / rise + 0.5, 0, 1)
    return 0.7 * (up - down)


def clocks(even_odd=0.0, data_edge=(0.0, 0.0), stop=3e-9):
    """ckd, ckdb, cke and ckeb with the given spacing errors in UI: even-odd of the data buffer, and
    data-edge of the even and odd clocks. The edge buffer's even-odd error follows from them."""
    time = np.arange(0.0, stop, STEP)
    ckd = 20e-12
    ckdb = ckd + (1 + even_odd) * UI
    cke = ckd + (0.5 + data_edge[0]) * UI
    ckeb = ckdb + (0.5 + data_edge[1]) * UI
    return time, {name: square(time, delay) for name, delay in
                  (("ckd", ckd), ("ckdb", ckdb), ("cke", cke), ("ckeb", ckeb))}


# spacing from crossings

def test_known_errors_are_recovered():
    time, waves = clocks(even_odd=0.03, data_edge=(0.05, -0.02))
    errors = clock_spacing.clock_errors(time, waves, LEVEL, settle=0.5e-9)
    assert errors["even_odd_data"] == pytest.approx(0.03, abs=1e-4)
    assert errors["even_odd_edge"] == pytest.approx(0.03 - 0.02 - 0.05, abs=1e-4)
    assert errors["data_edge_even"] == pytest.approx(0.05, abs=1e-4)
    assert errors["data_edge_odd"] == pytest.approx(-0.02, abs=1e-4)


def test_nominal_clocks_read_zero():
    time, waves = clocks()
    errors = clock_spacing.clock_errors(time, waves, LEVEL)
    assert all(abs(value) < 1e-4 for value in errors.values())


def test_swapping_the_late_clock_flips_the_sign():
    time, waves = clocks(even_odd=0.04)
    late = clock_spacing.spacing_error(time, waves["ckd"], waves["ckdb"], LEVEL, 1.0)
    early = clock_spacing.spacing_error(time, waves["ckdb"], waves["ckd"], LEVEL, 1.0)
    assert late == pytest.approx(0.04, abs=1e-4)
    assert early == pytest.approx(-0.04, abs=1e-4)
    # an edge clock early by as much as the other was late
    time, ahead = clocks(data_edge=(-0.03, -0.03))
    time, behind = clocks(data_edge=(0.03, 0.03))
    assert clock_spacing.spacing_error(time, ahead["ckd"], ahead["cke"], LEVEL, 0.5) == pytest.approx(-0.03, abs=1e-4)
    assert clock_spacing.spacing_error(time, behind["ckd"], behind["cke"], LEVEL, 0.5) == pytest.approx(0.03, abs=1e-4)


def test_settle_drops_the_early_cycles():
    time, waves = clocks(data_edge=(0.02, 0.02))
    start = time < 1e-9
    waves["cke"] = np.where(start, square(time, 20e-12 + 0.8 * UI), waves["cke"])
    settled = clock_spacing.spacing_error(time, waves["ckd"], waves["cke"], LEVEL, 0.5, settle=1.2e-9)
    assert settled == pytest.approx(0.02, abs=1e-4)


def test_missing_clock_fails():
    time, waves = clocks()
    del waves["ckeb"]
    with pytest.raises(ValueError, match="ckeb"):
        clock_spacing.clock_errors(time, waves, LEVEL)


def test_flat_clock_fails():
    time, waves = clocks()
    waves["ckdb"] = np.zeros_like(waves["ckdb"])
    with pytest.raises(ValueError):
        clock_spacing.clock_errors(time, waves, LEVEL)


def test_nan_fails():
    time, waves = clocks()
    waves["cke"][5000] = np.nan
    with pytest.raises(ValueError):
        clock_spacing.clock_errors(time, waves, LEVEL)


def test_missed_cycle_fails():
    time, waves = clocks()
    gap = (time > 1.5e-9) & (time < 1.5e-9 + PERIOD)
    waves["ckd"][gap] = 0.0
    with pytest.raises(ValueError):
        clock_spacing.clock_errors(time, waves, LEVEL)


def test_spacing_far_from_nominal_fails():
    time, waves = clocks()
    with pytest.raises(ValueError):
        clock_spacing.spacing_error(time, waves["ckd"], waves["ckdb"], LEVEL, 0.5)


# statistics over seeds

def test_spread_is_mean_plus_three_sample_sigmas():
    result = clock_spacing.spread([0.01, -0.02, 0.03, 0.0])
    sigma = np.std([0.01, -0.02, 0.03, 0.0], ddof=1)
    assert result["mean"] == pytest.approx(0.005)
    assert result["sigma"] == pytest.approx(sigma)
    assert result["bound"] == pytest.approx(0.005 + 3 * sigma)
    # a negative mean counts by its size
    assert clock_spacing.spread([-0.01, -0.03])["bound"] == pytest.approx(0.02 + 3 * np.std([0.01, 0.03], ddof=1))


@pytest.mark.parametrize("order", [("even_odd_data", "even_odd_edge"), ("even_odd_edge", "even_odd_data")])
def test_worst_pair_in_either_order(order):
    wide, narrow = order
    seeds = [{wide: 0.02, narrow: 0.001}, {wide: -0.02, narrow: 0.002}, {wide: 0.01, narrow: 0.003}]
    name, result = clock_spacing.worst(seeds, clock_spacing.GROUPS["even_odd"])
    assert name == wide
    assert result["bound"] == pytest.approx(abs(np.mean([0.02, -0.02, 0.01])) + 3 * np.std([0.02, -0.02, 0.01], ddof=1))


@pytest.mark.parametrize("values", [[0.01], [], [0.01, np.nan], [[0.01, 0.02]]])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        clock_spacing.spread(values)


def test_worst_without_seeds_or_pair_fails():
    with pytest.raises(ValueError):
        clock_spacing.worst([], clock_spacing.GROUPS["data_edge"])
    with pytest.raises(KeyError):
        clock_spacing.worst([{"data_edge_even": 0.01}, {"data_edge_even": 0.02}], clock_spacing.GROUPS["data_edge"])


# mismatch copies of the clock path

CELL = """* a cell
.subckt pi_cell gi_p gi_n outp outn vss units=4
Nip outn gi_p si vss nmos_slvt l=20n nfin={units} $ pair
Nt1 si gi_n vss vss nmos_lvt l=20n nfin=2 m={units}
.ends pi_cell
"""
TOP = """.subckt pi a b outp outn vdd vss
Npa x a vdd vdd pmos_lvt l=20n nfin=2 $ inverter
Xcell0 a b outp outn vss pi_cell units=6
Xcell1 b a outp outn vss pi_cell units=5  $ second
Xcell2 b a outp outn vss pi_cell
.ends pi
"""


class Sigmas:
    """A stand-in generator whose every draw is its sigma times a fixed factor."""

    def __init__(self, factor=1.0):
        self.factor = factor

    def normal(self, mean, sigma):
        return mean + self.factor * sigma


def test_every_transistor_draws_from_its_own_area():
    text, drawn = bench.with_mismatch(CELL, "pi_cell", "pi_cell_d_cell0", Sigmas(), {"units": 2})
    assert [(name, round(sigma * 1e3, 3)) for name, sigma, _ in drawn] == [("Nip", 16.0), ("Nt1", 11.314)]
    assert ".subckt pi_cell_d_cell0 gi_p" in text and ".ends pi_cell_d_cell0" in text
    assert "Nip outn gi_p si vss nmos_slvt l=20n nfin={units} delvtrand=1.600000e-02 $ pair" in text
    assert "Nt1 si gi_n vss vss nmos_lvt l=20n nfin=2 m={units} delvtrand=1.131371e-02" in text
    # a cell four times as large spreads half as much
    _, large = bench.with_mismatch(CELL, "pi_cell", "copy", Sigmas(), {"units": 8})
    assert [sigma for _, sigma, _ in large] == pytest.approx([8e-3, 5.657e-3], rel=1e-3)


def test_instance_parameters_override_the_defaults():
    assert bench.instance_parameters(CELL + TOP, "Xcell0", "pi_cell") == {"units": 6.0}
    assert bench.instance_parameters(CELL + TOP, "Xcell1", "pi_cell") == {"units": 5.0}
    assert bench.instance_parameters(CELL + TOP, "Xcell2", "pi_cell") == {"units": 4.0}
    with pytest.raises(spice.SpiceError):
        bench.instance_parameters(CELL + TOP, "Xcell3", "pi_cell")


def test_instances_point_at_their_copies():
    assert bench.instances_of(TOP, "pi_cell") == ["Xcell0", "Xcell1", "Xcell2"]
    children = [("Xcell0", "pi_cell", "pi_cell_d_cell0"), ("Xcell1", "pi_cell", "pi_cell_d_cell1")]
    text, drawn = bench.with_mismatch(TOP, "pi", "pi_d", Sigmas(), children=children)
    assert len(drawn) == 1
    assert "Xcell0 a b outp outn vss pi_cell_d_cell0 units=6" in text
    assert "Xcell1 b a outp outn vss pi_cell_d_cell1 units=5  $ second" in text


def test_missing_instance_transistor_or_size_fails():
    with pytest.raises(spice.SpiceError):
        bench.instance_cell(TOP, "Xcell3", "pi_cell", "pi_cell_d_cell3")
    with pytest.raises(spice.SpiceError):
        bench.with_mismatch(".subckt pi_cell a b\nR1 a b 1k\n.ends pi_cell\n", "pi_cell", "copy", Sigmas())
    # nfin={units} with no units given
    with pytest.raises(spice.SpiceError):
        bench.with_mismatch(CELL, "pi_cell", "copy", Sigmas())


def clock_netlist():
    return "\n".join((spice.ROOT / "circuits" / f"{name}.sp").read_text() for name in ("pi", "clkbuf"))


def test_seed_cells_draw_every_device_of_the_clock_path():
    netlist = clock_netlist()
    cells, shifts = bench.seed_cells(netlist, 3)
    again, repeat = bench.seed_cells(netlist, 3)
    assert cells == again and shifts == repeat
    counts = {}
    for name in ("pi", "pi_cell", "pi_dff", "clkbuf"):
        body = bench.subckt_text(netlist, name)
        counts[name] = sum(1 for line in body.splitlines() if line.startswith(("N", "n")))
    cell_count = len(bench.instances_of(bench.subckt_text(netlist, "pi"), "pi_cell"))
    rank_count = len(bench.instances_of(bench.subckt_text(netlist, "pi"), "pi_dff"))
    assert cell_count == 16 and rank_count == 18
    expected = 2 * (counts["pi"] + cell_count * counts["pi_cell"] + rank_count * counts["pi_dff"] + counts["clkbuf"])
    drawn = [entry for entries in shifts.values() for entry in entries]
    assert len(drawn) == expected
    assert cells.count("delvtrand=") == expected
    assert len({shift for _, _, shift in drawn}) == expected
    # each shift in units of its own sigma is a unit normal
    assert np.std([shift / sigma for _, sigma, shift in drawn]) == pytest.approx(1.0, rel=0.1)
    # every instance of the lane points at its own copy
    lane = bench.clock_lane((spice.ROOT / "circuits/rx_lane.sp").read_text())
    for copy in ("pi_d", "pi_e", "clkbuf_d", "clkbuf_e"):
        assert f".subckt {copy} " in cells
        assert len([line for line in lane.splitlines() if line.startswith("X") and line.split()[-1] == copy]) == 1
    assert "Xterm" not in lane and "Xctle" not in lane


def test_each_cell_copy_takes_its_own_units():
    netlist = clock_netlist()
    _, shifts = bench.seed_cells(netlist, 1)
    pi = bench.subckt_text(netlist, "pi")
    for instance in ("Xcell0", "Xcell5"):
        units = bench.parameters(re.search(rf"^{instance}\s.*$", pi, re.MULTILINE).group(0))["units"]
        sigmas = {name: sigma for name, sigma, _ in shifts[f"Xpi_e.{instance}"]}
        assert sigmas["Nip"] == pytest.approx(mismatch.sigma(units))
    first = {name: sigma for name, sigma, _ in shifts["Xpi_d.Xcell0"]}
    middle = {name: sigma for name, sigma, _ in shifts["Xpi_d.Xcell5"]}
    assert first["Nip"] < middle["Nip"]


def test_buffer_devices_take_their_own_area():
    netlist = clock_netlist()
    _, shifts = bench.seed_cells(netlist, 1)
    body = bench.subckt_text(netlist, "clkbuf")
    for name, sigma, _ in shifts["Xclkbuf_d"]:
        line = re.search(rf"^{name}\s.*$", body, re.MULTILINE).group(0)
        fins = float(re.search(r"\bnfin=(\d+)", line).group(1))
        assert sigma == pytest.approx(mismatch.sigma(fins))


def test_other_seed_draws_otherwise():
    netlist = clock_netlist()
    assert bench.seed_cells(netlist, 1)[1] != bench.seed_cells(netlist, 2)[1]
