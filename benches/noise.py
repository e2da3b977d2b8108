#!/usr/bin/env python3
"""noise: output noise of the channel, 10 nA range, no photocurrent (rows output_noise,
output_noise_typ). An ESTIMATE: ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise of the clocked channel is summed phase by phase
from .noise runs (architecture, noise estimate; design review DR-1, DR-2).

  (a) sources quiet after the reset switch opens (reset switch, VREF source impedance):
      their own generators in .noise in the reset state, read at
      V(CTIA_OUT) - (1 + k) V(SUM), the charge they leave frozen on SUM;
  (a') the VREF source in the integrate state, unweighted: VREF keeps driving the
      OTA's input through the integration, and its white noise at READ is not
      correlated with what it left frozen at release (the seeded transient of DR-2
      agrees with (a) + (a'), not with (a) alone);
  (b) the OTA, once: its output density in the integrate state, S(f) = (1+k)^2 |H_cl|^2
      v_n^2, weighted by |(1+k) - k exp(-j 2 pi f T)|^2 / (1+k)^2;
  (c) current noise into SUM (dark and leakage shot): (T/C_f)^2 sinc^2(fT) 2 q I,
      integrated analytically to q I T / C_f^2, I from the integrate operating point;
  (d) the S/H switch's own generators at HOLD (kT/C_h), track state;
  (e) the buffer's own generators at OUT on the ADC's 5 pF.
k is measured on the circuit, |V(CTIA_OUT)/V(VREF)| - 1 at 30 kHz in integrate. The
integrate operating point comes from a noiseless 100 MOhm across C_f (noisy=0); with
1 GOhm the operating point of the extracted core failed at ss_cold (ngspice fell back on
a transient one that had not settled), which is a failed run here.
The OTA and the reset switch are found by their terminals in the ctia cell of
$SIGNOFF_NETLIST, flat or not (design review LR-2): the reset switch is every MOS
gated by rst or rst_b with its channel between SUM and CTIA_OUT; the OTA is every MOS
that touches no switch gate, bank plate or CTIA_OUT and not only rails. Their total
gate widths must agree with the schematic's within 1%. The range switches and the
anti-saturation clamp (off at both operating points) are in no term.
NOISE_RDC (ohms) and NOISE_F_START (Hz) replace the DC path and the start frequency
for the recorded checks of DR-1.
Runs with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR; exits non-zero when a
simulation fails or a result is missing.
"""
import os
import sys
from functools import partial

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from spice_raw import RawError, read_raw  # noqa: E402
import netlist  # noqa: E402
import command  # noqa: E402

T_INT = 100e-6      # integration time, s
Q = 1.602176634e-19
F_START = float(os.environ.get("NOISE_F_START", "1"))    # .noise start frequency, Hz
R_DC = os.environ.get("NOISE_RDC", "1e8")                 # noiseless DC path in integrate
F_K = "30k"         # k is read here: 12x the DC path's pole, 1/40 of the loop's bandwidth
F_STOP = 1e9

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


fail = partial(command.fail, "noise")
env = partial(command.env, "noise")


