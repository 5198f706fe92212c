#!/usr/bin/env python3
"""Plots the eye at the sampler input from a lane run's waveform into a PNG.

Usage: python3 benches/plot_eye.py RUN_FOLDER OUTPUT.png "title"
RUN_FOLDER is the lane bench's folder of one corner (it holds lane/lane.txt).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane as bench  # noqa: E402
from flexreach import measure, spice  # noqa: E402


def main():
    folder, output, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    time, columns = spice.read_vectors(folder / "lane" / "lane.txt", ["v(xlane.samp_p)", "v(xlane.samp_n)"])
    settle = bench.START + bench.SETTLE_BITS * bench.UI
    keep = time >= settle
    time, volts = time[keep], (columns["v(xlane.samp_p)"] - columns["v(xlane.samp_n)"])[keep]
    eye = measure.eye(time, volts, bench.UI, bench.PATTERN, settle)

    # two UI wide, centred on the eye
    grid = np.arange(time[0], time[-1], bench.UI / 64)
    trace = np.interp(grid, time, volts)
    phase = (grid - eye["centre"] + bench.UI) % (2 * bench.UI) - bench.UI
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(piece_t / bench.UI, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("sampler input (mV differential)")
    axes.set_title(f"{title}\n{eye['height'] * 1e3:.0f} mVppd, {eye['width']:.2f} UI", fontsize=9)
    axes.set_xlim(-1, 1)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=32).save(output, optimize=True)


if __name__ == "__main__":
    main()
