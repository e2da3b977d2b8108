#!/usr/bin/env python3
"""model: the numpy model's parameters from block simulations at this corner, the model's
figures, and one 100 nA full-scale frame on the transistors (row model_agreement).

Block simulations, each a small deck on the cells of $SIGNOFF_NETLIST (the CTIA core
extracted where it is drawn) and $SIGNOFF_HEADER:
  cf      C_f of each bank: a bench copy of cap_array (LR-3), charge on a 30 kHz tone
  ota     the core's OTA open loop, OTA_O and SUM held by sources: g_m, output
          conductance, A0 at CTIA_OUT = 0.8, 1.55 and 2.3 V
  int     the core integrating in each range, photodiode and VREF source attached, S/H
          and buffer as loads, a noiseless 100 MOhm DC path across C_f: k = C_in/C_f from
          |V(CTIA_OUT)/V(VREF)| - 1 at 30 kHz (DR-3) and the loop's noise bandwidth f_cl
  feedback C_f in the core and C_L + C_f at CTIA_OUT with SUM held, each range (DR-10)
  leak    current into SUM with SUM held at VREF, CTIA_OUT at three levels, 10 nA range
  inject  the reset switch driven by its level shifter: the output step at release
  pedestal the S/H driven by its level shifter: the HOLD step at opening, full scale
  hold    the hold capacitance
The noise densities come from the noise bench, run at the same corner in a folder of its
own, each generator in the bench's term (its readouts and ROLES): the charge that the
reset switch and the VREF source leave frozen on SUM at release, and the terms of the
core's other devices, the photodiode, the driver rail and shifters, the S/H and the
buffer (at HOLD and OUT, and frozen at release) are its integrals, taken as they are;
the OTA's density (with the bias and standby cells'), input-referred through the int
deck's |V(CTIA_OUT)/V(VREF)|, is fitted as white and 1/f; the reset loop's noise bandwidth f_reset comes from the
bench's reset-state transfer from VREF to its frozen-charge readout. The model's VREF,
OTA (frozen at release, at READ and their cross-term: design review LD-4) and current
terms are then its own, printed beside the bench's (DR-3). The integration time T is
RST falling to SH falling at the switch gates in the transistor frame, and the VREF
source and the photodiode's dark current are the fixture's (benches/fixture.inc), read
by model/fixture.py (LD-8). The switch gates' high level is the driver rail: the vdrv
cell where the gates move (inject, pedestal), its level in the noise bench's channel deck
where they stand still. The model (model/channel.py) gives the 100 nA full-scale
swing, which the transistor frame (the channel deck of `frame`, 100 nA range) is held
to: fs100_error_pct. The parameters are written to model_parameters.toml in
$SIGNOFF_DIR, from which `python3 -m model` gives the same figures again.
Exits non-zero when a simulation fails or a figure is missing.
"""
import importlib.util
import os
import subprocess
import sys
from functools import partial

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# this file's folder would hide the package model/ behind this bench's own name
sys.path[:] = [path for path in sys.path
               if os.path.abspath(path or ".") != os.path.join(ROOT, "benches")]
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches", "lib")]
from spice_raw import RawError, read_raw  # noqa: E402
import command  # noqa: E402
_spec = importlib.util.spec_from_file_location("noise_bench",
                                               os.path.join(ROOT, "benches", "noise.py"))
noise_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_bench)
from model import channel  # noqa: E402
from model import fixture as fixture_values  # noqa: E402
from model.parameters import Parameters, dump  # noqa: E402

fail = partial(command.fail, "model")
env = partial(command.env, "model")

R_DC = 1e8
F_K = 30e3
LEVELS = (0.8, 1.55, 2.3)
F_LOW, F_HIGH = 1.0, 1e9          # the noise bench's band
ARRAY = {}


# DECKS

