"""The sinc response on the transistors against the model (make sinc).

The sinc bench's frame n carries a photocurrent with a cosine of amplitude I_ac at f_n,
at its peak in the middle of the integration window, on a DC offset; frame 1 is DC
alone. Its swing above the DC frame's is then I_ac T/C_f sinc(f_n T). The fit finds the
T and gain that best explain the measured magnitudes; a T off the design's by more than
the tolerance is a miss, as is any frequency where the transistors and the model differ
by more than the tolerance of I_ac T/C_f."""
import argparse
import re
import sys

import numpy as np

from model import channel
from model.parameters import ParameterError, load

I_AC = 4e-9             # the bench's cosine amplitude
TOLERANCE = 0.01        # of I_ac T / C_f, as the model-agreement row
T_TOLERANCE = 0.01      # of the design's T
LINE = re.compile(r"^(f|swing)_(\d+)_(hz|v)\s*=\s*(\S+)\s*$")


class SincError(ValueError):
    """A run log without the sinc bench's figures, or figures that can't be fitted."""


def read_log(text):
    """{frame: (frequency, swing)} from the sinc bench's output."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, frame, _, value = match.groups()
        try:
            number = float(value)
        except ValueError as exc:
            raise SincError(f"cannot read {line.strip()!r}") from exc
        found.setdefault(int(frame), {})[kind] = number
    frames = {}
    for frame, values in sorted(found.items()):
        if set(values) != {"f", "swing"}:
            raise SincError(f"frame {frame}: frequency or swing missing")
        frames[frame] = (values["f"], values["swing"])
    if not frames:
        raise SincError("no sinc figures in the run log")
    return frames


def amplitudes(frames):
    """Frequencies and signed amplitudes (swing above the DC frame's), DC frame left out."""
    dc = [swing for frequency, swing in frames.values() if frequency == 0]
    if len(dc) != 1:
        raise SincError(f"{len(dc)} DC frames; one is needed")
    pairs = sorted((f, s - dc[0]) for f, s in frames.values() if f != 0)
    if len(pairs) < 3:
        raise SincError("fewer than three frequencies")
    frequency, amplitude = (np.array(column) for column in zip(*pairs))
    return frequency, amplitude


def fit_integration_time(frequency, amplitude, t_low=20e-6, t_high=500e-6):
    """The T (and gain G) whose G |sinc(f T)| best fits the measured magnitudes, least
    squares, T searched on a fine grid between t_low and t_high."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(amplitude, dtype=float))
    if frequency.shape != magnitude.shape or len(frequency) < 3:
        raise SincError("need at least three frequencies, each with an amplitude")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise SincError("a frequency or an amplitude is not a number")

    def residual(t):
        shape = np.abs(np.sinc(frequency * t))
        norm = shape @ shape
        if norm == 0:
            return np.inf, 0.0
        gain = (shape @ magnitude) / norm
        return float(np.sum((magnitude - gain * shape) ** 2)), float(gain)

    grid = np.linspace(t_low, t_high, 20001)
    errors = np.array([residual(t)[0] for t in grid])
    best = grid[int(np.argmin(errors))]
    step = grid[1] - grid[0]
    fine = np.linspace(best - step, best + step, 2001)
    t_best = fine[int(np.argmin([residual(t)[0] for t in fine]))]
    return float(t_best), residual(t_best)[1]


def integration_time_ok(t_fit, t_design, tolerance=T_TOLERANCE):
    return abs(t_fit / t_design - 1) <= tolerance


def compare(p, frequency, amplitude, i_ac=I_AC, tolerance=TOLERANCE):
    """Rows (f, transistors, model, difference, met) with the model's signed response."""
    scale = i_ac * p.t_int / p.c_f["c1"]
    model = (scale * channel.gain_factor(p, "c1") * np.sinc(np.asarray(frequency) * p.t_int))
    rows = []
    for f, measured, predicted in zip(frequency, amplitude, model):
        difference = measured - predicted
        rows.append((float(f), float(measured), float(predicted), float(difference),
                     abs(difference) <= tolerance * scale))
    return rows, scale


def markdown(rows, scale, t_fit, t_design, run):
    lines = [f"Run: {run}. Transistors (extracted CTIA core) at tt against the model with "
             f"the model bench's tt parameters; 10 nA range, cosine of {I_AC * 1e9:g} nA on a "
             f"5 nA offset. Tolerance {TOLERANCE * 100:g} % of I_ac T/C_f ({scale * 1e3:.1f} mV): "
             f"{TOLERANCE * scale * 1e3:.1f} mV.", "",
             "| f (kHz) | fT | transistors (mV) | model (mV) | difference (mV) | |",
             "|---|---|---|---|---|---|"]
    for f, measured, predicted, difference, met in rows:
        lines.append(f"| {f / 1e3:g} | {f * t_design:g} | {measured * 1e3:.2f} | "
                     f"{predicted * 1e3:.2f} | {difference * 1e3:+.2f} | "
                     f"{'met' if met else 'MISSED'} |")
    state = "met" if integration_time_ok(t_fit, t_design) else "MISSED"
    lines += ["", f"Fitted integration time {t_fit * 1e6:.2f} us against {t_design * 1e6:g} us "
              f"({state}, tolerance {T_TOLERANCE * 100:g} %)."]
    return "\n".join(lines) + "\n"


def plot(rows, p, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f_line = np.linspace(0, max(r[0] for r in rows) * 1.05, 600)
    model = I_AC * channel.sinc_transfer(p, "c1", f_line)
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    ax.plot(f_line / 1e3, model * 1e3, label="model, |sinc(fT)|")
    ax.plot([r[0] / 1e3 for r in rows], [abs(r[1]) * 1e3 for r in rows], "o",
            label="transistors (extracted core), tt")
    ax.set_xlabel("photocurrent frequency (kHz)")
    ax.set_ylabel("output amplitude (mV)")
    ax.set_title(f"Sinc response, 10 nA range, 4 nA cosine; {run}\n"
                 "transistors: extracted CTIA core; model: its tt parameters", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sinc", description=__doc__)
    parser.add_argument("parameters", help="the model bench's parameter file at tt")
    parser.add_argument("log", help="the sinc bench's run log")
    parser.add_argument("--markdown", help="write the table here")
    parser.add_argument("--png", help="write the plot here")
    parser.add_argument("--run", default="make sinc", help="the run named under the table")
    args = parser.parse_args(argv)
    try:
        p = load(args.parameters)
        with open(args.log, encoding="utf-8") as handle:
            frames = read_log(handle.read())
        frequency, amplitude = amplitudes(frames)
        t_fit, _ = fit_integration_time(frequency, amplitude)
    except (OSError, ParameterError, SincError) as exc:
        print(f"sinc: {exc}", file=sys.stderr)
        return 1
    rows, scale = compare(p, frequency, amplitude)
    text = markdown(rows, scale, t_fit, p.t_int, args.run)
    print(text)
    if args.markdown:
        with open(args.markdown, "w", encoding="utf-8") as handle:
            handle.write(text)
    if args.png:
        plot(rows, p, args.png, args.run)
    misses = [r for r in rows if not r[4]]
    if not integration_time_ok(t_fit, p.t_int):
        print(f"sinc: fitted T {t_fit * 1e6:.2f} us is off the design's", file=sys.stderr)
    for r in misses:
        print(f"sinc: missed at {r[0] / 1e3:g} kHz by {r[3] * 1e3:+.2f} mV", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
