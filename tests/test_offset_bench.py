import importlib.util
import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from flexreach import mismatch, spice

spec = importlib.util.spec_from_file_location("offset_bench", Path(__file__).resolve().parent.parent / "benches/offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

SAMPLER = """* a sampler
.subckt sampler inp inn clk outp outn xp xn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ tail
Ninp xp inp tail vss nmos_lvt l=20n nfin=2 $ pair
Ninn xn inn tail vss nmos_lvt l=20n nfin=2
Nra ra rb xp vss nmos_slvt l=20n nfin=32 $ latch
Nrb rb ra xn vss nmos_slvt l=20n nfin=32
.ends
"""
TRIM = """* a trim DAC
.subckt trim_dac t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd vss
Nan xn gp atail vss nmos_lvt l=20n nfin=8 $ auxiliary pair
Nap xp gn atail vss nmos_lvt l=20n nfin=8 $ as Nan
Nat atail clk vss vss nmos_lvt l=20n nfin=2 m=8
.ends
"""
STAGE = """.subckt ctle_stage inp inn outp outn vbn vdd vss
Nip outn inp srcp vss nmos_slvt l=20n nfin=160
Nin outp inn srcn vss nmos_slvt l=20n nfin=160
Ntp srcp vbn vss vss nmos_lvt l=20n nfin=2 m=41
Ntn srcn vbn vss vss nmos_lvt l=20n nfin=2 m=41
Xcap srcp srcn vss stage_cap
.ends
.subckt stage_cap a b vss
Nsw a b vss vss nmos_lvt l=20n nfin=48
.ends
"""
CTLE = """.subckt ctle inp inn outp outn vbn vdd vss
Xtie inp inn vdd vss tgate   ; ties the gates
Xstage1 inp inn midp midn vbn vdd vss ctle_stage
Xstage2 midp midn outp outn vbn vdd vss ctle_stage
Cw1 midp vss 1f
.ends
.subckt tgate a b vdd vss
Nn a vdd b vss nmos_lvt l=20n nfin=48
Np a vss b vdd pmos_lvt l=20n nfin=48
.ends
"""


def cells():
    return offset.library(SAMPLER + TRIM + STAGE, CTLE)


# drawn copies of every instance

def test_every_instance_gets_its_own_drawn_copy():
    text, draws = offset.cells_for_seed(cells(), 5)
    for name in ("ctle_seed", "ctle_seed_xstage1", "ctle_seed_xstage2", "ctle_seed_xstage1_xcap",
                 "ctle_seed_xstage2_xcap", "ctle_seed_xtie"):
        assert f".subckt {name} " in text
    for stream in offset.STREAMS:
        assert f".subckt sampler_{stream} " in text and f".subckt trim_dac_{stream} " in text
    assert "Xstage2 midp midn outp outn vbn vdd vss ctle_seed_xstage2" in text
    assert "Xtie inp inn vdd vss ctle_seed_xtie   ; ties the gates" in text
    # 2 + 4 + 4 devices in the CTLE's copies, 5 in each sampler, 3 in each trim DAC, every one its own value
    values = re.findall(r"delvtrand=(\S+)", text)
    assert len(values) == len(draws) == 2 + 2 * 5 + 4 * (5 + 3) == len(set(values))
    assert not offset.undrawn(text)


def test_draws_follow_area_and_inputs_keep_8_mv():
    _, draws = offset.cells_for_seed(cells(), 5)
    sigmas = {(path, device): sigma for path, device, sigma, _ in draws}
    assert sigmas[("ctle_seed_xstage1", "Nip")] == pytest.approx(8e-3)
    assert sigmas[("ctle_seed_xstage2", "Ntp")] == pytest.approx(8e-3 * math.sqrt(8 / 82))
    assert sigmas[("ctle_seed_xstage1_xcap", "Nsw")] == pytest.approx(8e-3 * math.sqrt(8 / 48))
    # a 2-fin input device carries its area's 16 mV, never less than 8
    assert sigmas[("sampler_de", "Ninp")] == pytest.approx(16e-3)
    assert sigmas[("sampler_eo", "Nra")] == pytest.approx(4e-3)
    assert sigmas[("trim_dac_do", "Nat")] == pytest.approx(8e-3 * math.sqrt(8 / 16))


def test_draws_are_fixed_by_the_seed_and_at_their_sigma():
    first, again = offset.cells_for_seed(cells(), 7), offset.cells_for_seed(cells(), 7)
    assert first[0] == again[0]
    assert first[0] != offset.cells_for_seed(cells(), 8)[0]
    shifts = [shift / sigma for seed in range(300) for _, _, sigma, shift in offset.cells_for_seed(cells(), seed)[1]]
    assert np.std(shifts) == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("text", [
    SAMPLER.replace("Ninn", "Nother") + TRIM + STAGE + CTLE,
    SAMPLER + TRIM + STAGE.replace("Nip", "Nother") + CTLE,
    SAMPLER + TRIM + STAGE + CTLE.replace("vss tgate", "vss nowhere"),
    SAMPLER + TRIM + CTLE,
    SAMPLER + STAGE + CTLE,
])
def test_missing_cell_or_input_device_fails(text):
    with pytest.raises(spice.SpiceError):
        offset.cells_for_seed(offset.library(text), 1)


def test_a_cell_defined_twice_fails():
    with pytest.raises(spice.SpiceError):
        offset.library(SAMPLER, SAMPLER)


def test_an_undrawn_device_is_found():
    assert offset.undrawn("Na a b c c nmos_lvt nfin=2 delvtrand=1e-3\nNb a b c c nmos_lvt nfin=2\n") == ["Nb"]


# CTLE trim search

@pytest.mark.parametrize("votes", list(itertools.product((-1, 1), repeat=4)))
def test_majority_of_four_holds_on_a_tie(votes):
    expression = offset.majority()
    for stream, vote in zip(offset.STREAMS, votes):
        expression = expression.replace(f"sgn(v(outp_{stream})-v(outn_{stream}))", f"({vote})")
    value = eval(expression, {"sgn": np.sign})
    assert value == np.sign(sum(votes))
    assert value == (1 if votes.count(1) >= 3 else -1 if votes.count(-1) >= 3 else 0)


def test_ctle_updates_leave_every_decision_that_they_read_settled():
    phase = 20e-12
    updates, reads = offset.ctle_schedule(phase)
    assert len(updates) == offset.CTLE_STEPS
    for update, (first, later) in zip(updates, reads):
        assert later - first == pytest.approx(offset.PERIOD / 2)
        assert update == pytest.approx(later)
    # the next step's first decision comes after this step's pulse has ended
    for update, (first, _) in zip(updates, reads[1:]):
        assert first > update + offset.UPDATE_DELAY + offset.UPDATE_WIDTH + 50e-12
    # and so does every sampler's first decision before its own trim
    for stream in offset.STREAMS:
        plan = offset.schedule(phase + offset.HALF[stream] * offset.PERIOD)
        assert plan["before"][0] > updates[-1] + offset.UPDATE_DELAY + offset.UPDATE_WIDTH + 50e-12


def test_ctle_code_comes_down_on_a_majority_of_ones():
    text = offset.ctle_search(20e-12)
    assert re.search(r"^Bcode_ctle 0 code_ctle I=-v\(cmag_ctle\)\*sgn", text, re.MULTILINE)
    # the last step: down a code on ones, held on zeros and on a tie
    last = re.search(r"- v\(last_ctle\)\*\((.*)\)$", text, re.MULTILINE).group(1)
    vote = offset.majority()
    for value, move in ((1, 2), (-1, 0), (0, 0)):
        assert eval(last.replace(vote, f"({value})"), {"abs": abs}) == move
    assert ".ic v(code_ctle)=32" in text
    assert all(f"trim_ctle{bit} " in text for bit in range(6))


# trim reach and the Gaussian fraction beyond it

def test_reach_from_thresholds():
    low, high = offset.reach_from_thresholds({0: -50e-3, 32: 1e-3, 63: 48e-3})
    assert low == pytest.approx(-47e-3)
    assert high == pytest.approx(51e-3)


@pytest.mark.parametrize("thresholds", [
    {0: -50e-3, 63: 48e-3},
    {0: -50e-3, 32: math.nan, 63: 48e-3},
    {0: 50e-3, 32: 1e-3, 63: -48e-3},
])
def test_reach_needs_three_rising_thresholds(thresholds):
    with pytest.raises(ValueError):
        offset.reach_from_thresholds(thresholds)


def test_beyond_fraction_known_answers():
    assert offset.beyond_fraction(0.0, 1.0, -3.2905, 3.2905) == pytest.approx(0.1, rel=1e-3)
    # both tails count, not one
    assert offset.beyond_fraction(0.0, 10e-3, -20e-3, 20e-3) == pytest.approx(4.550, rel=1e-3)
    # asymmetric range, mean 0: 2.275 % below -2 sigma and 0.135 % above 3 sigma
    assert offset.beyond_fraction(0.0, 1.0, -2.0, 3.0) == pytest.approx(2.410, rel=1e-3)


def test_beyond_fraction_follows_the_mean_in_both_directions():
    # range -2 to 4 sigma: a mean of +1 leaves 3 sigma each side, a mean of -1 leaves 1 and 5
    assert offset.beyond_fraction(1.0, 1.0, -2.0, 4.0) == pytest.approx(0.270, rel=1e-3)
    assert offset.beyond_fraction(-1.0, 1.0, -2.0, 4.0) == pytest.approx(15.866, rel=1e-3)


@pytest.mark.parametrize("args", [
    (0.0, 0.0, -1.0, 1.0),
    (0.0, -1.0, -1.0, 1.0),
    (0.0, 1.0, 1.0, -1.0),
    (math.nan, 1.0, -1.0, 1.0),
    (0.0, math.inf, -1.0, 1.0),
    (0.0, 1.0, None, 1.0),
    ("0", 1.0, -1.0, 1.0),
])
def test_beyond_fraction_rejects_garbled_inputs(args):
    with pytest.raises(ValueError):
        offset.beyond_fraction(*args)


def test_spread():
    mean, sigma = offset.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    for values in ([1.0], [], [1.0, math.nan]):
        with pytest.raises(ValueError):
            offset.spread(values)


# search results

@pytest.mark.parametrize("befores, codes, wrong", [
    ((10e-3, -10e-3), (25, 40), 0),
    ((-10e-3, 10e-3), (40, 25), 0),
    ((10e-3, -10e-3), (40, 25), 2),
    ((-10e-3, 10e-3), (25, 25), 1),
    ((1e-3, -1e-3), (40, 25), 0),
])
def test_trim_direction(befores, codes, wrong):
    assert offset.trim_direction(befores, codes) == wrong


def test_window_edge_fails():
    with pytest.raises(spice.SpiceError):
        offset.check_window(47.9e-3, (24e-3, 7), "before")
    offset.check_window(40e-3, (24e-3, 7), "before")
    # the window before trim reaches beyond the trim range
    offset.check_window(60e-3, offset.BEFORE, "before")
    with pytest.raises(spice.SpiceError):
        offset.check_window(-95.9e-3, offset.BEFORE, "before")


@pytest.mark.parametrize("code", [31.5, -1.0, 64.0, 12.3])
def test_a_code_between_codes_or_outside_fails(code):
    with pytest.raises(spice.SpiceError):
        offset.check_code(code, "search")
    offset.check_code(31.02, "search")