def preamble(title, dark=1, rail_cell=False):
    """Models, supplies, bias, and the driver rail vdrv, the switch gates' high level: the
    vdrv cell itself where gates move (rail_cell), else a source at the level that the
    channel's rail takes at this corner in the noise bench's integrating deck."""
    rail = ("XVDRV vdd 0 vref vdrv vdrv vbn vdrv" if rail_cell
            else f"VDRVS vdrv 0 {RAIL:.6g}")
    return f"""* model: {title}
.include {HEADER}
.include {CELLS}
.param dark={dark}
.option rshunt=1e15
VDDS vdd 0 {{vdd}}
VDDD vddd 0 {{vddd}}
IBIAS vdd ibias 2u
XBIAS vdd 0 ibias vbn vbnc vbp vbpc bias
{rail}
"""


def gates(reset, bank):
    """Static switch gates, each joined to the driver rail or to ground by a 0 V source."""
    on = {"rst": reset, "s1": bank == "c1", "s10": bank == "c10"}
    lines = []
    for name, state in on.items():
        lines.append(f"VG{name} g{name} {'vdrv' if state else 0} 0")
        lines.append(f"VG{name}b g{name}b {0 if state else 'vdrv'} 0")
    return "\n".join(lines) + "\n"


CORE = ("XCTIA vdd 0 sum vref {ota_o} ctia_out grst grstb gs1 gs1b gs10 gs10b "
        "vbn vbnc vbp vbpc ctia\n")
def photodiode():
    """The fixture's photodiode on SUM, its dark current law read from the fixture."""
    return f"""CPD   vdd sum 2p
XDPD  sum vdd dpantenna w=20u l=20u
BDARK vdd sum I = {{dark}}*{FIXTURE.i_dark:g}*pwr(2, (temper-{FIXTURE.t_dark:g})/{FIXTURE.doubling:g})
"""


LOADS = """VGSH gsh vdrv 0
XSH   vdd 0 ctia_out hold gsh 0 sh
XBUF  vdd 0 hold out out vbn vbp buffer
CADC  out 0 5p
"""
def vref_source(ac=True):
    """The fixture's VREF source, its R and C read from the fixture."""
    return f"""VREFS vref_src 0 dc 2.3{' ac 1' if ac else ''}
RREF  vref_src vref {FIXTURE.r_ref:g}
CREF  vref 0 {FIXTURE.c_ref:g}
"""


SHIFTER = """* {phase} through the channel's lvinv and lvlshift, bridge-like edges through 1 kOhm
V{phase}D {phase}_d 0 pwl(0 {{vddd}} {t} {{vddd}} {t_edge} 0)
R{phase}D {phase}_d {phase}_l 1k
XI{phase} vddd 0 {phase}_l {phase}_inv lvinv
XL{phase} vdd vdrv vddd 0 {phase}_inv {gate_b} {gate} lvlshift
"""


def deck_cf():
    return f"""* model: C_f of each bank
.include {HEADER}
.include {ROOT}/spice/cap_array.spice
XCF 0 cf1 cf10 0 cap_array
VCF1 cf1 0 dc 0 ac 1
VCF10 cf10 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 {F_K:g} {F_K:g}
let c1 = mag(i(vcf1))/(2*pi*{F_K:g})
let c10 = mag(i(vcf10))/(2*pi*{F_K:g})
print c1 c10
.endc
.end
"""


def deck_ota():
    level = LEVELS[0]
    loop = "\n".join(f"""alter vo dc = {v}
alter vco dc = {v}
alter vsum acmag = 1
alter vo acmag = 0
ac lin 1 100 100
let gm{i} = mag(i(vo))
print gm{i}
alter vsum acmag = 0
alter vo acmag = 1
ac lin 1 100 100
let go{i} = -real(i(vo))
print go{i}""" for i, v in enumerate(LEVELS))
    return preamble("the OTA open loop") + gates(False, "none") + f"""VSUM sum 0 dc 2.3 ac 1
VREFS vref 0 dc 2.3
VO ota_o 0 dc {level} ac 0
VCO ctia_out 0 dc {level}
""" + CORE.format(ota_o="ota_o") + f""".control
set num_threads=1
{loop}
.endc
.end
"""


