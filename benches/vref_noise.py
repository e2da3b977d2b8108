#!/usr/bin/env python3
"""vref_noise: the noise estimate's term for the VREF source against a seeded transient
(design review DR-2). ngspice's devices are silent in transient, so the VREF source's
noise is injected: a seeded white-noise current into VREF of density 4kT/R, which is the
Norton form of the source resistor's own 4kTR in series with VREF, scaled up by SCALE in
amplitude so that the READ samples stand well clear of the transient's tolerance (the
circuit is linear at that level). The noise runs only in two windows of each frame, from
3 us before the reset opens to 4 us after, and from 5 us before the S/H opens to 2 us
after: the held sample has no memory of VREF outside them (loop crossovers of 1 to 4 MHz,
VREF's 100 ns pole), so its variance is that of stationary noise, at a fraction of the
time steps.

Prints, in uV rms at OUT:
  vref_estimate_uv   the estimate's term for this source as the noise bench forms it: the
                     source resistor's generator in .noise in the reset state, read as
                     frozen charge (the noise bench's decks, run here at this corner)
  vref_as_ota_uv     the same generator weighted as the OTA's is, integrate state,
                     |(1+k) - k exp(-j 2 pi f T)|^2 / (1+k)^2
  vref_integrate_uv  the same generator at CTIA_OUT in the integrate state, unweighted:
                     what it adds after the reset opens, (1+k) times its level at T
  vref_both_uv       vref_estimate_uv and vref_integrate_uv added as variances
  vref_transient_uv  the rms of OUT at READ over FRAMES frames (CHUNKS runs of fixed
                     seeds, each about its own mean), over SCALE
  floor_uv           the same over FLOOR frames with no noise injected, over SCALE
Exits non-zero when a simulation fails or a value is missing.
"""
import os
import re
import sys
from functools import partial

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import noise  # noqa: E402  (the noise bench: its decks and spectrum sums)
import command  # noqa: E402  (on the path that noise puts there)
sys.path.insert(0, ROOT)
from model import fixture as fixture_values  # noqa: E402

FRAMES = int(os.environ.get("VREF_NOISE_FRAMES", "100"))
FLOOR = int(os.environ.get("VREF_NOISE_FLOOR", "10"))
SEED = 1
CHUNKS = 2                                         # independent runs of FRAMES/CHUNKS frames,
JOBS = int(os.environ.get("VREF_NOISE_JOBS", "2"))  # seeds SEED, SEED + 1, ...
SCALE = 100.0
STEP = 20e-9
K_BOLTZMANN = 1.380649e-23
# the fixture's VREF source resistance and frame timing (frame n starts at T0 + n*T_FRAME)
FIXTURE = fixture_values.load()
R_SOURCE = FIXTURE.r_ref
T0, T_FRAME = FIXTURE.t_start, FIXTURE.t_frame
WINDOWS = ((2e-6, 9e-6), (100e-6, 107e-6))         # reset opens at 5 us, S/H at 105 us


fail = partial(command.fail, "vref_noise")


def sigma_v(kelvin):
    """Standard deviation (V) of the samples, STEP apart and joined linearly, of white
    noise of one-sided density 4kTR times SCALE^2: such a PWL has 2 sigma^2 STEP at low
    frequencies."""
    return SCALE * np.sqrt(4 * K_BOLTZMANN * kelvin * R_SOURCE / (2 * STEP))


def pooled_rms(chunks):
    """rms of the samples of each chunk (one run's READs) about that chunk's own mean,
    with one degree of freedom spent on each mean."""
    chunks = [np.asarray(c, dtype=float) for c in chunks]
    size = sum(c.size for c in chunks)
    if size - len(chunks) < 1 or not all(c.size and np.all(np.isfinite(c)) for c in chunks):
        fail(f"{size} samples in {len(chunks)} runs, or one not a finite number: no rms")
    return float(np.sqrt(sum(np.sum((c - c.mean()) ** 2) for c in chunks) / (size - len(chunks))))


def injection(frames, sigma, rng):
    """PWL points (t, current) of the windowed noise, zero outside the windows."""
    points = [(0.0, 0.0)]
    for n in range(frames + 1):
        for start, stop in WINDOWS:
            times = np.arange(T0 + n * T_FRAME + start, T0 + n * T_FRAME + stop, STEP)
            values = rng.normal(0.0, sigma, len(times)) / R_SOURCE
            values[0] = values[-1] = 0.0
            points += list(zip(times, values))
    return points


