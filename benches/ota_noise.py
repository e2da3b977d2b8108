#!/usr/bin/env python3
"""ota_noise: the noise estimate's OTA term against a seeded transient of the OTA's own
noise through whole frames (design review LD-4, as DR-2 did for the VREF source).
ngspice's devices are silent in transient, so the OTA's noise is injected: a voltage
source in series with the channel's VREF pin, the OTA's non-inverting input, carrying
the OTA's input-referred density from .noise in the integrate state (its generators at
CTIA_OUT over the transfer from VREF) fitted as white and 1/f, SCALE times in amplitude.
The pin also feeds the driver rail's regulator; that path (about 0.1 % of the transfer
from VREF below 1 MHz) is in the transfers from VREF that the estimate here uses. The 1/f part is synthesised over each whole run (random
Fourier coefficients, lines 1/L apart for a run of length L) and joined linearly every
STEP_FLICKER; the white part is independent samples every STEP_WHITE, only in two
windows of each frame (from 1.5 us before the reset opens to 0.3 us after, and from
2.5 us before the S/H opens to 0.3 us after), outside which the held sample has no memory
of white noise (loop crossovers of 1 to 7 MHz). Both go into one PWL file a run.

Each frame gives two samples: the charge frozen on SUM, V(CTIA_OUT) - (1 + k) V(SUM) 2 us
after the reset opens (only 1/f noise moves the input then, and the frozen charge does not
follow it), and OUT at READ. Their deviations from their run's mean give the rms at READ,
the frozen part, the READ part (OUT at READ less the frozen sample) and the two parts'
covariance, over SCALE, each beside the estimate's figure for the injected density: the
noise bench's method applied to it through the readouts' transfers from VREF (frozen in
the reset state, at READ in the integrate state, the cross-term), the former method (the
integrate state under the weight |(1+k) - k exp(-j 2 pi f T)|^2/(1+k)^2), and the exact
stationary figure of the two samples T apart with the transfers' phases. The bench's own
OTA term (its generators, both methods) is printed beside them.

The rms over N samples has a relative standard error of about 1/sqrt(2 N) (se_pct).
floor_uv is the transient's numerical error at READ over SCALE: the first FLOOR frames of
the first run again with reltol 10 times tighter and a smaller largest step, the rms of
the frame-by-frame difference.
Prints figures in uV rms at OUT; exits non-zero when a simulation or a measure fails or a
value is missing.
"""
import os
import re
import sys
from functools import partial

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import noise  # noqa: E402  (the noise bench: its decks and sums)
import command  # noqa: E402  (on the path that noise puts there)
sys.path.insert(0, ROOT)
from model import fixture as fixture_values  # noqa: E402

FRAMES = int(os.environ.get("OTA_NOISE_FRAMES", "200"))
CHUNKS = int(os.environ.get("OTA_NOISE_CHUNKS", "4"))  # runs of FRAMES/CHUNKS frames,
JOBS = int(os.environ.get("OTA_NOISE_JOBS", "4"))      # seeds SEED, SEED + 1, ...
FLOOR = int(os.environ.get("OTA_NOISE_FLOOR", "4"))
SCALE = float(os.environ.get("OTA_NOISE_SCALE", "20"))
SEED = 1
STEP_WHITE = 2e-9
STEP_FLICKER = 100e-9
RELEASE, HOLD = 5e-6, 105e-6                  # the reset opens, the S/H opens, in a frame
WINDOWS = ((RELEASE - 1.5e-6, RELEASE + 0.3e-6), (HOLD - 2.5e-6, HOLD + 0.3e-6))
FROZEN_AT = 2e-6                              # frozen sample, after the reset opens
FIT_TOP = 3e6                                 # the input-referred density is fitted below
GRID = 200                                    # points a decade of the estimate's grid

fail = partial(command.fail, "ota_noise")


# INJECTED NOISE