def deck_int(bank, raw):
    return (preamble(f"integrating, {bank}") + gates(False, bank) + vref_source()
            + photodiode() + CORE.format(ota_o="ctia_out") + LOADS + f"""RDC sum ctia_out {R_DC:g} noisy=0
.control
set num_threads=1
set filetype=ascii
op
let idc = (v(sum) - v(ctia_out))/{R_DC:g}
print idc v(sum) v(ctia_out)
ac dec 40 {F_LOW:g} {F_HIGH:g}
let h = v(ctia_out)/v(vref)
write {raw}_ac.raw h
.endc
.end
""")


def deck_feedback(bank):
    """SUM held at VREF, CTIA_OUT driven: the current into SUM is C_f's with every stray
    across it (off switches, wiring of the extracted core), the source's is C_L + C_f."""
    return (preamble(f"C_f and C_L + C_f, {bank}") + gates(False, bank)
            + """VSUM sum 0 dc 2.3
VREFS vref 0 dc 2.3
VCO ctia_out 0 dc 2.3 ac 1
""" + CORE.format(ota_o="ctia_out") + LOADS + """.control
set num_threads=1
ac lin 1 100k 100k
let cload = abs(imag(i(vco)))/(2*pi*100k)
let cf = abs(imag(i(vsum)))/(2*pi*100k)
print cload cf
.endc
.end
""")


def deck_leak():
    """Current into SUM, SUM held at VREF, CTIA_OUT at each level. The leakage follows the
    switches' terminals, so the OTA's output has its own source and the S/H and buffer are
    left out: with the OTA, or the buffer, forced to 0.8 V the deck had no operating point
    at ss_cold."""
    loop = "\n".join(f"""alter vco dc = {LEVELS[i]}
op
let ileak{i} = i(vsum)
print ileak{i}""" for i in reversed(range(len(LEVELS))))
    return (preamble("leakage into SUM", dark=0) + gates(False, "c1") + """VSUM sum 0 dc 2.3
VREFS vref 0 dc 2.3
VCO ctia_out 0 dc 2.3
VO ota_o 0 1.55
""" + photodiode() + CORE.format(ota_o="ota_o") + f""".control
set num_threads=1
{loop}
.endc
.end
""")


def deck_inject():
    """The 10 nA range, dark current zero; the reset gate from its shifter at 3 us."""
    return (preamble("reset release", dark=0, rail_cell=True) + """VGs1 gs1 vdrv 0
VGs1b gs1b 0 0
VGs10 gs10 0 0
VGs10b gs10b vdrv 0
""" + SHIFTER.format(phase="rst", t="3u", t_edge="3.0005u", gate="grst", gate_b="grstb")
            + vref_source(ac=False) + photodiode()
            + CORE.format(ota_o="ctia_out") + LOADS + """.control
set num_threads=1
tran 2n 9u
meas tran v0 find v(ctia_out) at=2.99u
meas tran va find v(ctia_out) at=5u
meas tran vb find v(ctia_out) at=9u
.endc
.end
""")


def deck_pedestal(level):
    """The S/H alone, IN at the held level, opened by its shifter at 3 us."""
    return (preamble("S/H pedestal", rail_cell=True) + f"""VIN ctia_out 0 {level:.5g}
VREFS vref 0 dc 2.3
""" + SHIFTER.format(phase="sh", t="3u", t_edge="3.0005u", gate="gsh", gate_b="gshb")
            + """XSH   vdd 0 ctia_out hold gsh gshb sh
XBUF  vdd 0 hold out out vbn vbp buffer
CADC  out 0 5p
.control
set num_threads=1
tran 2n 6u
meas tran v0 find v(hold) at=2.99u
meas tran v1 find v(hold) at=6u
.endc
.end
""")


