#!/usr/bin/env python3
"""noise: output noise of the channel, 10 nA range, no photocurrent (rows output_noise,
output_noise_typ). An ESTIMATE: ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise of the clocked channel is summed phase by phase
from .noise runs (architecture, noise estimate; design review DR-1, DR-2, LD-4, LF-2).

Four readouts, each a .noise run: frozen, V(CTIA_OUT) - (1 + k) V(SUM) in the reset
state, the charge on SUM at release; read, CTIA_OUT in the integrate state; hold, HOLD
in the integrate state (the S/H tracking); out, OUT there, on the ADC's 5 pF. Every
generator that they list belongs to one block, and each block at each readout to one
term, or to none where another readout counts it (ROLES):
  reset   the reset switch and the VREF source at the frozen readout (the reset switch
          at READ is in core), so this term is all frozen;
  vref    the VREF source at READ, unweighted: VREF keeps driving the OTA's input
          through the integration, and its white noise at READ is not correlated with
          what it left frozen at release (the seeded transient of DR-2 agrees);
  ota     the OTA, the bias cell and the standby cell, whose generators reach the output
          as the OTA's bias does: frozen, at READ, and the cross-term of the two;
          (b) at READ is the density (1+k)^2 |H_cl|^2 v_n^2 with the bench's DC path
          taken out (below its pole the path turns the noise gain 1 + k into 1); the
          cross-term (b'): where both loops are flat, the READ sample carries
          +(1+k) v_n(T) and the frozen one -k v_n(0), so their covariance is negative;
          it counts 1/f noise, and white noise not at all;
  current shot noise into SUM (dark current and leakage) through the integrator,
          (T/C_f)^2 sinc^2(fT) 2 q I, integrated to q I T / C_f^2, I from the integrate
          operating point; the photodiode's shot mechanism at READ is this noise, so
          it is left to this term (through the DC path .noise would weigh it wrongly);
  core    the core's other devices (range switches and their dummies, the clamp, the
          MIM capacitors' series resistance), frozen and at READ: the closed range
          switch is in series with C_f in both phases; and the open reset switch at READ;
  photodiode  its series resistance (frozen and at READ) and its shot noise at release;
  drive   the driver rail, the level shifters and their inverters, which reach SUM
          through the switches' gates, frozen and at READ;
  sh      the S/H at HOLD, tracking (its kT/C); at READ its effect on CTIA_OUT is
          inside what HOLD reads;
  buffer  the buffer at OUT;
  sh_buffer_frozen  the S/H's and the buffer's generators frozen at release: the S/H
          tracks CTIA_OUT during reset, so both reach SUM through the closed switches.
Terms other than the OTA's add their readouts as independent variances (for white
generators they are). The variance of generators in no block (the bench's own copy of
the feedback array) is printed as left out, and the bench fails when it exceeds 1 % of
the total. noise_ota_old_uv gives the former method beside the OTA's term (the
integrate-state density alone under the weight |(1+k) - k exp(-j 2 pi f T)|^2 /
(1+k)^2), and noise_old_uv the total with it.
k is measured on the circuit, |V(CTIA_OUT)/V(VREF)| - 1 at 30 kHz in integrate. The
integrate operating point comes from a noiseless 100 MOhm across C_f (noisy=0); with
1 GOhm the operating point of the extracted core failed at ss_cold (ngspice fell back on
a transient one that had not settled), which is a failed run here.
The OTA and the reset switch are found by their terminals in the ctia cell of
$SIGNOFF_NETLIST, flat or not (design review LR-2): the reset switch is every MOS
gated by rst or rst_b with its channel between SUM and CTIA_OUT; the OTA is every MOS
that touches no switch gate, bank plate or CTIA_OUT and not only rails. Their total
gate widths must agree with the schematic's within 1%.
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
CROSS_PERIODS = 10  # the cross-term's band, 10/T: a tenth of the loops' bandwidths or less
LEFT_OUT_LIMIT = 0.01  # of the total variance
PHASE_LIMIT = 15    # degrees: the loops are not flat and real below 10/T beyond this

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


fail = partial(command.fail, "noise")
env = partial(command.env, "noise")


def deck(state, k, out_raw, header, cells):
    """One deck: the channel with static phases; state 'int' or 'reset'."""
    rst = "0" if state == "int" else "{vddd}"
    rdc = R_DC if state == "int" else "1e15"
    readout = "xdut.ctia_out" if state == "int" else "obs"
    hold_and_out = f"""destroy all