def density_fit(freq, density, top=FIT_TOP):
    """Least squares of v_n^2 = white + flicker/f in relative terms, up to top."""
    band = freq <= top
    if band.sum() < 10 or not np.all(np.isfinite(density[band])) or np.any(density[band] <= 0):
        fail("too few points, or a density that is not positive, to fit the OTA's input noise")
    basis = np.vstack([np.ones(band.sum()), 1 / freq[band]]).T / density[band, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        fail(f"OTA density fit gave white {white:.3g}, flicker {flicker:.3g}")
    return float(white), float(flicker)


def flicker_series(points, step, flicker, rng):
    """A 1/f series of one-sided density flicker/f, `points` samples `step` apart, periodic
    over their length L: Fourier lines m/L with independent normal cosine and sine parts
    of variance flicker/f_m / L each, no mean."""
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    lines = np.arange(1, points // 2)
    length = points * step
    sigma = np.sqrt(flicker / (lines / length) / length)
    spectrum[lines] = (points / 2) * sigma * (rng.normal(size=lines.size)
                                               + 1j * rng.normal(size=lines.size))
    return np.fft.irfft(spectrum, n=points)


def injection(frames, white, flicker, fix, rng):
    """PWL points (times, volts) of one run: the 1/f series every STEP_FLICKER over the run,
    and in each frame's windows the white samples every STEP_WHITE on top of it, zero at
    each window's ends; SCALE times the densities' amplitude."""
    stop = fix.frame_start(frames + 1)
    points = int(np.ceil(stop / STEP_FLICKER)) + 2
    points += points % 2
    coarse = np.arange(points) * STEP_FLICKER
    slow = SCALE * flicker_series(points, STEP_FLICKER, flicker, rng)
    sigma = SCALE * np.sqrt(white / (2 * STEP_WHITE))
    outside = np.ones(points, dtype=bool)
    fine_t, fine_v = [], []
    for n in range(frames + 1):
        for start, end in WINDOWS:
            t0, t1 = fix.frame_start(n) + start, fix.frame_start(n) + end
            times = t0 + np.arange(int(round((t1 - t0) / STEP_WHITE)) + 1) * STEP_WHITE
            samples = rng.normal(0.0, sigma, times.size)
            samples[0] = samples[-1] = 0.0
            outside &= (coarse < t0 - STEP_WHITE / 2) | (coarse > t1 + STEP_WHITE / 2)
            fine_t.append(times)
            fine_v.append(samples)
    times = np.concatenate([coarse[outside]] + fine_t)
    values = np.concatenate([slow[outside]] + [v + np.interp(t, coarse, slow)
                                                for t, v in zip(fine_t, fine_v)])
    order = np.argsort(times, kind="stable")
    times, values = times[order], values[order]
    if np.any(np.diff(times) <= 0):
        fail("the injection's times do not rise")
    return times, values


def injected_density(freq, white, flicker, length):
    """One-sided density (V^2/Hz, at SCALE 1) that injection() makes: white samples joined
    linearly, 2 sigma^2 STEP sinc^4(f STEP); the 1/f series from 1/L to its Nyquist
    frequency, joined linearly, sinc^4(f STEP_FLICKER)."""
    freq = np.asarray(freq, dtype=float)
    slow = np.where((freq >= 1 / length) & (freq <= 1 / (2 * STEP_FLICKER)),
                    flicker / freq * np.sinc(freq * STEP_FLICKER) ** 4, 0.0)
    return white * np.sinc(freq * STEP_WHITE) ** 4, slow


def write_pwl(path, times, values):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("* seeded OTA input noise (ota_noise), generated\n")
        handle.write("VOTAN vref_ota vref pwl(\n")
        for j in range(0, len(times), 6):
            handle.write("+ " + " ".join(f"{t:.10e} {v:.6e}" for t, v in
                                         zip(times[j:j + 6], values[j:j + 6])) + "\n")
        handle.write("+ )\n")


# ESTIMATE FOR THE INJECTED DENSITY

def fine_grid(low, high):
    return np.logspace(np.log10(low), np.log10(high), int(GRID * np.log10(high / low)) + 1)


def on_grid(grid, freq, transfer):
    """A complex transfer on a finer grid: magnitude log-log, phase linear in log f."""
    mag = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.abs(transfer))))
    phase = np.interp(np.log(grid), np.log(freq), np.unwrap(np.angle(transfer)))
    return mag * np.exp(1j * phase)