def deck_hold():
    return (preamble("hold capacitance") + """VIN ctia_out 0 0.8
VREFS vref 0 dc 2.3
VGSH gsh 0 0
VGSHB gshb vdrv 0
VH hold 0 dc 0.8 ac 1
XSH   vdd 0 ctia_out hold gsh gshb sh
.control
set num_threads=1
ac lin 1 30k 30k
let ch = abs(imag(i(vh)))/(2*pi*30k)
print ch
.endc
.end
""")


def deck_frame():
    """The channel deck of `frame` in the 100 nA range: frame 0, then frame 1 read."""
    return f"""* model: 100 nA full-scale frame on the transistors
.include {HEADER}
.include {CELLS}
{command.fixture()}
.include {ROOT}/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG range 0 {{vddd}}
IPH  vdd in 100n
.control
set num_threads=1
save out read rst v(xdut.g_rst) v(xdut.g_sh)
tran 20n 236u 0 100n
meas tran trst when v(rst)=0.5 fall=1 td=120.5u
meas tran tread when v(read)=0.5 rise=1 td=120.5u
meas tran vrst find v(out) at=trst
meas tran vread find v(out) at=tread
meas tran tg when v(xdut.g_rst)=1.5 fall=1 td=120.5u
meas tran th when v(xdut.g_sh)=1.5 fall=1 td=120.5u
let fs100 = vrst - vread
let tint = th - tg
print fs100 tint
.endc
.end
"""


# RUNS

def run(name, text, powered=True, held=None):
    """The deck's printed figures, by name; a failed or transient operating point fails.
    Its operating point starts from the end of its own transient (command.powered_start),
    unless powered is False (a deck on the channel's fixture starts unpowered); held names
    the source of a shifter's input edge, which that transient holds at VDDD."""
    path = os.path.join(WORKDIR, f"{name}.sp")
    if powered:
        setup = ""
        if held is not None:
            vddd = float(env("SIGNOFF_VDDD"))
            setup = f"alter @{held}[pwl] = [ 0 {vddd:g} 1 {vddd:g} ]\n"
        text = command.powered_start("model", path, text, WORKDIR, setup)
    return command.run_deck("model", path, text, WORKDIR)


def need(values, name, where):
    if name not in values or not np.isfinite(values[name]):
        fail(f"{where}: no value for {name}")
    return values[name]


def ota_density_fit(frequency, density, f_cl):
    """Least squares of v_n^2 = white + flicker/f, in relative terms, below f_cl/10."""
    band = (frequency >= F_LOW) & (frequency <= f_cl / 10)
    if band.sum() < 10:
        fail("too few points to fit the OTA's density")
    basis = np.vstack([np.ones(band.sum()), 1 / frequency[band]]).T / density[band, None]
    solution, *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    white, flicker = solution
    if white <= 0 or flicker < 0:
        fail(f"OTA density fit gave white {white:.3g}, flicker {flicker:.3g}")
    return float(white), float(flicker)


def bandwidth(frequency, h):
    """The loop's noise bandwidth as one pole's f_cl: the integral of |h|^2 against its
    value at F_K (flat below it), over pi/2; and |h| at F_K."""
    mag_sq = np.abs(h) ** 2
    ref = np.interp(F_K, frequency, mag_sq)
    above = frequency >= F_K
    if not above.any() or mag_sq[-1] > 1e-3 * ref:
        fail("the integrating loop's response has not fallen by 1 GHz")
    area = F_K + np.trapezoid(mag_sq[above] / ref, frequency[above])
    return float(area / (np.pi / 2)), float(np.sqrt(ref))


