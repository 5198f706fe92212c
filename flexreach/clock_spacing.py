"""Spacing errors between the four sampler clocks, and their spread over mismatch seeds."""

import numpy as np

from flexreach import measure
from flexreach.lane import PERIOD, UI

# each pair: reference clock, the clock that follows it, nominal spacing in UI
PAIRS = {
    "even_odd_data": ("ckd", "ckdb", 1.0),
    "even_odd_edge": ("cke", "ckeb", 1.0),
    "data_edge_even": ("ckd", "cke", 0.5),
    "data_edge_odd": ("ckdb", "ckeb", 0.5),
}
GROUPS = {
    "even_odd": ("even_odd_data", "even_odd_edge"),
    "data_edge": ("data_edge_even", "data_edge_odd"),
}


def rising(times, volts, level, settle):
    """Rising crossings after settle, each a period after the one before it."""
    ticks = measure.crossings(times, volts, level, "rise")
    ticks = ticks[ticks >= settle]
    if ticks.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level} V after {settle * 1e9:.3f} ns")
    gaps = np.diff(ticks)
    if np.any(np.abs(gaps - PERIOD) > PERIOD / 4):
        raise ValueError(f"a clock cycle lasts {gaps[np.argmax(np.abs(gaps - PERIOD))] * 1e12:.1f} ps, "
                         f"not about {PERIOD * 1e12:.1f} ps")
    return ticks


def spacing_error(times, reference, follower, level, nominal, settle=0.0):
    """Mean delay of the follower's rising crossings after the reference's, less nominal, in UI.

    Each follower crossing is timed from the last reference crossing before it, and only follower
    crossings after the first reference crossing count. A delay more than half a UI from nominal
    cannot be told from a missing or swapped clock, so it fails.
    """
    early = rising(times, reference, level, settle)
    late = rising(times, follower, level, settle)
    late = late[late > early[0]]
    if late.size == 0:
        raise ValueError("no follower crossing after the first reference crossing")
    errors = (late - early[np.searchsorted(early, late, side="left") - 1]) / UI - nominal
    if np.any(np.abs(errors) >= 0.5):
        raise ValueError(f"a spacing lies {errors[np.argmax(np.abs(errors))]:+.3f} UI from its nominal "
                         f"{nominal} UI")
    return float(errors.mean())


def clock_errors(times, columns, level, settle=0.0):
    """Spacing error of every pair in UI, from a mapping of clock name to waveform."""
    missing = sorted({name for pair in PAIRS.values() for name in pair[:2]} - set(columns))
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    return {name: spacing_error(times, columns[reference], columns[follower], level, nominal, settle)
            for name, (reference, follower, nominal) in PAIRS.items()}


def spread(values):
    """Mean, sample standard deviation and three-sigma bound |mean| + 3 sigma of one error over seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("two values or more are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma}


def worst(per_seed, names):
    """Name and spread of the pair with the largest bound, from a list of clock_errors results."""
    if not per_seed:
        raise ValueError("no seeds")
    spreads = {name: spread([errors[name] for errors in per_seed]) for name in names}
    name = max(spreads, key=lambda key: spreads[key]["bound"])
    return name, spreads[name]