def exact(grid, density, g_read, g_frozen, k):
    """Variance of the READ sample for a stationary input density: the frozen sample and
    the READ one T apart, |G_i + G_r exp(-j 2 pi f T)|^2 with the transfers' phases,
    on 40 points a period up to CROSS_PERIODS/T; above, the two uncorrelated."""
    top = noise.CROSS_PERIODS / noise.T_INT
    fine = np.union1d(np.r_[grid[grid < top], top],
                      np.arange(grid[0], top, 1 / (40 * noise.T_INT)))
    coarse = np.r_[top, grid[grid > top]]

    def at(points, values):
        return (np.interp(np.log(points), np.log(grid), np.real(values))
                + 1j * np.interp(np.log(points), np.log(grid), np.imag(values)))

    weight = np.abs(at(fine, g_read) + at(fine, g_frozen)
                    * np.exp(-2j * np.pi * fine * noise.T_INT)) ** 2
    below = np.trapezoid(np.real(at(fine, density)) * weight, fine)
    apart = np.abs(at(coarse, g_read)) ** 2 + np.abs(at(coarse, g_frozen)) ** 2
    above = np.trapezoid(np.real(at(coarse, density)) * apart, coarse)
    return float(below + above)


def estimate_injected(e, white, flicker, length):
    """The noise bench's method, the former one and the exact figure for the injected
    density, V^2 at SCALE 1."""
    top = min(e["freq"][-1], 0.8 / STEP_WHITE)   # below the white samples' first null
    grid = fine_grid(1 / length, top)
    g_int = on_grid(grid, e["freq"], e["g_int"])
    g_frozen = on_grid(grid, e["freq"], e["g_frozen"])
    path = noise.dc_path(grid, e["k"], float(noise.R_DC), e["cf"])
    fast, slow = injected_density(grid, white, flicker, length)
    parts = {}
    for name, density in (("white", fast), ("flicker", slow)):
        # the cross-term is linear in the density, so the parts add
        parts[name] = noise.ota_parts(grid, density * np.abs(g_frozen) ** 2,
                                      density * np.abs(g_int) ** 2, e["k"], path)
    result = {name: parts["white"][name] + parts["flicker"][name] for name in parts["white"]}
    result["exact"] = exact(grid, fast + slow, g_int / path, g_frozen, e["k"])
    return result


# TRANSIENT

def deck_text(frames, pwl, k, header, netlist, fix, tight=False):
    """One run: frames 1..frames, each printing frozen_uv_N and read_uv_N (uV, at SCALE,
    from the levels at VREF = 2.3 V so that the printed digits hold the noise)."""
    text = command.fixture()
    line = re.compile(r"(?m)^(XDUT\s+vdd\s+0\s+vddd\s+in\s+)vref(\s+ibias\s)")
    if len(line.findall(text)) != 1:
        fail("the fixture's channel instance is no longer XDUT vdd 0 vddd in vref ibias ...")
    text = line.sub(r"\1vref_ota\2", text)
    options = "method=gear reltol=1e-5" if tight else "method=gear reltol=1e-4"
    largest = "20n" if tight else "100n"
    return f"""* ota_noise transient, {frames} frames{', tight tolerances' if tight else ''}
.include {header}
.include {netlist}
{text}
.include {ROOT}/spice/channel.spice
.include {pwl}
.param dark=1
.option {options}
VRNG  range 0 0
IPH   vdd in 0
.control
set num_threads=1
save out read rst xdut.ctia_out in
tran 20n {fix.frame_start(frames + 1):.6e} 0 {largest}
let kk = {k:.6g}
let n = 1
repeat {frames}
  let td = {fix.t_start:.6e} + n*{fix.t_frame:.6e}
  let tend = td + {fix.t_frame:.6e}
  meas tran trel_$&n when v(rst)=0.6 fall=1 td=$&td to=$&tend
  meas tran tread_$&n when v(read)=0.6 rise=1 td=$&td to=$&tend
  let tq = trel_$&n + {FROZEN_AT:.3e}
  let tr = tread_$&n
  meas tran vo_$&n find v(xdut.ctia_out) at=$&tq
  meas tran vs_$&n find v(in) at=$&tq
  meas tran vr_$&n find v(out) at=$&tr
  let frozen = (vo_$&n - (1 + kk)*vs_$&n + kk*2.3)*1e6
  let dv = (vr_$&n - 2.3)*1e6
  echo "frozen_uv_$&n = $&frozen"
  echo "read_uv_$&n = $&dv"
  unlet tq tr tend frozen dv
  let n = n + 1
end
.endc
.end
"""


