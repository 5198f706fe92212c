#!/usr/bin/env python3
"""Plots the channels' |S21| from ngspice into doc/channel_loss.png and prints their figures."""

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flexreach.spice import read_wrdata, run  # noqa: E402

STEP = 10e6
TOP = 20e9


def sweep(name, folder):
    deck = f"""channel {name} loss
.include {ROOT / 'channels' / (name + '.sp')}
Vp sp 0 dc 0 ac 1
Vn sn 0 dc 0 ac 1 180
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn channel_{name}
Rlp outp 0 50
Rln outn 0 50
.ac lin {round(TOP / STEP) + 1} 0 {TOP:g}
.control
run
let h = v(outp) - v(outn)
let hr = real(h)
let hi = imag(h)
wrdata {name}.txt hr hi
.endc
.end
"""
    run(deck, folder, name)
    freq, columns = read_wrdata(Path(folder) / f"{name}.txt", 2)
    return freq, columns[:, 0] + 1j * columns[:, 1]


def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        for name in ("short", "long"):
            freq, response = sweep(name, folder)
            loss = 20 * np.log10(np.abs(response))
            phase = np.unwrap(np.angle(response))

            def index(frequency):
                return round(frequency / STEP)

            group = -(phase[index(3.2e9) + 1] - phase[index(3.2e9) - 1]) / (4 * np.pi * STEP)
            print(f"{name}: dc {loss[0]:.2f} dB, 3.2 GHz {loss[index(3.2e9)]:.2f} dB, "
                  f"6.4 GHz {loss[index(6.4e9)]:.2f} dB, "
                  f"delay {-phase[index(6.4e9)] / (2 * np.pi * 6.4e9) * 1e12:.1f} ps at 6.4 GHz, "
                  f"group delay {group * 1e12:.1f} ps at 3.2 GHz")
            axes.plot(freq / 1e9, loss, label=name)

    axes.axvline(6.4, color="grey", linestyle="--", linewidth=0.8)
    axes.text(6.5, -2, "6.4 GHz", fontsize=8, color="grey")
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel loss, ngspice .ac, 50 ohm source and load")
    axes.grid(True, linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    output = ROOT / "doc" / "channel_loss.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main()
