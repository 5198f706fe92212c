#!/usr/bin/env python3
"""Plots a warm start on transistors: code_d a word from the lane bench's acquire.txt.

Usage: python3 benches/plot_acquire.py ACQUIRE.txt OUTPUT.png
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
from flexreach import lane  # noqa: E402


def unwrapped(codes, reference):
    """Codes unwrapped around the first reference code, so that a turn through 63 stays continuous."""
    steps = [lane.code_distance(code, reference) for code in codes[:1]]
    steps += [lane.code_distance(later, earlier) for earlier, later in zip(codes, codes[1:])]
    return reference + np.cumsum(steps)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    codes = lane.read_acquire(sys.argv[1])
    reference = int(codes["reference"][0, 2])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for source, label, style in (("reference", "model's own lock, read a drift period later", "k:"),
                                 ("model", "model from the warm start", "tab:orange"),
                                 ("lane", "transistor lane (schematic)", "tab:blue")):
        rows = codes[source]
        running = rows[:, 1] != 0
        axis.step(rows[running, 0], unwrapped(rows[running, 2].astype(int), reference), style, where="post",
                  label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("code_d")
    axis.grid(alpha=0.3)
    axis.legend(loc="best", fontsize=7)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=32).save(sys.argv[2], optimize=True)


if __name__ == "__main__":
    main()