def simulate(paths, workdir):
    """Run the decks, JOBS at a time (one thread each); a failed measure fails the run."""
    command.ngspice_many("ota_noise", paths, workdir, JOBS)


def samples(path, frames):
    """{'frozen': [...], 'read': [...]} of a run's log, uV at SCALE, frames 1..frames."""
    text = open(path[:-3] + ".log", encoding="utf-8", errors="replace").read()
    result = {}
    for kind in ("frozen", "read"):
        found = {}
        for m in re.finditer(rf"(?m)^{kind}_uv_(\d+) = (\S+)\s*$", text):
            try:
                found[int(m.group(1))] = float(m.group(2))
            except ValueError:
                fail(f"{kind}_uv_{m.group(1)} = {m.group(2)!r} is not a number; see {path[:-3]}.log")
        if sorted(found) != list(range(1, frames + 1)):
            fail(f"{kind} sample found in {len(found)} of {frames} frames; see {path[:-3]}.log")
        result[kind] = np.array([found[n] for n in range(1, frames + 1)])
    return result


def pooled(chunks_a, chunks_b=None):
    """Pooled covariance of two sets of runs' samples (variance if one), each run about
    its own mean, one degree of freedom spent on each mean."""
    chunks_b = chunks_a if chunks_b is None else chunks_b
    size = sum(len(c) for c in chunks_a)
    if size - len(chunks_a) < 1 or any(len(a) != len(b) or len(a) < 2
                                       for a, b in zip(chunks_a, chunks_b)):
        fail("too few samples for a covariance")
    total = sum(np.sum((np.asarray(a) - np.mean(a)) * (np.asarray(b) - np.mean(b)))
                for a, b in zip(chunks_a, chunks_b))
    if not np.isfinite(total):
        fail("a sample that is not a finite number")
    return float(total / (size - len(chunks_a)))