noise v(xdut.hold) vrefs dec 20 {F_START} {F_STOP} 1
write {out_raw}_h.raw noise1.all
destroy all
noise v(out) vrefs dec 20 {F_START} {F_STOP} 1
write {out_raw}_o.raw noise1.all
"""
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
print v(in) v(xdut.ctia_out) v(xdut.hold) v(out) v(xdut.vdrv)
let idc = (v(in) - v(xdut.ctia_out))/{rdc}
print idc
ac lin 1 {F_K} {F_K}
let kmeas = mag(v(xdut.ctia_out)/v(vref)) - 1
let cf = mag(i(vcf1))/(2*pi*{F_K})
print kmeas cf
ac dec 20 {F_START} {F_STOP}
let gain = v({readout})/v(vref)
write {out_raw}_g.raw gain
destroy all
noise v({readout}) vrefs dec 20 {F_START} {F_STOP} 1
write {out_raw}_a.raw noise1.all
{hold_and_out if state == "int" else ""}.endc
.end
"""


def run(path, text, workdir):
    return command.run_deck("noise", path, text, workdir)


def run_state(state, k, name, header, cells, workdir):
    """The state's noise runs, from the end of its own transient (command.powered_start)."""
    path = os.path.join(workdir, f"{name}.sp")
    return run(path, command.powered_start("noise", path, deck(state, k, name, header, cells),
                                           workdir), workdir)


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


def dc_path(freq, k, r_dc, c_f):
    """Factor by which the bench's noiseless DC path, r_dc across C_f, changes the noise
    gain of the OTA's input-referred noise in integrate: the frame's 1 + k becomes
    1 + k jx/(1 + jx) = (1 + jx (1+k))/(1 + jx), x = 2 pi f r_dc C_f, which falls to 1
    below the path's pole (2.4 kHz for 100 MOhm)."""
    if not np.isfinite(k) or 1 + k <= 0 or not r_dc > 0 or not c_f > 0:
        raise NoiseError(f"k = {k}, DC path {r_dc} Ohm across {c_f} F")
    x = 2 * np.pi * np.asarray(freq, dtype=float) * r_dc * c_f
    return (1 + 1j * x * (1 + k)) / ((1 + k) * (1 + 1j * x))


def cross_term(freq, s_read, s_frozen, periods=CROSS_PERIODS):
    """Covariance part (V^2, signed) of the OTA's READ sample and the charge that it froze
    on SUM T earlier, from their densities at OUT (V^2/Hz). A generator reaching READ with
    gain G_i and the frozen charge with G_r adds |G_i + G_r exp(-j 2 pi f T)|^2 =
    |G_i|^2 + |G_r|^2 + 2 Re(G_i conj(G_r) exp(j 2 pi f T)). Far below both loops'
    bandwidths G_i = 1 + k and G_r = -k, real and of opposite sign, so the last part is
    -2 sqrt(s_read s_frozen) cos(2 pi f T): negative where the noise is slow against T
    (1/f), nothing for white noise. Above a few 1/T its phase turns once every 1/T across
    densities that are smooth there, and its integral vanishes: it is taken up to
    periods/T, a whole number of turns so that the cut leaves no end term, on 40 points
    a turn and, for 1/f noise, 200 a decade up to 1/T."""
    freq = np.asarray(freq, dtype=float)
    s_read = np.asarray(s_read, dtype=float)
    s_frozen = np.asarray(s_frozen, dtype=float)
    if s_read.shape != freq.shape or s_frozen.shape != freq.shape:
        raise NoiseError(f"{s_read.size} and {s_frozen.size} densities on {freq.size} frequencies")
    integral(freq, s_read)
    integral(freq, s_frozen)
    if periods < 1 or periods != int(periods):
        raise NoiseError(f"the cross-term's band is {periods}/T, not a whole number of 1/T")
    step, top = 1 / (40 * T_INT), periods / T_INT
    if freq[0] >= top or freq[-1] < top:
        raise NoiseError(f"spectra from {freq[0]:.3g} to {freq[-1]:.3g} Hz do not hold "
                         f"the cross-term's band up to {top:.3g} Hz")
    edge = max(freq[0], step)
    if freq[0] > 0 and freq[0] < 1 / T_INT:
        decades = np.log10(1 / (T_INT * freq[0]))
        low = np.logspace(np.log10(freq[0]), -np.log10(T_INT), int(200 * decades) + 2)
    else:
        low = np.array([freq[0]])
    grid = np.union1d(low, np.linspace(edge, top, int(round((top - edge) / step)) + 1))
    both = np.sqrt(density_at(grid, freq, s_read) * density_at(grid, freq, s_frozen))
    return float(-2 * np.trapezoid(both * np.cos(2 * np.pi * grid * T_INT), grid))


