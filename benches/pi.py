"""Bench pi: phase of every interpolator code through the clock buffer, against the bench clock."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flexreach import pi_phase, rtl, spice  # noqa: E402

CODE_STEP_DEG = 360.0 / 64

# The buffer carries the edge path's load from the lane. One cycle a code reads each code at the
# crossing where the rank takes the next one, which moved no code by more than 0.14 ps (0.32 deg)
# against two cycles at tt. After 8 cycles the first code's ck delay lies within 0.3 ps of its
# value at the end of the sweep.
CYCLES = 1
SETTLE = 8


def linearity(delays):
    """INL against 5.625 deg a code with the mean removed, and the steps with the wrap 63 to 0."""
    phase = np.asarray(delays, dtype=float) / pi_phase.PERIOD * 360.0
    if phase.shape != (64,) or not np.all(np.isfinite(phase)):
        raise ValueError("64 finite phases are needed")
    error = phase - CODE_STEP_DEG * np.arange(64)
    error -= error.mean()
    steps = np.diff(np.append(phase, phase[0] + 360.0))
    return {
        "inl_deg": float(np.max(np.abs(error))),
        "min_step_deg": float(np.min(steps)),
        "max_step_deg": float(np.max(steps)),
        "dnl_deg": float(np.max(np.abs(steps - CODE_STEP_DEG))),
    }


def main():
    words = rtl.pi_table()
    folder = spice.run_folder("pi")
    chain, _ = pi_phase.edge_chain()
    result = pi_phase.sweep(folder, spice.preamble("* pi phase sweep"), words, cycles=CYCLES, settle=SETTLE,
                            chain=chain, smooth=True, measures="")
    figures = linearity(result.delays)
    figures["supply_ma"] = result.supply_ma
    for code, delay in enumerate(result.delays):
        print(f"# code {code:2d} delay {delay * 1e12:8.3f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        print(f"pi: {error}", file=sys.stderr)
        sys.exit(1)