def reset_bandwidth(spectra, k):
    """The reset loop's noise bandwidth at the frozen-charge readout as one pole: the
    integral of |G_r|^2 over the noise bench's band, from its reset-state transfer from
    VREF to V(CTIA_OUT) - (1+k) V(SUM), against its value at F_K, over pi/2. There
    |G_r| is k (SUM and CTIA_OUT follow VREF together), which is checked. The readout
    keeps about a twentieth of k up to 1 GHz, where SUM follows the OTA's inner nodes
    through their capacitances; the noise bench's frozen term counts that band too."""
    vectors = read_raw(os.path.join(spectra, "noise_rst_g.raw"))[0]["vectors"]
    frequency = np.real(vectors["frequency"])
    mag_sq = np.abs(vectors["gain"]) ** 2
    ref = np.interp(F_K, frequency, mag_sq)
    if abs(np.sqrt(ref) / k - 1) > 0.02:
        fail(f"the reset-state readout passes {np.sqrt(ref):.4g} of VREF at {F_K:g} Hz, not k = {k:.4g}")
    above = frequency >= F_K
    area = F_K + np.trapezoid(mag_sq[above] / ref, frequency[above])
    return float(area / (np.pi / 2))


def noise_bench_run():
    """The noise bench at this corner, in a folder of its own: its figures by name, and
    the folder with its .noise spectra."""
    folder = os.path.join(WORKDIR, "noise_bench")
    os.makedirs(folder, exist_ok=True)
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise.py")],
                          cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": folder},
                          capture_output=True, text=True, check=False)
    with open(os.path.join(folder, "noise.out"), "w", encoding="utf-8") as handle:
        handle.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        fail(f"the noise bench failed: {proc.stderr.strip()[-300:]}")
    return command.figures(proc.stdout), folder