def loop_phase(freq, g_read, g_frozen, periods=CROSS_PERIODS):
    """Largest departure (degrees) of G_i conj(G_r) from a real negative number up to
    periods/T: the premise of cross_term, from the readouts' transfers from VREF, which
    reaches both as the OTA's input-referred noise does."""
    freq = np.asarray(freq, dtype=float)
    band = freq <= periods / T_INT
    if band.sum() < 2:
        raise NoiseError("no transfer in the cross-term's band")
    product = np.asarray(g_read)[band] * np.conj(np.asarray(g_frozen)[band])
    if not np.all(np.isfinite(product)) or np.any(product == 0):
        raise NoiseError("a readout transfer that is zero or not a finite number")
    return float(np.max(np.abs(np.degrees(np.angle(-product)))))


def ota_parts(freq, s_frozen, s_int, k, path):
    """The OTA's term (V^2) and its parts: frozen at release (s_frozen, reset state, at
    the frozen-charge readout), at READ (s_int, integrate state at CTIA_OUT, with the
    DC path's factor path taken out), their cross-term, and the former method's figure
    from s_int under the weight alone."""
    s_read = np.asarray(s_int, dtype=float) / np.abs(path) ** 2
    parts = {"frozen": integral(freq, s_frozen), "read": integral(freq, s_read),
             "cross": cross_term(freq, s_read, s_frozen)}
    parts["ota"] = parts["frozen"] + parts["read"] + parts["cross"]
    parts["old"] = ota_term(freq, s_int, k)
    return parts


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


# GENERATORS AND TERMS

ELSEWHERE = "elsewhere"
READOUTS = {"frozen": "noise_rst_a", "read": "noise_int_a", "hold": "noise_int_h",
            "out": "noise_int_o"}
CELL_BLOCKS = {"xbias": "bias", "xstby": "standby", "xvdrv": "drive", "xlr": "drive",
               "xls": "drive", "xl1": "drive", "xl10": "drive", "xir": "drive",
               "xis": "drive", "xsh": "sh", "xbuf": "buffer"}
BLOCKS = ("ota", "bias", "standby", "reset", "vref", "core", "photodiode", "drive", "sh",
          "buffer")
# a block that another readout counts is ELSEWHERE; one absent from a readout is left out
ROLES = {
    "frozen": {"ota": "ota", "bias": "ota", "standby": "ota", "reset": "reset",
               "vref": "reset", "core": "core", "photodiode": "photodiode", "drive": "drive",
               "sh": "sh_buffer_frozen", "buffer": "sh_buffer_frozen"},
    "read": {"ota": "ota", "bias": "ota", "standby": "ota", "reset": "core", "vref": "vref",
             "core": "core", "photodiode": "photodiode", "photodiode_shot": "current",
             "drive": "drive", "sh": ELSEWHERE, "buffer": ELSEWHERE},
    "hold": {**{block: ELSEWHERE for block in BLOCKS}, "sh": "sh"},
    "out": {**{block: ELSEWHERE for block in BLOCKS}, "buffer": "buffer"},
}
TERMS = ("reset", "vref", "ota", "current", "core", "photodiode", "drive", "sh", "buffer",
         "sh_buffer_frozen")
REQUIRED = {"frozen": ("ota", "reset", "vref"), "read": ("ota", "vref"), "hold": ("sh",),
            "out": ("buffer",)}


def classifier(blocks):
    """The block of a generator (a device of the .noise lists), or None for one of no
    block: the channel's cells by instance, the core's devices by core_blocks."""
    keep_ota = generator_filter(blocks["ota"])
    keep_reset = generator_filter(blocks["reset"])

    def block_of(device):
        if keep_ota(device) and keep_reset(device):
            raise NoiseError(f"generator {device} is in two blocks")
        parts = device.split(".")
        if device == "rref":
            return "vref"
        if parts[1:2] == ["xdpd"]:
            return "photodiode"
        if parts[1:2] != ["xdut"] or len(parts) < 4:
            return None
        if parts[2] == "xctia":
            return "ota" if keep_ota(device) else "reset" if keep_reset(device) else "core"
        return CELL_BLOCKS.get(parts[2])
    return block_of