def main():
    header = command.env("ota_noise", "SIGNOFF_HEADER")
    netlist = command.env("ota_noise", "SIGNOFF_NETLIST")
    workdir = command.env("ota_noise", "SIGNOFF_DIR")
    if FRAMES < 10 * CHUNKS or FLOOR < 2 or FLOOR > FRAMES // CHUNKS:
        fail("too few frames for an rms")
    try:
        fix = fixture_values.load()
    except (OSError, fixture_values.FixtureError) as exc:
        fail(f"fixture: {exc}")

    # the estimate at this corner, and the OTA's input-referred density
    e = noise.estimate(header, netlist, workdir)
    white, flicker = density_fit(e["freq"], e["s_int"] / np.abs(e["g_int"]) ** 2)

    # the runs
    chunks = [FRAMES // CHUNKS + (n < FRAMES % CHUNKS) for n in range(CHUNKS)]
    paths, lengths = [], []
    for n, frames in enumerate(chunks):
        times, values = injection(frames, white, flicker, fix, np.random.default_rng(SEED + n))
        pwl = os.path.join(workdir, f"ota_noise_tran{n}.pwl")
        write_pwl(pwl, times, values)
        lengths.append(fix.frame_start(frames + 1))
        path = os.path.join(workdir, f"ota_noise_tran{n}.sp")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(deck_text(frames, pwl, e["k"], header, netlist, fix))
        paths.append(path)
    floor = os.path.join(workdir, "ota_noise_floor.sp")
    with open(floor, "w", encoding="utf-8") as handle:
        handle.write(deck_text(FLOOR, os.path.join(workdir, "ota_noise_tran0.pwl"),
                               e["k"], header, netlist, fix, tight=True))
    simulate(paths + [floor], workdir)
    runs = [samples(path, frames) for path, frames in zip(paths, chunks)]
    tight = samples(floor, FLOOR)

    # the transient's figures
    frozen = [r["frozen"] for r in runs]
    read = [r["read"] for r in runs]
    part = [r["read"] - r["frozen"] for r in runs]
    v2 = {"ota": pooled(read), "frozen": pooled(frozen), "read": pooled(part),
          "cross": 2 * pooled(frozen, part)}
    v2 = {name: value / (SCALE * 1e6) ** 2 for name, value in v2.items()}
    error = (runs[0]["read"][:FLOOR] - tight["read"]) / (SCALE * 1e6)
    floor_v = float(np.sqrt(np.mean(error ** 2)))
    expected = estimate_injected(e, white, flicker, min(lengths))
    size = sum(chunks) - CHUNKS

    print("# ESTIMATES from .noise against a seeded transient of SCALE x the OTA's input noise")
    print(f"ota_transient_uv = {np.sqrt(v2['ota']) * 1e6:.4g}")
    print(f"ota_injected_uv = {np.sqrt(expected['ota']) * 1e6:.4g}")
    print(f"ota_injected_old_uv = {np.sqrt(expected['old']) * 1e6:.4g}")
    print(f"ota_injected_exact_uv = {np.sqrt(expected['exact']) * 1e6:.4g}")
    print(f"agreement_pct = {(np.sqrt(v2['ota'] / expected['ota']) - 1) * 100:.3g}")
    print(f"agreement_old_pct = {(np.sqrt(v2['ota'] / expected['old']) - 1) * 100:.3g}")
    print(f"se_pct = {100 / np.sqrt(2 * size):.3g}")
    print("# the parts: frozen at release, at READ (READ less the frozen sample), their covariance")
    for name in ("frozen", "read"):
        print(f"ota_{name}_transient_uv = {np.sqrt(v2[name]) * 1e6:.4g}")
        print(f"ota_{name}_injected_uv = {np.sqrt(expected[name]) * 1e6:.4g}")
    print(f"ota_cross_transient_uv = {noise.signed_uv(v2['cross']):.4g}")
    print(f"ota_cross_injected_uv = {noise.signed_uv(expected['cross']):.4g}")
    print("# the noise bench's OTA term at this corner, from the OTA's generators")
    print(f"noise_ota_uv = {np.sqrt(e['ota']['ota']) * 1e6:.4g}")
    print(f"noise_ota_old_uv = {np.sqrt(e['ota']['old']) * 1e6:.4g}")
    print(f"noise_ota_frozen_uv = {np.sqrt(e['ota']['frozen']) * 1e6:.4g}")
    print(f"noise_ota_read_uv = {np.sqrt(e['ota']['read']) * 1e6:.4g}")
    print(f"noise_ota_cross_uv = {noise.signed_uv(e['ota']['cross']):.4g}")
    print(f"floor_uv = {floor_v * 1e6:.3g}")
    print(f"ota_white_nv = {np.sqrt(white) * 1e9:.4g}")
    print(f"ota_corner_hz = {flicker / white:.4g}")
    print(f"k = {e['k']:.4g}")
    print(f"frames = {sum(chunks)}")
    print(f"seeds = {CHUNKS}")
    print(f"scale = {SCALE:g}")


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, noise.RawError) as exc:
        fail(str(exc))
