#!/usr/bin/env python3
"""Plots a training trace of the logic on the lane model: interpolator code and frequency register.

Usage: python3 benches/plot_training.py PARAMS OUTPUT.png [--ssc]
The run is the long trace at +300 ppm from reset, on the model parameters PARAMS. With --ssc it is
the spread-spectrum mode over one 33 kHz sweep period at -300 ppm static, from reset.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flexreach import model, wake  # noqa: E402

PPM = 300
RUN_NS = 12000.0
# 2^-12 codes a word against 32 codes a UI and a word of 16 UI
PPM_PER_STEP = 1e6 / (4096 * 32 * 16)
CODES_PER_UI = 32
UI_PS = 1e12 / 12.8e9
STATES = {1: ("calibrate", "tab:orange"), 2: ("acquire", "tab:green"), 3: ("track", "tab:blue"),
          4: ("warm", "tab:purple")}

# spread-spectrum run: one sweep period after the release
SSC_PPM = -300
SSC_KHZ = 33.0
SSC_DEPTH = -5000.0
RELEASE_NS = 100.0
SSC_RUN_NS = RELEASE_NS + 1e6 / SSC_KHZ + 200.0


def far_end_ppm(time_us, static, khz, depth, start=0.0):
    """Far-end offset of a triangle sweep from 0 to depth and back, starting at 'start' of its period."""
    phase = (time_us * khz * 1e-3 + start) % 1.0
    return static + depth * (1.0 - np.abs(1.0 - 2.0 * phase))


def main():
    parser = argparse.ArgumentParser(description="training trace of the logic on the lane model")
    parser.add_argument("params", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ssc", action="store_true", help="the spread-spectrum mode over one sweep period")
    args = parser.parse_args()
    params, output = args.params, args.output
    folder = ROOT / "build/plot_training"
    command = model.build(folder / "build")
    if args.ssc:
        scenario = model.Scenario(params=str(params), trace="long", ppm=SSC_PPM, ssc_khz=SSC_KHZ, ssc_ppm=SSC_DEPTH,
                                  run_ns=SSC_RUN_NS, rst_release_ns=RELEASE_NS, writes=[("control", 1, 50.0)])
    else:
        scenario = model.Scenario(params=str(params), trace="long", ppm=PPM, run_ns=RUN_NS)
    result = model.run_scenario(command, folder / ("ssc" if args.ssc else "run"), scenario)
    verdict = wake.judge(result.record, result.sent, min_stretch_bits=0)
    words = result.record.words[result.record.words["time_ps"] > verdict.release_ps]
    time = (words["time_ps"] - verdict.release_ps) / 1e6
    code = np.unwrap(words["code_d"] * 2 * np.pi / 64) * 64 / (2 * np.pi)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    if args.ssc:
        # The sweep turns the code through thousands of codes, so we plot it less the far end's
        # own drift (a slower far end needs a later, higher code), zeroed over the last 2 us. The
        # last words lie beyond the listed bit times, so they are left out.
        sent = result.sent
        index = np.interp(words["time_ps"], sent.bit_start_ps(np.arange(sent.bits.size)), np.arange(sent.bits.size))
        drift = CODES_PER_UI * ((words["time_ps"] - sent.start_ps) / UI_PS - index)
        inside = words["time_ps"] < sent.bit_start_ps(sent.bits.size - 1)
        error = (code - drift)[inside]
        error -= np.median(error[time[inside] > time[inside][-1] - 2.0])
        top.plot(time[inside], error, color="black", linewidth=0.6)
        top.set_ylabel("code_d less drift")
    else:
        top.plot(time, code, color="black", linewidth=0.6)
        top.set_ylabel("code_d (unwrapped)")
    bottom.plot(time, words["freq"] * PPM_PER_STEP, color="black", linewidth=0.6)
    if args.ssc:
        # the register holds the correction, so it runs opposite to the far end's offset
        far = far_end_ppm(words["time_ps"] / 1e6, SSC_PPM, SSC_KHZ, SSC_DEPTH)
        bottom.plot(time, -far, color="grey", linewidth=0.5, linestyle="--", label="far end, sign reversed")
        bottom.legend(loc="lower right", fontsize=7, frameon=False)
    else:
        bottom.axhline(-PPM, color="grey", linewidth=0.5, linestyle="--")
    bottom.set_ylabel("frequency register (ppm)")
    bottom.set_xlabel("time after rst_n release (us)")
    for state, (name, colour) in STATES.items():
        inside = words["state"] == state
        if inside.any():
            for axes in (top, bottom):
                axes.axvspan(time[inside][0], time[inside][-1], color=colour, alpha=0.12, linewidth=0,
                             label=name if axes is top else None)
    top.legend(loc="upper right" if args.ssc else "lower left", fontsize=7, frameon=False)
    lock = f"error-free from {verdict.stretch_start_ps / 1e6 - verdict.release_ps / 1e6:.2f} us" \
        if verdict.stretch_start_ps is not None else "no error-free stretch"
    if args.ssc:
        top.set_title(f"ssc, long trace, {SSC_KHZ:g} kHz to {SSC_DEPTH:+.0f} ppm on {SSC_PPM:+d} ppm, "
                      f"model at tt ({lock})", fontsize=8)
    else:
        top.set_title(f"long trace, {PPM:+d} ppm, model at tt ({lock})", fontsize=9)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=32).save(output, optimize=True)


if __name__ == "__main__":
    main()
