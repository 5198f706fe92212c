#!/usr/bin/env python3
# Sampler and trim DAC: clock to output, input load and trim steps

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flexreach import sampler_timing, spice  # noqa: E402

SMALL = 1e-3
LARGE = 150e-3
NOMINAL_STEP = 1.5e-3


def main():
    folder = spice.run_folder("sampler")
    preamble = spice.preamble("* sampler bench")
    drive = sampler_timing.default_drive()
    phase = sampler_timing.clock_edges(folder, preamble, drive)

    # clock to output
    delays = {}
    for amplitude in (SMALL, LARGE):
        name = f"clock_to_q_{amplitude * 1e3:g}mv"
        delays[amplitude], power = sampler_timing.clock_to_q(folder, preamble, drive, phase, amplitude, name=name)
        if amplitude == SMALL:
            power_small = power
    for amplitude, delay in delays.items():
        print(f"# clock to output at {amplitude * 1e3:g} mV: {delay * 1e12:.2f} ps")

    # input load
    side_p, side_n = sampler_timing.input_capacitance(folder, preamble, drive, phase)
    print(f"# input capacitance {side_p * 1e15:.3f} fF (inp), {side_n * 1e15:.3f} fF (inn)")

    # trim
    thresholds = sampler_timing.threshold_sweep(folder, preamble, drive, phase, range(64), NOMINAL_STEP)
    trim = sampler_timing.trim_figures(thresholds)
    print("# thresholds (mV) by code: " + " ".join(f"{value * 1e3:.2f}" for value in thresholds))

    print(f"clk_to_q_ps = {max(delays.values()) * 1e12:.2f}")
    print(f"input_cap_ff = {max(side_p, side_n) * 1e15:.3f}")
    print(f"trim_step_min_mv = {trim['trim_step_min'] * 1e3:.3f}")
    print(f"trim_step_max_mv = {trim['trim_step_max'] * 1e3:.3f}")
    print(f"trim_range_mv = {trim['trim_range'] * 1e3:.2f}")
    print(f"offset_at_32_mv = {trim['offset_at_32'] * 1e3:.3f}")
    print(f"power_uw = {power_small * 1e6:.1f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