def assign(vectors, readout, block_of):
    """The densities (V^2/Hz) of one readout's generators, summed by the term that each
    belongs to, and the density and names of those in none. At READ the photodiode's
    shot mechanism goes to the current term, which counts it from the DC current."""
    if "frequency" not in vectors:
        raise NoiseError("a noise table with no frequency vector")
    roles = ROLES[readout]
    terms, found, left_names = {}, set(), []
    left_out = np.zeros(np.shape(vectors["frequency"]))
    for device, vec in devices(vectors, "onoise_").items():
        if device.startswith("total") or device == "spectrum":
            continue
        block = block_of(device)
        density = np.real(vec) ** 2
        parts = [(block, density)]
        if block == "photodiode" and readout == "read":
            shot = vectors.get(f"onoise_{device}_id")
            if shot is None:
                raise NoiseError(f"no shot mechanism for {device} at READ")
            shot = np.real(shot) ** 2
            parts = [("photodiode_shot", shot), (block, np.clip(density - shot, 0, None))]
        for part, value in parts:
            role = roles.get(part)
            if role is None:
                left_out = left_out + value
                left_names.append(device)
            elif role != ELSEWHERE:
                terms[role] = terms.get(role, 0) + value
            found.add(part)
    missing = [b for b in REQUIRED[readout] if b not in found]
    if missing:
        raise NoiseError(f"{readout} readout: no {', '.join(missing)} generator")
    return terms, left_out, left_names


def check_left_out(v2_left, v2_total):
    """Fails when the generators in no term hold more than LEFT_OUT_LIMIT of the total."""
    if not (np.isfinite(v2_left) and np.isfinite(v2_total)) or v2_total <= 0:
        raise NoiseError(f"left out {v2_left} V^2 of a total {v2_total} V^2")
    if v2_left > LEFT_OUT_LIMIT * v2_total:
        raise NoiseError(f"the generators in no term hold {100 * v2_left / v2_total:.3g} % "
                         f"of the variance, over {100 * LEFT_OUT_LIMIT:g} %")


def readout_densities(folder, block_of):
    """assign() for the four readouts' spectra in folder, on one frequency grid:
    {readout: (terms, left-out density, left-out names)} and the grid."""
    out, freq = {}, None
    for readout, stem in READOUTS.items():
        spec = plot(read_raw(os.path.join(folder, f"{stem}.raw")), "noise spectral")
        grid = np.real(spec["frequency"])
        if freq is None:
            freq = grid
        elif grid.shape != freq.shape or not np.allclose(grid, freq, rtol=1e-9):
            raise NoiseError(f"{stem}: another frequency grid than {READOUTS['frozen']}")
        out[readout] = assign(spec, readout, block_of)
    return out, freq


def block_terms(densities, freq):
    """Variances (V^2) of the terms that add their readouts' densities as independent
    generators: all but the OTA's (frozen, READ and their cross-term) and the current's
    (analytic). Their cross-terms between release and READ are not taken: white
    generators have none."""
    terms = {}
    for readout, (found, _, _) in densities.items():
        for term, density in found.items():
            if term in ("ota", "current"):
                continue
            terms[term] = terms.get(term, 0.0) + integral(freq, density)
    return terms


def left_out(densities, freq):
    """Variance (V^2) of the generators in no term, summed over the readouts, and their
    names."""
    v2, names = 0.0, set()
    for _, density, found in densities.values():
        v2 += integral(freq, density)
        names.update(found)
    return v2, sorted(names)


def transfer(path, freq):
    """The readout's transfer from VREF that a deck wrote (its vector gain), on the
    noise runs' grid."""
    vectors = read_raw(path)[0]["vectors"]
    if "gain" not in vectors or "frequency" not in vectors:
        raise NoiseError(f"{path}: no transfer")
    grid = np.real(vectors["frequency"])
    if grid.shape != np.shape(freq) or not np.allclose(grid, freq, rtol=1e-9):
        raise NoiseError(f"{path}: the transfer is not on the noise runs' grid")
    return np.asarray(vectors["gain"], dtype=complex)


def generator_filter(paths):
    """Keep a noise generator of the channel's ctia instance whose device is listed."""
    marks = tuple(f".xdut.xctia.{p}." for p in paths)
    return lambda d: any(m in f".{d}." for m in marks)


