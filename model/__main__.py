"""python3 -m model PARAMETERS.toml: the model's figures from a parameter file."""
import argparse
import sys

import numpy as np

from model import channel
from model.parameters import ParameterError, load



def figures(p, frames):
    lines = [f"# model figures from parameters of {p.corner}"]
    for bank, current in channel.FULL_SCALE.items():
        lines.append(f"fs_{bank}_v = {channel.swing(p, bank, current):.6g}")
        lines.append(f"ramp_{bank}_mv = {channel.ramp_error(p, bank, current) * 1e3:.4g}")
    lines.append(f"dark_mv = {channel.dark_output(p) * 1e3:.4g}")
    for name, v2 in channel.noise_terms(p).items():
        lines.append(f"noise_{name}_uv = {np.sqrt(v2) * 1e6:.4g}")
    for name, v2 in channel.ota_parts(p).items():
        lines.append(f"noise_{name}_uv = {np.copysign(np.sqrt(abs(v2)), v2) * 1e6:.4g}")
    lines.append(f"noise_uv = {channel.output_noise(p) * 1e6:.5g}")
    lines.append(f"imin_fa = {channel.smallest_current(p) * 1e15:.4g}")
    lines.append(f"imin_{frames}_frames_fa = "
                 f"{channel.smallest_current(p, frames=frames) * 1e15:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__)
    parser.add_argument("parameters", help="a parameter file (TOML), as the model bench writes")
    parser.add_argument("--frames", type=int, default=100,
                        help="frames averaged for the second detection limit (default 100)")
    args = parser.parse_args(argv)
    if args.frames < 1:
        parser.error("--frames must be at least 1")
    try:
        p = load(args.parameters)
    except (OSError, ParameterError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    print("\n".join(figures(p, args.frames)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
