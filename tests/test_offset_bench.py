import importlib.util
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
.ends
"""


# deck copies

def test_mismatch_lands_on_each_input_device():
    text = offset.with_mismatch(SAMPLER, "sampler", "sampler_de", (3e-3, -5e-3))
    assert ".subckt sampler_de inp" in text
    assert "Ninp xp inp tail vss nmos_lvt l=20n nfin=8 delvtrand=3.000000e-03 $ pair" in text
    assert "Ninn xn inn tail vss nmos_lvt l=20n nfin=8 delvtrand=-5.000000e-03" in text
    assert "Ntail tail clk vss vss nmos_lvt l=20n nfin=16 $ tail" in text


def test_mismatch_fails_without_input_device():
    with pytest.raises(spice.SpiceError):
        offset.with_mismatch(SAMPLER.replace("Ninn", "Nother"), "sampler", "sampler_de", (1e-3, 1e-3))


def test_missing_subcircuit_fails():
    with pytest.raises(spice.SpiceError):
        offset.subckt_text(SAMPLER, "ctle_stage")


def test_draw_is_fixed_and_at_sigma():
    first, again = offset.mismatch(7), offset.mismatch(7)
    assert all(np.array_equal(first[key], again[key]) for key in first)
    values = np.concatenate([offset.mismatch(seed)["de"] for seed in range(2000)])
    assert np.std(values) == pytest.approx(offset.SIGMA, rel=0.05)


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
