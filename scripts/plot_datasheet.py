#!/usr/bin/env python3
"""The datasheet's plots from a whole signoff run of signoff/channel.toml:
  doc/inl_residuals.png  the inl bench's residuals from its least-squares line, each range
                         and corner (transistors, extracted CTIA core)
  doc/noise_terms.png    the noise terms by phase at each corner, the noise bench's and the
                         model's (estimates)
usage: plot_datasheet.py SPEC_FOLDER RUN_NAME
SPEC_FOLDER is the run's spec folder (build/signoff/channel/spec); RUN_NAME names the run
under each plot. Fails on a missing corner, log or figure."""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
LEVELS = np.array([0.6, 0.02, 1.0, 0.2, 0.8, 0.4])   # the inl bench's order
TERMS = {"reset": "reset switch,\nVREF (frozen)", "vref": "VREF\n(integrate)",
         "ota": "OTA, bias\n(frozen, READ,\ncross)", "current": "current\nshot",
         "core": "range\nswitch,\nclamp", "photodiode": "photo-\ndiode", "drive": "driver\nrail",
         "sh": "S/H\nkT/C", "buffer": "buffer", "sh_buffer_frozen": "S/H, buffer\n(frozen)"}
RESIDUALS = re.compile(r"^residuals of range (\d+) in % FS\s*:\s*(.+)$")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(message):
    print(f"plot_datasheet: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.exists(path):
        fail(f"no log {path}")
    return open(path, encoding="utf-8", errors="replace").read()


def residuals(text, where):
    """{range: residuals in % FS at LEVELS}, as the inl bench's fit printed them."""
    found = {}
    for line in text.splitlines():
        match = RESIDUALS.match(line.strip().strip("\""))
        if match:
            values = [float(v) for v in match.group(2).split()]
            if len(values) != len(LEVELS):
                fail(f"{where}: {len(values)} residuals in range {match.group(1)}")
            found[int(match.group(1))] = np.array(values)
    if set(found) != {0, 1}:
        fail(f"{where}: the residuals of both ranges are not there")
    return found


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in (FIGURE.match(line.strip()) for line in text.splitlines()) if m}


def plot_inl(spec, run, path):
    fig, axes = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100, sharey=True)
    order = np.argsort(LEVELS)
    for corner in CORNERS:
        log = os.path.join(spec, "inl", corner, "run.log")
        for r, ax in zip((0, 1), axes):
            res = residuals(read(log), log)[r]
            ax.plot(LEVELS[order] * 100, res[order], "o-", ms=3, label=corner)
    for ax, name in zip(axes, ("10 nA range", "100 nA range")):
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("photocurrent (% of full scale)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("residual (% FS)")
    axes[1].legend(fontsize=7)
    fig.suptitle(f"INL residuals, transistors (extracted CTIA core); {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def plot_noise(spec, run, path):
    fig, ax = plt.subplots(figsize=(8, 3.9), dpi=100)
    width = 0.2
    x = np.arange(len(TERMS))
    for i, corner in enumerate(CORNERS):
        log = os.path.join(spec, "model", corner, "command.log")
        values = figures(read(log))
        bench, model = [], []
        for term in TERMS:
            for source, store in (("bench", bench), ("model", model)):
                name = f"{source}_noise_{term}_uv"
                if name not in values:
                    fail(f"{log}: no {name}")
                store.append(values[name])
        ax.bar(x + (i - 1.5) * width, bench, width, label=f"{corner} (noise bench)")
        ax.plot(x + (i - 1.5) * width, model, "k_", ms=9,
                label="model" if i == 0 else None)
    ax.set_xticks(x, list(TERMS.values()), fontsize=7)
    ax.set_ylabel("uV rms at OUT")
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.22))
    ax.set_title("Noise terms by phase, 10 nA range (ESTIMATES from .noise), extracted CTIA "
                 f"core\n{run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, run = argv[1:]
    plot_inl(spec, run, os.path.join(ROOT, "doc", "inl_residuals.png"))
    plot_noise(spec, run, os.path.join(ROOT, "doc", "noise_terms.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