def deck(state, k, out_raw, header, cells):
    """One deck: the channel with static phases; state 'int' or 'reset'."""
    rst = "0" if state == "int" else "{vddd}"
    rdc = R_DC if state == "int" else "1e15"
    return f"""* noise estimate, {state} state
.include {header}
.include {cells}
.include {ROOT}/spice/channel.spice
.param dark=1 kk={k}
* 1e15 Ohm from every node to ground (2.3 fA at SUM) lets the operating point converge
* at ss_cold on the extracted core, where gmin and source stepping fail
.option rshunt=1e15
VDDS vdd 0 {{vdd}}
VDDD vddd 0 {{vddd}}
VREFS vref_src 0 dc 2.3 ac 1
RREF  vref_src vref 1k
CREF  vref 0 100p
IBIAS vdd ibias 2u
CPD   vdd in 2p
XDPD  in vdd dpantenna w=20u l=20u
BDARK vdd in I = {{dark}}*20p*pwr(2, (temper-85)/10)
VRST  rst 0 {rst}
VSH   sh 0 {{vddd}}
VS1   sel1 0 {{vddd}}
VS10  sel10 0 0
XDUT  vdd 0 vddd in vref ibias out rst sh sel1 sel10 channel
CADC  out 0 5p
* bench only: noiseless DC path across C_f, and the frozen-charge read-out
RDC   in xdut.ctia_out {rdc} noisy=0
EOBS  obs 0 vol='v(xdut.ctia_out) - (1+kk)*v(in)'
* bench copy of the feedback array for C_f at this corner (LR-3)
.include {ROOT}/spice/cap_array.spice
XCF   0 cf1 cf10 0 cap_array
VCF1  cf1 0 dc 0 ac 1
VCF10 cf10 0 dc 0
.control
set num_threads=1
set filetype=ascii
op
print v(in) v(xdut.ctia_out) v(xdut.hold) v(out)
let idc = (v(in) - v(xdut.ctia_out))/{rdc}
print idc
ac lin 1 {F_K} {F_K}
let kmeas = mag(v(xdut.ctia_out)/v(vref)) - 1
let cf = mag(i(vcf1))/(2*pi*{F_K})
print kmeas cf
destroy all
noise v({'xdut.ctia_out' if state == 'int' else 'obs'}) vrefs dec 20 {F_START} {F_STOP} 1
write {out_raw}_a.raw noise1.all
destroy all
noise v(xdut.hold) vrefs dec 20 {F_START} {F_STOP} 1
write {out_raw}_h.raw noise1.all
destroy all
noise v(out) vrefs dec 20 {F_START} {F_STOP} 1
write {out_raw}_o.raw noise1.all
.endc
.end
"""


def run(path, text, workdir):
    return command.run_deck("noise", path, text, workdir)


def need(vals, name, where):
    if name not in vals:
        fail(f"{where}: no value for {name}")
    return vals[name]


def plot(plots, kind):
    for p in plots:
        if kind in p["name"].lower():
            return p["vectors"]
    fail(f"no {kind} plot in the raw file")
    return None


def devices(vectors, lead):
    """Per-device entries of a noise plot: {device: vector}, for names lead + device.
    ngspice also lists each device's mechanisms as device_MECH; those are left out, as
    is any name that another listed device's name followed by '_' begins."""
    found = {}
    for name, vec in vectors.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name.startswith(lead):
            found[name[len(lead):]] = vec
    names = set(found)
    totals = {}
    for dev, vec in found.items():
        parts = dev.split("_")
        if any("_".join(parts[:j]) in names for j in range(1, len(parts))):
            continue  # a mechanism of a device listed on its own
        totals[dev] = vec
    return totals


# NOISE SUM

class NoiseError(ValueError):
    """A noise table or term that cannot be summed."""


