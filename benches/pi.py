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

# Degraded bench clocks: 0.42 V common mode, 0.32 Vpp a side and 200 ohm, with Q and QB 3 deg off
# quadrature. Both signs are swept in full, because at ss their INL differs (5.18 and 3.44 deg).
DEGRADED = {"common_mode": 0.42, "amplitude": 0.16, "source_ohms": 200}
CASES = (("nominal", {}),
         ("degraded_plus3", {**DEGRADED, "quadrature_deg": 3.0}),
         ("degraded_minus3", {**DEGRADED, "quadrature_deg": -3.0}))
# worst over the cases
WORST = {"inl_deg": max, "min_step_deg": min, "max_step_deg": max, "dnl_deg": max}


def linearity(delays):
    """INL against 5.625 deg a code with the mean removed, and the steps with the wrap 63 to 0.

    Every case is taken the same way: a quadrature error of the source stays in the INL.
    """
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


def worst(cases):
    """The worst of each linearity figure over the cases, and the case it comes from.

    cases maps a case name to its figures; on a tie the first case in order holds it.
    """
    if not cases:
        raise ValueError("no case to take the worst of")
    found = {}
    for name, pick in WORST.items():
        missing = [case for case, figures in cases.items() if name not in figures]
        if missing:
            raise ValueError(f"no {name} in the {', '.join(missing)} case")
        values = [(figures[name], case) for case, figures in cases.items()]
        if not all(np.isfinite(value) for value, _ in values):
            raise ValueError(f"{name} is not finite in every case")
        found[name] = pick(values, key=lambda item: item[0])
    return found


def main():
    words = rtl.pi_table()
    chain, _ = pi_phase.edge_chain()
    cases = {}
    for case, clocks in CASES:
        before = spice.cpu_seconds()
        folder = spice.run_folder("pi" if case == "nominal" else f"pi_{case}")
        title = "* pi phase sweep" if case == "nominal" else f"* pi phase sweep, {case} bench clocks"
        result = pi_phase.sweep(folder, spice.preamble(title), words,
                                cycles=CYCLES, settle=SETTLE, chain=chain, smooth=True, measures="",
                                clocks=pi_phase.bench_clocks(**clocks))
        prefix = "" if case == "nominal" else f"{case} "
        for code, delay in enumerate(result.delays):
            print(f"# {prefix}code {code:2d} delay {delay * 1e12:8.3f} ps")
        cases[case] = linearity(result.delays)
        cases[case]["supply_ma"] = result.supply_ma
        print(f"# {case} sweep: {spice.cpu_seconds() - before:.1f} cpu seconds")
    for case, figures in cases.items():
        for name, value in figures.items():
            print(f"{name}_{case} = {value:.4f}")
    found = worst(cases)
    for name, (value, case) in found.items():
        print(f"# {name} worst in the {case} case")
    for name, (value, _) in found.items():
        print(f"{name} = {value:.4f}")
    print(f"supply_ma = {cases['nominal']['supply_ma']:.4f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError) as error:
        print(f"pi: {error}", file=sys.stderr)
        sys.exit(1)
