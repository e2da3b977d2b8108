#!/usr/bin/env python3
"""Plot the frame bench's waveforms (wrdata columns: t, OUT, t, CTIA_OUT, t, RST, t, SH,
t, READ) for the main job: the three frames of the typical acquisition, 10 nA range then
100 nA range, on transistors (the extracted CTIA core, the other blocks schematic), from `signoff sim signoff/channel.toml frame`.
usage: plot_frame.py WAVE.txt OUT.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    data = np.loadtxt(sys.argv[1])
    if data.ndim != 2 or data.shape[1] != 10 or data.shape[0] < 100:
        sys.exit(f"plot_frame.py: {sys.argv[1]} is not a whole frame-bench waveform file")
    t = data[:, 0] * 1e6
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 1]})
    ax1.plot(t, data[:, 3], label="CTIA_OUT", lw=0.8)
    ax1.plot(t, data[:, 1], label="OUT (S/H + buffer)", lw=1.2)
    ax1.set_ylabel("V")
    ax1.legend(loc="lower left")
    ax1.set_title("Typical acquisition, tt: 10 nA in the 10 nA range (frames 0-1), "
                  "100 nA in the 100 nA range (frame 2)\nextracted CTIA core, other blocks schematic; signoff sim frame",
                  fontsize=9)
    ax1.grid(alpha=0.3)
    for col, name, off in ((5, "RST", 0.0), (7, "SH", 1.5), (9, "READ", 3.0)):
        ax2.plot(t, data[:, col] + off, label=name, lw=0.8)
    ax2.set_yticks([])
    ax2.legend(loc="upper right", fontsize=7, ncol=3)
    ax2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