def block_parameters(spectra, bench, t_int):
    """The model's parameters; spectra is the noise bench's folder of this corner, bench
    its figures, t_int the integration time measured on the frame's gate edges."""
    cf = run("cf", deck_cf())
    c_array = {"c1": need(cf, "c1", "cf"), "c10": need(cf, "c10", "cf")}
    ARRAY.update(c_array)

    ota = run("ota", deck_ota())
    gm = [need(ota, f"gm{i}", "ota") for i in range(len(LEVELS))]
    go = [need(ota, f"go{i}", "ota") for i in range(len(LEVELS))]
    if min(go) <= 0:
        fail("ota: output conductance not positive")
    gain = [m / o for m, o in zip(gm, go)]
    for level, a in zip(LEVELS, gain):
        print(f"# OTA A0 at CTIA_OUT = {level} V: {20 * np.log10(a):.1f} dB")

    try:
        densities, f_noise = noise_bench.readout_densities(spectra, BLOCK_OF)
        terms = noise_bench.block_terms(densities, f_noise)
    except (noise_bench.NoiseError, RawError) as exc:
        fail(f"the noise bench's spectra: {exc}")
    k, f_cl, idc = {}, None, None
    for bank in ("c1", "c10"):
        values = run(f"int_{bank}", deck_int(bank, f"int_{bank}"))
        ac = read_raw(os.path.join(WORKDIR, f"int_{bank}_ac.raw"))[0]["vectors"]
        frequency = np.real(ac["frequency"])
        h = ac["h"]
        f_bank, h_k = bandwidth(frequency, h)
        k[bank] = h_k - 1
        if bank == "c1":
            f_cl, idc = f_bank, need(values, "idc", "int_c1")
            h_sq = np.interp(f_noise, frequency, np.abs(h) ** 2)
            white, flicker = ota_density_fit(f_noise, densities["read"][0]["ota"] / h_sq,
                                             f_cl)

    c_load_f, c_f = {}, {}
    for bank in ("c1", "c10"):
        values = run(f"feedback_{bank}", deck_feedback(bank))
        c_load_f[bank] = need(values, "cload", f"feedback_{bank}")
        c_f[bank] = need(values, "cf", f"feedback_{bank}")
        print(f"# C_f {bank}: {c_f[bank] * 1e12:.6g} pF in the core, "
              f"{c_array[bank] * 1e12:.6g} pF in a bench copy of cap_array")
    leak = run("leak", deck_leak())
    i_leak = float(np.mean([need(leak, f"ileak{i}", "leak") for i in range(len(LEVELS))]))

    f_reset = reset_bandwidth(spectra, need(bench, "k", "noise bench"))

    inject = run("inject", deck_inject(), held="vrstd")
    v0, va, vb = (need(inject, n, "inject") for n in ("v0", "va", "vb"))
    slope = (vb - va) / 4e-6                     # leakage ramp after release
    step = va - slope * 2e-6 - v0                # back to the release at 3 us

    hold = need(run("hold", deck_hold()), "ch", "hold")
    level = 2.3 - channel.FULL_SCALE["c10"] * t_int / c_f["c10"]
    ped = run("pedestal", deck_pedestal(level), held="vshd")
    q_ped = (need(ped, "v1", "pedestal") - need(ped, "v0", "pedestal")) * hold


    temp = float(env("SIGNOFF_TEMP"))
    dark_now = FIXTURE.i_dark * 2 ** ((temp - FIXTURE.t_dark) / FIXTURE.doubling)
    print(f"# integrate-state current into SUM {idc * 1e12:.4g} pA "
          f"(dark current {dark_now * 1e12:.4g} pA, photodiode junction and "
          f"switch leakage with SUM held at VREF {i_leak * 1e12:.4g} pA)")
    return Parameters(
        corner=f"{env('SIGNOFF_CORNER')} (model bench, extracted CTIA core)",
        temp=temp, t_int=t_int, c_f=c_f, k=k,
        a0=float(1 / np.mean(1 / np.array(gain))), g_m=float(np.mean(gm)),
        c_load_f=c_load_f, q_inj=step * c_f["c1"], q_ped=q_ped, c_h=hold,
        i_leak=i_leak, i_dark=FIXTURE.i_dark, t_dark=FIXTURE.t_dark,
        dark_doubling=FIXTURE.doubling, dark=True,
        q_reset=float(np.sqrt(terms["reset"])) * c_f["c1"], f_cl=f_cl, f_reset=f_reset,
        ota_white=white, ota_flicker=flicker, r_ref=FIXTURE.r_ref, c_ref=FIXTURE.c_ref,
        **{f"{name}_noise": float(np.sqrt(terms.get(name, 0.0)))
           for name in ("sh", "buffer", "sh_buffer_frozen", "core", "photodiode", "drive")},
        f_low=F_LOW, f_high=F_HIGH)


