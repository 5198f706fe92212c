# sign of the CTLE's low-frequency gain

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
SPEC = importlib.util.spec_from_file_location("ctle_bench", ROOT / "benches" / "ctle.py")
ctle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctle)


def test_following_and_inverted():
    assert ctle.polarity(2.7) == 1
    assert ctle.polarity(-2.7) == -1
    assert ctle.polarity(1e-9) == 1


@pytest.mark.parametrize("value", [0.0, math.nan, math.inf])
def test_no_sign_fails(value):
    with pytest.raises(ctle.spice.SpiceError):
        ctle.polarity(value)
