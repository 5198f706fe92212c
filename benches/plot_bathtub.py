#!/usr/bin/env python3
"""Plots the bathtub that benches/bathtub.py wrote into a PNG.

Usage: python3 benches/plot_bathtub.py RUN_FOLDER OUTPUT.png
"""

import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

CODES_PER_UI = 32
FLOOR = 1e-16
COLOURS = {0.01: "tab:blue", 0.03: "tab:orange"}


def bits_text(counts):
    counts = sorted(set(counts))
    if len(counts) == 1:
        return f"{counts[0]:,} bits"
    return f"{counts[0]:,} to {counts[-1]:,} bits"


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    result = json.loads((folder / "bathtub.json").read_text())
    corner, trace, run, lane = result["corner"], result["trace"], result["model"], result["lane"]
    points = run["points"]
    if not points:
        raise SystemExit(f"{folder / 'bathtub.json'} holds no model point")

    # one curve for each random jitter: the count where there are errors, else the estimate
    figure, axes = plt.subplots(figsize=(7, 5.2), dpi=100)
    factors = []
    for random_ui in sorted({point["random_ui"] for point in points}):
        mine = sorted((point for point in points if point["random_ui"] == random_ui), key=lambda point: point["offset"])
        offsets = np.array([point["offset"] for point in mine])
        errors = np.array([point["errors"] for point in mine])
        bits = np.array([point["bits"] for point in mine])
        estimate = np.array([point["estimate"] for point in mine])
        colour = COLOURS.get(random_ui, "tab:green")
        counted = errors > 0
        rate = np.where(counted, errors / bits, estimate)
        axes.plot(offsets, np.maximum(rate, FLOOR / 10), color=colour, linewidth=0.8)
        axes.plot(offsets[counted], rate[counted], "o", color=colour, markersize=4,
                  label=f"{random_ui:g} UI rms: errors counted / bits")
        axes.plot(offsets[~counted], rate[~counted], "o", color=colour, markersize=4, markerfacecolor="white",
                  label=f"{random_ui:g} UI rms: none counted, estimate")
        both = (errors >= 10) & (errors / bits < 0.1)
        factors += list(np.abs(np.log(estimate[both] / (errors[both] / bits[both]))))

    # transistor points without an error are drawn at one error in their bits, pointing down
    stopped = [point for point in lane if "stopped_ns" in point]
    lane = [point for point in lane if "stopped_ns" not in point]
    for point in stopped:
        axes.plot(point["offset"], 0.3, "x", color="red", markersize=7)
        axes.annotate("stopped", (point["offset"], 0.3), textcoords="offset points", xytext=(0, 7), ha="center",
                      fontsize=7, color="red")
    if stopped:
        axes.plot([], [], "x", color="red", label="transistor lane: run stopped, no bits compared")
    for point in lane:
        level = max(point["errors"], 1) / point["bits"]
        axes.plot(point["offset"], level, "D" if point["errors"] else "v", color="black", markersize=6)
        axes.annotate(f"{point['errors']}/{point['bits']}", (point["offset"], level), textcoords="offset points",
                      xytext=(0, 7), ha="center", fontsize=7)
    if lane:
        axes.plot([], [], "v", color="black", label="transistor lane: errors / bits (none: drawn at 1/bits)")

    axes.axhline(1e-12, color="grey", linewidth=0.5, linestyle=":")
    axes.set_yscale("log")
    axes.set_ylim(FLOOR, 1)
    axes.set_xlim(min(point["offset"] for point in points) - 0.5, max(point["offset"] for point in points) + 0.5)
    axes.set_xlabel("data sampler code offset from the locked code (1/32 UI a code)")
    axes.set_ylabel("bits in error per bit")
    top = axes.secondary_xaxis("top", functions=(lambda code: code / CODES_PER_UI, lambda ui: ui * CODES_PER_UI))
    top.set_xlabel("offset (UI)", fontsize=8)
    axes.legend(loc="lower left", fontsize=7, frameon=False)
    sources = "model and transistor lane" if lane else "model"
    axes.set_title(f"Data sampler bathtub, {corner}, {trace} trace: {sources}", fontsize=10)

    lane_text = "The transistor lane was not run."
    if lane:
        stem = lane[0]["run"][:-len(str(lane[0]["offset"]))]
        runs = ", ".join(point["run"] for point in lane)
        if all(point["run"] == f"{stem}{point['offset']}" for point in lane):
            runs = f"{stem}K for K = {', '.join(str(point['offset']) for point in lane)}"
        offsets = ", ".join(f"{point['offset']:+d}" for point in lane)
        lane_text = (f"Transistor lane (schematic, {corner}) at offsets {offsets}: "
                     f"{bits_text(point['bits'] for point in lane)} a code, runs {runs}.")
    if stopped:
        lane_text += (" The lane runs at offsets " + ", ".join(f"{point['offset']:+d}" for point in stopped)
                      + " stopped with timestep too small (" + ", ".join(f"{point['stopped_ns']:.2f} ns"
                                                                        for point in stopped)
                      + " in, " + ", ".join(point["run"] for point in stopped) + ") and compared no bits.")
    footer = (f"Model at {corner} with the logic tracking at 0 ppm, parameters {run['params']}, runs in {run['run']}. "
              f"The offset steps in at {run['offset_from_ns'] / 1e3:g} us and each point counts "
              f"{bits_text(point['bits'] for point in points)} against the bits sent. The estimate is the mean of "
              f"Q(left/sigma) + Q(right/sigma) over the data samples, with the random jitter of its colour "
              f"and {run['noise_mv']:g} mV rms sampler noise (the characterisation's upper bound, its estimate plus "
              f"two standard errors) folded in at each crossing. ")
    if factors:
        footer += (f"Where 10 or more errors are counted below a rate of 0.1 the estimate lies within a factor of "
                   f"{np.exp(max(factors)):.1f} of the count. ")
    footer += lane_text
    figure.text(0.01, 0.01, textwrap.fill(footer, 150), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=32).save(output, optimize=True)


if __name__ == "__main__":
    main()