def estimate(header, cells, workdir):
    """Run the two decks in workdir and sum the terms: a dict of the figures, the terms
    (V^2), the OTA's parts, the variance left out and what a transient of the OTA's
    noise needs (its spectra and the readouts' transfers from VREF)."""
    blocks, widths = core_blocks(cells)
    _, schematic = core_blocks(os.path.join(ROOT, "spice", "ctia.spice"))
    for block in ("ota", "reset"):
        if abs(widths[block] - schematic[block]) > 0.01 * schematic[block]:
            fail(f"{block}: {widths[block] * 1e6:.4g} um of gate in the simulated ctia, "
                 f"{schematic[block] * 1e6:.4g} um in the schematic")

    # integrate state: k, C_f and the current into SUM; reset state: the frozen charge
    vi = run_state("int", 4.0, "noise_int", header, cells, workdir)
    k = need(vi, "kmeas", "integrate run")
    cf = need(vi, "cf", "integrate run")
    idc = abs(need(vi, "idc", "integrate run"))
    vr = run_state("reset", k, "noise_rst", header, cells, workdir)
    need(vr, "kmeas", "reset run")
    densities, freq = readout_densities(workdir, classifier(blocks))
    s_frozen = densities["frozen"][0]["ota"]
    s_int = densities["read"][0]["ota"]
    path = dc_path(freq, k, float(R_DC), cf)
    g_int = transfer(os.path.join(workdir, "noise_int_g.raw"), freq)
    g_frozen = transfer(os.path.join(workdir, "noise_rst_g.raw"), freq)

    # the OTA: frozen at release, at READ, and the two together
    phase = loop_phase(freq, g_int / path, g_frozen)
    if phase > PHASE_LIMIT:
        fail(f"the loops' transfers depart {phase:.3g} deg from real and opposite below "
             f"{CROSS_PERIODS}/T: the cross-term's premise fails")
    ota = ota_parts(freq, s_frozen, s_int, k, path)
    found = {**block_terms(densities, freq), "ota": ota["ota"],
             "current": current_term(idc, cf)}
    terms = {name: found.get(name, 0.0) for name in TERMS}
    v2_left, left_names = left_out(densities, freq)
    return {"terms": terms, "ota": ota, "left_out": v2_left,
            "left_names": left_names, "phase": phase, "k": k,
            "cf": cf, "idc": idc, "int_ctia_out_v": need(vi, "v(xdut.ctia_out)", "integrate run"),
            "int_sum_v": need(vi, "v(in)", "integrate run"),
            "int_vdrv_v": need(vi, "v(xdut.vdrv)", "integrate run"), "blocks": blocks, "freq": freq,
            "s_int": s_int, "s_frozen": s_frozen, "g_int": g_int, "g_frozen": g_frozen,
            "path": path}


def signed_uv(v2):
    """A signed variance as a signed rms, uV."""
    return float(np.copysign(np.sqrt(abs(v2)), v2) * 1e6)


def main():
    e = estimate(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR"))
    terms, ota = e["terms"], e["ota"]
    total = rss(terms)
    old = rss({**terms, "ota": ota["old"]})
    print("# noise_uv is an ESTIMATE: .noise summed over the phases (no periodic noise analysis)")
    for name, v2 in terms.items():
        print(f"noise_{name}_uv = {np.sqrt(v2) * 1e6:.4g}")
    print("# the OTA's parts; the cross part is a covariance, printed as -sqrt(-v2) when negative")
    print(f"noise_frozen_uv = {np.sqrt(terms['reset'] + ota['frozen']) * 1e6:.4g}")
    print(f"noise_ota_frozen_uv = {np.sqrt(ota['frozen']) * 1e6:.4g}")
    print(f"noise_ota_read_uv = {np.sqrt(ota['read']) * 1e6:.4g}")
    print(f"noise_ota_cross_uv = {signed_uv(ota['cross']):.4g}")
    print(f"cross_phase_deg = {e['phase']:.3g}")
    print("# the former method: the OTA's integrate-state density under the weight alone")
    print(f"noise_ota_old_uv = {np.sqrt(ota['old']) * 1e6:.4g}")
    print(f"noise_old_uv = {old * 1e6:.5g}")
    print(f"k = {e['k']:.4g}")
    print(f"cf_pf = {e['cf'] * 1e12:.5g}")
    print(f"i_sum_pa = {e['idc'] * 1e12:.4g}")
    print(f"int_ctia_out_v = {e['int_ctia_out_v']:.5g}")
    print(f"int_sum_v = {e['int_sum_v']:.5g}")
    print(f"int_vdrv_v = {e['int_vdrv_v']:.5g}")
    print(f"ota_devices = {len(e['blocks']['ota'])}")
    print(f"reset_devices = {len(e['blocks']['reset'])}")
    print("# generators in no term: " + (", ".join(e["left_names"]) or "none"))
    print(f"noise_left_out_uv = {np.sqrt(e['left_out']) * 1e6:.4g}")
    print(f"noise_left_out_pct = {100 * e['left_out'] / total ** 2:.3g}")
    print(f"noise_uv = {total * 1e6:.5g}")
    check_left_out(e["left_out"], total ** 2)


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, RawError) as exc:
        fail(str(exc))
