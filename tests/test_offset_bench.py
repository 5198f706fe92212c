import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from flexreach import spice

spec = importlib.util.spec_from_file_location("offset_bench", Path(__file__).resolve().parent.parent / "benches/offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

SAMPLER = """* a sampler
.subckt sampler inp inn clk outp outn xp xn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ tail
Ninp xp inp tail vss nmos_lvt l=20n nfin=8 $ pair
Ninn xn inn tail vss nmos_lvt l=20n nfin=8
Nra ra rb xp vss nmos_slvt l=20n nfin=4 $ latch
Nrb rb ra xn vss nmos_slvt l=20n nfin=4
Npra ra rb vdd vdd pmos_slvt l=20n nfin=3
Nprb rb ra vdd vdd pmos_slvt l=20n nfin=3
Npqa ra clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
.ends
"""
TRIM = """* a trim DAC
.subckt trim_dac t0 t1 t2 t3 t4 t5 clk xp xn vbn vdd vss
Nan xn gp atail vss nmos_lvt l=20n nfin=8 $ auxiliary pair
Nap xp gn atail vss nmos_lvt l=20n nfin=8 $ as Nan
Nat atail clk vss vss nmos_lvt l=20n nfin=16
.ends
"""
LATCH = (1e-3, -2e-3, 4e-3, -6e-3)


# deck copies

def test_mismatch_lands_on_each_input_device():
    text = offset.with_mismatch(SAMPLER, "sampler", "sampler_de", (3e-3, -5e-3) + LATCH)
    assert ".subckt sampler_de inp" in text
    assert "Ninp xp inp tail vss nmos_lvt l=20n nfin=8 delvtrand=3.000000e-03 $ pair" in text
    assert "Ninn xn inn tail vss nmos_lvt l=20n nfin=8 delvtrand=-5.000000e-03" in text
    assert "Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ tail" in text


def test_latch_and_auxiliary_pair_get_their_draws():
    text = offset.with_mismatch(SAMPLER, "sampler", "sampler_eo", (0.0, 0.0) + LATCH)
    assert "Nra ra rb xp vss nmos_slvt l=20n nfin=4 delvtrand=1.000000e-03 $ latch" in text
    assert "Nrb rb ra xn vss nmos_slvt l=20n nfin=4 delvtrand=-2.000000e-03" in text
    assert "Npra ra rb vdd vdd pmos_slvt l=20n nfin=3 delvtrand=4.000000e-03" in text
    assert "Nprb rb ra vdd vdd pmos_slvt l=20n nfin=3 delvtrand=-6.000000e-03" in text
    assert "Npqa ra clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge" in text
    text = offset.with_mismatch(TRIM, "trim_dac", "trim_dac_eo", (7e-3, -8e-3))
    assert ".subckt trim_dac_eo t0" in text
    assert "Nan xn gp atail vss nmos_lvt l=20n nfin=8 delvtrand=7.000000e-03 $ auxiliary pair" in text
    assert "Nap xp gn atail vss nmos_lvt l=20n nfin=8 delvtrand=-8.000000e-03 $ as Nan" in text
    assert "Nat atail clk vss vss nmos_lvt l=20n nfin=16\n" in text


def test_every_instance_gets_its_own_copy():
    shifts = offset.mismatch(5)
    ctle = ".subckt ctle a b\nXstage1 a b ctle_stage\nXstage2 a b ctle_stage\n.ends\n"
    stage = ".subckt ctle_stage a b\nNip a b 0 0 nmos_lvt nfin=8\nNin b a 0 0 nmos_lvt nfin=8\n.ends\n"
    text = offset.cells_for_seed(stage + SAMPLER + TRIM, ctle, shifts)
    for stream in offset.STREAMS:
        assert f".subckt sampler_{stream} " in text and f".subckt trim_dac_{stream} " in text
        assert f"trim_dac_{stream}" in offset.stream_search(stream, offset.schedule(0.0))
    # 2 devices in each stage, 6 in each sampler, 2 in each trim DAC, every one its own value
    values = re.findall(r"delvtrand=(\S+)", text)
    assert len(values) == 2 * 2 + 4 * 6 + 4 * 2 == len(set(values))


def test_mismatch_fails_without_input_device():
    with pytest.raises(spice.SpiceError):
        offset.with_mismatch(SAMPLER.replace("Ninn", "Nother"), "sampler", "sampler_de", (1e-3, 1e-3) + LATCH)
    with pytest.raises(spice.SpiceError):
        offset.with_mismatch(TRIM.replace("Nap", "Nother"), "trim_dac", "trim_dac_de", (1e-3, 1e-3))
    # too few shifts for the devices
    with pytest.raises(spice.SpiceError):
        offset.with_mismatch(SAMPLER, "sampler", "sampler_de", (1e-3, 1e-3))


def test_missing_subcircuit_fails():
    with pytest.raises(spice.SpiceError):
        offset.subckt_text(SAMPLER, "ctle_stage")


def test_draw_is_fixed_and_at_sigma():
    first, again = offset.mismatch(7), offset.mismatch(7)
    assert all(np.array_equal(first[key], again[key]) for key in first)
    values = np.concatenate([offset.mismatch(seed)["de"] for seed in range(2000)])
    assert np.std(values) == pytest.approx(offset.SIGMA, rel=0.05)
    auxiliary = np.concatenate([offset.mismatch(seed)["trim_eo"] for seed in range(2000)])
    assert np.std(auxiliary) == pytest.approx(offset.SIGMA, rel=0.05)


def test_input_pairs_keep_their_draws():
    # the first twelve normals of the seed, as drawn before the latch and auxiliary pair were added
    pairs = np.random.default_rng(3).normal(0.0, offset.SIGMA, size=(6, 2))
    shifts = offset.mismatch(3)
    assert np.array_equal(shifts["stage2"], pairs[1])
    assert np.array_equal(shifts["do"][:2], pairs[3])
    assert shifts["do"].shape == (6,) and shifts["trim_do"].shape == (2,)


# trim direction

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
