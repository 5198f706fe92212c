import math

import numpy as np
import pytest

from flexreach import mismatch

DRAWS = 4000


def shifts_of(text, seed, **options):
    _, drawn = mismatch.draw(text, np.random.default_rng(seed), **options)
    return [shift for _, _, shift in drawn]


def test_known_sigmas():
    assert mismatch.sigma(8) == pytest.approx(8e-3)
    assert mismatch.sigma(1) == pytest.approx(22.627e-3, rel=1e-4)
    assert mismatch.sigma(32) == pytest.approx(4e-3)
    assert mismatch.sigma(2, 16) == pytest.approx(4e-3)
    assert mismatch.sigma(160, input_device=True) == pytest.approx(8e-3)
    assert mismatch.sigma(2, input_device=True) == pytest.approx(16e-3)


def test_split_device_spreads_as_the_whole():
    whole = "Nw out in vss vss nmos_lvt l=20n nfin=4\n"
    units = "".join(f"Nu{k} out in vss vss nmos_lvt l=20n nfin=1\n" for k in range(4))
    rng_whole = [shifts_of(whole, seed)[0] for seed in range(DRAWS)]
    # four parallel units move the summed current as their mean shift does
    rng_units = [np.mean(shifts_of(units, seed)) for seed in range(DRAWS)]
    ratio = np.std(rng_units) / np.std(rng_whole)
    assert ratio == pytest.approx(1.0, abs=0.08)
    assert np.std(rng_whole) == pytest.approx(mismatch.sigma(4), rel=0.05)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_is_caught(factor, monkeypatch):
    expected = mismatch.sigma(4)
    monkeypatch.setattr(mismatch, "ANCHOR_SIGMA", mismatch.ANCHOR_SIGMA * factor)
    spread = np.std([shifts_of("Nw out in vss vss nmos_lvt l=20n nfin=4\n", seed)[0] for seed in range(DRAWS)])
    assert abs(spread / expected - 1) > 0.3


def test_multiplier_takes_one_draw_at_its_whole_area():
    text = "Nt tail vbn mid vss nmos_lvt l=20n nfin=2 m=4 asej=0\n"
    _, drawn = mismatch.draw(text, np.random.default_rng(1))
    assert len(drawn) == 1
    assert drawn[0][1] == pytest.approx(mismatch.sigma(8))


def test_instance_parameters_and_inputs():
    text = ("Nip outn gi_p si vss nmos_slvt l=20n nfin={units} $ unit\n"
            "Nsi si selb tail vss nmos_lvt l=20n nfin={2*units}\n"
            "Cw si vss 1f\n")
    out, drawn = mismatch.draw(text, np.random.default_rng(3), inputs=("Nip",), params={"units": 32})
    sigmas = {name: value for name, value, _ in drawn}
    assert sigmas["Nip"] == pytest.approx(8e-3)
    assert sigmas["Nsi"] == pytest.approx(mismatch.sigma(64))
    assert out.count("delvtrand=") == 2
    assert "$ unit" in out and "Cw si vss 1f" in out


def test_same_seed_same_draws():
    text = "Na a b c c nmos_lvt nfin=3\nNb a b c c pmos_lvt nfin=5\n"
    assert shifts_of(text, 7) == shifts_of(text, 7)
    assert shifts_of(text, 7) != shifts_of(text, 8)


@pytest.mark.parametrize("text, options", [
    ("Na a b c c nmos_lvt l=20n\n", {}),
    ("Na a b c c nmos_lvt nfin={units}\n", {}),
    ("Na a b c c nmos_lvt nfin={units; 2}\n", {"params": {"units": 2}}),
    ("Na a b c c nmos_lvt nfin=2 delvtrand=1e-3\n", {}),
    ("Na a b c c nmos_lvt nfin=0\n", {}),
    ("Na a b c c nmos_lvt nfin=2\n", {"inputs": ("Nmissing",)}),
    ("Cw a 0 1f\n", {}),
])
def test_bad_input_fails(text, options):
    with pytest.raises(ValueError):
        mismatch.draw(text, np.random.default_rng(1), **options)


def test_sigma_rejects_no_area():
    with pytest.raises(ValueError):
        mismatch.sigma(0)
    with pytest.raises(ValueError):
        mismatch.sigma(math.nan)