def integral(freq, density_sq):
    """Integral of a power density (V^2/Hz) over its frequency grid, trapezoidal."""
    freq = np.asarray(freq, dtype=float)
    density_sq = np.asarray(density_sq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise NoiseError(f"a frequency grid of {freq.size} points")
    if density_sq.shape != freq.shape:
        raise NoiseError(f"{density_sq.size} densities on {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density_sq))):
        raise NoiseError("a frequency or density that is not a finite number")
    if np.any(np.diff(freq) <= 0):
        raise NoiseError("the frequency grid does not rise")
    if np.any(density_sq < 0):
        raise NoiseError("a negative power density")
    return float(np.trapezoid(density_sq, freq))


def ota_weight(freq, k):
    """Weight of the OTA's output density in integrate, which carries the noise gain (1+k)
    already: its noise counts at release and again at READ, T later."""
    if not np.isfinite(k) or 1 + k <= 0:
        raise NoiseError(f"k = {k}")
    freq = np.asarray(freq, dtype=float)
    return np.abs((1 + k) - k * np.exp(-2j * np.pi * freq * T_INT)) ** 2 / (1 + k) ** 2


def ota_term(freq, s_out_sq, k):
    """The OTA's variance at OUT (V^2) from its output density in integrate (V^2/Hz).
    The weight swings with a period of 1/T in frequency, faster than a grid of 20 points
    a decade follows above 1/T (sampled there, it read the term 9 % low at tt): up to
    50/T the smooth density is interpolated onto 40 points a period, and above that the
    weight is taken at its mean over a period, ((1+k)^2 + k^2)/(1+k)^2."""
    freq = np.asarray(freq, dtype=float)
    s_out_sq = np.asarray(s_out_sq, dtype=float)
    if s_out_sq.shape != np.shape(freq):
        raise NoiseError(f"{s_out_sq.size} densities on {np.size(freq)} frequencies")
    integral(freq, s_out_sq)
    ota_weight(freq[:1], k)
    step, split = 1 / (40 * T_INT), 50 / T_INT
    top = min(split, freq[-1])
    fine = np.union1d(freq[freq <= top], np.arange(step, top, step))
    below = integral(fine, density_at(fine, freq, s_out_sq) * ota_weight(fine, k))
    if freq[-1] <= split:
        return below
    coarse = np.union1d([split], freq[freq > split])
    mean = ((1 + k) ** 2 + k ** 2) / (1 + k) ** 2
    return below + integral(coarse, density_at(coarse, freq, s_out_sq) * mean)


def density_at(points, freq, density_sq):
    """A density interpolated log-log where it and the frequency are positive, else
    linearly."""
    if freq[0] > 0 and np.all(density_sq > 0):
        return np.exp(np.interp(np.log(points), np.log(freq), np.log(density_sq)))
    return np.interp(points, freq, density_sq)


def current_term(i_dc, cf):
    """Variance (V^2) of shot noise 2 q I into SUM: (T/C_f)^2 sinc^2(fT) 2 q I integrated
    over all f, where sinc^2 integrates to 1/(2T)."""
    if not (np.isfinite(i_dc) and np.isfinite(cf)) or cf <= 0:
        raise NoiseError(f"current {i_dc} A into C_f {cf} F")
    return Q * abs(i_dc) * T_INT / cf ** 2


def rss(terms):
    """Root sum of the variances (V^2) of independent terms, V rms."""
    values = list(terms.values())
    if not values:
        raise NoiseError("no noise term")
    for name, v2 in terms.items():
        if not np.isfinite(v2) or v2 < 0:
            raise NoiseError(f"term {name}: variance {v2}")
    return float(np.sqrt(sum(values)))


def total_sq(vectors, keep):
    """Integrated output noise power (V^2) of the devices kept, from their densities.
    (ngspice's own per-device totals in the integrated plot were found unreliable for
    the kit's OSDI devices, so every term is integrated here from the spectra.)"""
    s_sq, found = spectrum_sq(vectors, keep)
    if found == 0:
        return 0.0, 0
    return integral(np.real(vectors["frequency"]), s_sq), found


def spectrum_sq(vectors, keep):
    """Sum of the squared output densities (V^2/Hz) of the devices kept."""
    if "frequency" not in vectors:
        raise NoiseError("a noise table with no frequency vector")
    devs = {d: v for d, v in devices(vectors, "onoise_").items()
            if keep(d) and not d.startswith("total") and d != "spectrum"}
    if not devs:
        return None, 0
    return sum(np.real(v) ** 2 for v in devs.values()), len(devs)


SWITCH_NETS = {"rst", "rst_b", "s1", "s1_b", "s10", "s10_b", "t1", "t10", "ctia_out"}
RAILS = {"vdd", "vss"}


def core_blocks(path):
    """{'ota': [device paths], 'reset': [...]} in the ctia cell of the netlist at path,
    with the total gate width of each block."""
    devices = netlist.mos(netlist.flatten(netlist.read_subckts(path), "ctia"))
    blocks = {"ota": [], "reset": []}
    widths = {"ota": 0.0, "reset": 0.0}
    for name, _model, drain, gate, source, _bulk, width in devices:
        terms = {drain, gate, source}
        if gate in ("rst", "rst_b") and {drain, source} <= {"sum", "ctia_out"}:
            block = "reset"
        elif not terms & SWITCH_NETS and not terms <= RAILS:
            block = "ota"
        else:
            continue
        blocks[block].append(name)
        widths[block] += width
    return blocks, widths


def generator_filter(paths):
    """Keep a noise generator of the channel's ctia instance whose device is listed."""
    marks = tuple(f".xdut.xctia.{p}." for p in paths)
    return lambda d: any(m in f".{d}." for m in marks)


def main():
    header = env("SIGNOFF_HEADER")
    cells = env("SIGNOFF_NETLIST")
    workdir = env("SIGNOFF_DIR")
    blocks, widths = core_blocks(cells)
    _, schematic = core_blocks(os.path.join(ROOT, "spice", "ctia.spice"))
    for block in ("ota", "reset"):
        if abs(widths[block] - schematic[block]) > 0.01 * schematic[block]:
            fail(f"{block}: {widths[block] * 1e6:.4g} um of gate in the simulated ctia, "
                 f"{schematic[block] * 1e6:.4g} um in the schematic")
    keep_ota = generator_filter(blocks["ota"])
    keep_reset = generator_filter(blocks["reset"])

    # integrate state: k, C_f, leakage, OTA density, S/H and buffer generators
    vi = run(os.path.join(workdir, "noise_int.sp"),
             deck("int", 4.0, "noise_int", header, cells), workdir)
    k = need(vi, "kmeas", "integrate run")
    cf = need(vi, "cf", "integrate run")
    idc = abs(need(vi, "idc", "integrate run"))
    v_out_int = need(vi, "v(xdut.ctia_out)", "integrate run")
    v_sum_int = need(vi, "v(in)", "integrate run")
    pi_ = read_raw(os.path.join(workdir, "noise_int_a.raw"))
    spec = plot(pi_, "noise spectral")
    freq = np.real(spec["frequency"])
    s_ota, n_ota = spectrum_sq(spec, keep_ota)
    if n_ota == 0:
        fail("no OTA device in the integrate-state noise spectrum")
    v2_ota = ota_term(freq, s_ota, k)
    v2_vref, n_vref = total_sq(spec, lambda d: d == "rref")
    if n_vref == 0:
        fail("no VREF source resistor in the integrate-state noise spectrum")
    h_sq, n_sh = total_sq(plot(read_raw(os.path.join(workdir, "noise_int_h.raw")),
                               "noise spectral"), lambda d: ".xdut.xsh." in d)
    o_sq, n_buf = total_sq(plot(read_raw(os.path.join(workdir, "noise_int_o.raw")),
                                "noise spectral"), lambda d: ".xdut.xbuf." in d)
    if n_sh == 0 or n_buf == 0:
        fail("no S/H or buffer device in the noise totals")

    # reset state: generators that go quiet at release, read as frozen charge
    vr = run(os.path.join(workdir, "noise_rst.sp"),
             deck("reset", k, "noise_rst", header, cells), workdir)
    need(vr, "kmeas", "reset run")
    r_sq, n_rst = total_sq(plot(read_raw(os.path.join(workdir, "noise_rst_a.raw")),
                                "noise spectral"),
                           lambda d: keep_reset(d) or d == "rref")
    if n_rst == 0:
        fail("no reset-switch device in the reset-state noise totals")

    v2_cur = current_term(idc, cf)
    terms = {"reset": r_sq, "vref": v2_vref, "ota": v2_ota, "current": v2_cur, "sh": h_sq,
             "buffer": o_sq}
    total = rss(terms)
    print("# noise_uv is an ESTIMATE: .noise summed over the phases (no periodic noise analysis)")
    for name, v2 in terms.items():
        print(f"noise_{name}_uv = {np.sqrt(v2) * 1e6:.4g}")
    print(f"k = {k:.4g}")
    print(f"cf_pf = {cf * 1e12:.5g}")
    print(f"i_sum_pa = {idc * 1e12:.4g}")
    print(f"int_ctia_out_v = {v_out_int:.5g}")
    print(f"int_sum_v = {v_sum_int:.5g}")
    print(f"ota_devices = {len(blocks['ota'])}")
    print(f"reset_devices = {len(blocks['reset'])}")
    print(f"noise_uv = {total * 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, RawError) as exc:
        fail(str(exc))