def prepare(workdir, name, frames, sigma, seed, header, netlist):
    """Write one transient deck: OUT at each READ of frames 1..frames, less 2.3 V, in uV."""
    fixture = command.fixture()
    if not re.search(r"(?m)^RREF\s+vref_src\s+vref\s+1k\s*$", fixture):
        fail("the fixture's VREF source is no longer 1 kOhm from vref_src to vref")
    points = injection(frames, sigma, np.random.default_rng(seed))
    pwl = "\n".join("+ " + " ".join(f"{t:.9e} {i:.6e}" for t, i in points[j:j + 8])
                    for j in range(0, len(points), 8))
    stop = T0 + (frames + 1) * T_FRAME
    text = f"""* vref_noise transient, {frames} frames, seed {seed}
.include {header}
.include {netlist}
{fixture}
.include {ROOT}/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 0
IPH   vdd in 0
INZ   0 vref pwl(
{pwl}
+ )
.control
set num_threads=1
save out read
tran 20n {stop:.6e} 0 100n
* fresh names and a window of one frame in each pass: a failed meas keeps the old
* value of its name, and an unbounded one finds the next frame's edge
let k = 1
repeat {frames}
  let td = {T0:.6e} + k*{T_FRAME:.6e}
  let tend = td + {T_FRAME:.6e}
  meas tran tread_$&k when v(read)=0.5 rise=1 td=$&td to=$&tend
  meas tran vread_$&k find v(out) at=tread_$&k
  let read_uv_$&k = (vread_$&k - 2.3)*1e6
  print read_uv_$&k
  let k = k + 1
end
.endc
.end
"""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def simulate(paths, workdir):
    """Run the decks, JOBS at a time (one thread each); a failed measure fails the run."""
    command.ngspice_many("vref_noise", paths, workdir, JOBS)


def reads(path, frames):
    """Deviations of OUT at READ from their own mean, uV."""
    result = open(path[:-3] + ".log", encoding="utf-8", errors="replace").read()
    found = {int(m.group(1)): float(m.group(2))
             for m in re.finditer(r"(?m)^read_uv_(\d+) = ([-+0-9.eE]+)", result)}
    if sorted(found) != list(range(1, frames + 1)):
        fail(f"READ found in {len(found)} of {frames} frames; see {path[:-3]}.log")
    values = np.array([found[n] for n in range(1, frames + 1)])
    return values - values.mean()


def main():
    header = noise.env("SIGNOFF_HEADER")
    netlist = noise.env("SIGNOFF_NETLIST")
    workdir = noise.env("SIGNOFF_DIR")
    kelvin = float(noise.env("SIGNOFF_TEMP")) + 273.15
    if FRAMES < 10 or FLOOR < 3:
        fail("too few frames for an rms")

    # the estimate's decks at this corner
    vi = noise.run(os.path.join(workdir, "noise_int.sp"),
                   noise.deck("int", 4.0, "noise_int", header, netlist), workdir)
    k = noise.need(vi, "kmeas", "integrate run")
    noise.run(os.path.join(workdir, "noise_rst.sp"),
              noise.deck("reset", k, "noise_rst", header, netlist), workdir)
    keep = lambda d: d == "rref"  # noqa: E731  (the VREF source's resistor)
    reset = noise.plot(noise.read_raw(os.path.join(workdir, "noise_rst_a.raw")), "noise spectral")
    v2_estimate, found = noise.total_sq(reset, keep)
    integrate = noise.plot(noise.read_raw(os.path.join(workdir, "noise_int_a.raw")), "noise spectral")
    s_int, found_int = noise.spectrum_sq(integrate, keep)
    if not found or not found_int:
        fail("no generator of the VREF source resistor (rref) in the noise spectra")
    freq = np.real(integrate["frequency"])
    v2_as_ota = noise.ota_term(freq, s_int, k)
    v2_integrate = noise.integral(freq, s_int)

    # the transient with the injected noise, and without
    sigma = sigma_v(kelvin)
    chunks = [(f"vref_noise_tran{n}", FRAMES // CHUNKS + (n < FRAMES % CHUNKS), SEED + n)
              for n in range(CHUNKS)]
    paths = [prepare(workdir, name, frames, sigma, seed, header, netlist)
             for name, frames, seed in chunks]
    floor = prepare(workdir, "vref_noise_floor", FLOOR, 0.0, SEED, header, netlist)
    simulate(paths + [floor], workdir)
    deviations = [reads(path, frames) for path, (_, frames, _) in zip(paths, chunks)]
    quiet = reads(floor, FLOOR)

    print("# the estimate's terms are .noise figures; the transient injects SCALE x the source's density")
    print(f"vref_estimate_uv = {np.sqrt(v2_estimate) * 1e6:.4g}")
    print(f"vref_as_ota_uv = {np.sqrt(v2_as_ota) * 1e6:.4g}")
    print(f"vref_integrate_uv = {np.sqrt(v2_integrate) * 1e6:.4g}")
    print(f"vref_both_uv = {np.sqrt(v2_estimate + v2_integrate) * 1e6:.4g}")
    print(f"vref_transient_uv = {pooled_rms(deviations) / SCALE:.4g}")
    print(f"floor_uv = {pooled_rms([quiet]) / SCALE:.4g}")
    print(f"k = {k:.4g}")
    print(f"frames = {FRAMES}")
    print(f"scale = {SCALE:g}")
    print(f"seeds = {CHUNKS}")


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, noise.RawError) as exc:
        fail(str(exc))