def report(p, frame, bench):
    fs_model = channel.swing(p, "c10", channel.FULL_SCALE["c10"])
    fs_frame = need(frame, "fs100", "frame")
    print("# figures from the model, with parameters from this corner's block simulations")
    print(f"cf1_pf = {p.c_f['c1'] * 1e12:.6g}")
    print(f"cf1_array_pf = {ARRAY['c1'] * 1e12:.6g}")
    print(f"cf10_array_pf = {ARRAY['c10'] * 1e12:.6g}")
    print(f"cf10_pf = {p.c_f['c10'] * 1e12:.6g}")
    print(f"k10 = {p.k['c1']:.4g}")
    print(f"k100 = {p.k['c10']:.4g}")
    print(f"a0_db = {20 * np.log10(p.a0):.4g}")
    print(f"gm_us = {p.g_m * 1e6:.4g}")
    print(f"cl_cf10_pf = {p.c_load_f['c10'] * 1e12:.4g}")
    print(f"f_cl_khz = {p.f_cl / 1e3:.4g}")
    print(f"f_reset_mhz = {p.f_reset / 1e6:.4g}")
    print(f"q_inj_fc = {p.q_inj * 1e15:.4g}")
    print(f"q_ped_fc = {p.q_ped * 1e15:.4g}")
    print(f"ch_pf = {p.c_h * 1e12:.4g}")
    print(f"i_leak_pa = {p.i_leak * 1e12:.4g}")
    print(f"ota_white_nv = {np.sqrt(p.ota_white) * 1e9:.4g}")
    print(f"ota_corner_hz = {p.ota_flicker / p.ota_white:.4g}")
    print(f"ramp100_mv = {channel.ramp_error(p, 'c10', channel.FULL_SCALE['c10']) * 1e3:.4g}")
    print(f"gain100_pct = {(1 - channel.gain_factor(p, 'c10')) * 100:.4g}")
    print(f"model_fs10_v = {channel.swing(p, 'c1', channel.FULL_SCALE['c1']):.6g}")
    print(f"model_fs100_v = {fs_model:.6g}")
    print(f"frame_fs100_v = {fs_frame:.6g}")
    print(f"frame_tint_us = {p.t_int * 1e6:.6g}")
    print(f"model_dark_mv = {channel.dark_output(p) * 1e3:.4g}")
    terms = channel.noise_terms(p)
    print("# noise terms are ESTIMATES (.noise densities and the per-phase sum)")
    for name, v2 in terms.items():
        print(f"model_noise_{name}_uv = {np.sqrt(v2) * 1e6:.4g}")
        if f"noise_{name}_uv" not in bench:
            fail(f"the noise bench printed no noise_{name}_uv")
        print(f"bench_noise_{name}_uv = {bench[f'noise_{name}_uv']:.4g}")
    print("# the OTA's term in parts (frozen at release, at READ, their cross-term, signed)")
    for name, v2 in channel.ota_parts(p).items():
        if f"noise_{name}_uv" not in bench:
            fail(f"the noise bench printed no noise_{name}_uv")
        print(f"model_noise_{name}_uv = {np.copysign(np.sqrt(abs(v2)), v2) * 1e6:.4g}")
        print(f"bench_noise_{name}_uv = {bench[f'noise_{name}_uv']:.4g}")
    print(f"model_noise_uv = {channel.output_noise(p) * 1e6:.5g}")
    print(f"bench_noise_uv = {need(bench, 'noise_uv', 'noise bench'):.5g}")
    print(f"bench_k10 = {need(bench, 'k', 'noise bench'):.4g}")
    print(f"reset_kt_c_uv = {np.sqrt(channel.noise_reset_kt_c(p)) * 1e6:.4g}")
    print(f"imin_fa = {channel.smallest_current(p) * 1e15:.4g}")
    print(f"imin100_fa = {channel.smallest_current(p, frames=100) * 1e15:.4g}")
    print(f"fs100_error_pct = {abs(fs_model / fs_frame - 1) * 100:.4g}")


def main():
    global HEADER, CELLS, WORKDIR, BLOCK_OF, FIXTURE, RAIL
    try:
        FIXTURE = fixture_values.load()
    except (OSError, fixture_values.FixtureError) as exc:
        fail(f"fixture: {exc}")
    HEADER = env("SIGNOFF_HEADER")
    CELLS = env("SIGNOFF_NETLIST")
    WORKDIR = env("SIGNOFF_DIR")
    blocks, _ = noise_bench.core_blocks(CELLS)
    if not blocks["ota"] or not blocks["reset"]:
        fail("the OTA or the reset switch was not found in the ctia cell")
    BLOCK_OF = noise_bench.classifier(blocks)
    bench, spectra = noise_bench_run()
    RAIL = need(bench, "int_vdrv_v", "noise bench")
    frame = run("frame", deck_frame(), powered=False)
    p = block_parameters(spectra, bench, need(frame, "tint", "frame"))
    dump(p, os.path.join(WORKDIR, "model_parameters.toml"),
         "Model parameters written by the model bench (benches/model.py) from its block\n"
         f"simulations, the noise bench's spectra and the fixture at corner {env('SIGNOFF_CORNER')}.")
    report(p, frame, bench)


if __name__ == "__main__":
    main()
