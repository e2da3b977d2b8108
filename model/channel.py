"""The channel's model: output swing, sinc transfer, per-phase noise and the smallest
detectable photocurrent, one function a term, in the architecture's names (section
Model). Every function takes a Parameters record (model/parameters.py); swings are the
output's fall from the reset level to the READ sample, in volts, positive for a
photocurrent into SUM."""
import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
SIGNAL_TO_NOISE = 3   # detection limit: the swing of three rms noise
FULL_SCALE = {"c1": 10e-9, "c10": 100e-9}   # photocurrent of each range's full scale, A
CROSS_PERIODS = 10    # the OTA's cross-term up to 10/T, as in the noise bench


def kelvin(p):
    return p.temp + 273.15


# SIGNAL PATH

def gain_factor(p, bank):
    """Finite open-loop gain: the integrator's charge gain 1/(1 + (1+k)/A0)."""
    return 1 / (1 + (1 + p.k[bank]) / p.a0)


def ideal_swing(p, bank, current):
    return current * p.t_int / p.c_f[bank]


def ramp_error(p, bank, current):
    """SUM sits off VREF by the OTA's output current over g_m while the output ramps;
    (1+k) carries it to the output: (1+k)(C_L+C_f) I/(C_f g_m) (DR-10)."""
    return (1 + p.k[bank]) * p.c_load_f[bank] * current / (p.c_f[bank] * p.g_m)


def injection_step(p, bank):
    """Output step as the reset switch opens: Q_inj/C_f (signed, a fall is negative)."""
    return p.q_inj / p.c_f[bank]


def pedestal_step(p):
    """HOLD step as the S/H opens: Q_ped/C_h (signed)."""
    return p.q_ped / p.c_h


def leakage_current(p):
    """Current into SUM with no light: the photodiode's dark current at the corner's
    temperature (i_dark at t_dark, halving every dark_doubling below it) and the
    switches' leakage."""
    dark = p.i_dark * 2 ** ((p.temp - p.t_dark) / p.dark_doubling) if p.dark else 0.0
    return dark + p.i_leak


def swing(p, bank, current):
    """Vreset - Vout at READ for a steady photocurrent."""
    return (ideal_swing(p, bank, current + leakage_current(p)) * gain_factor(p, bank)
            - ramp_error(p, bank, current) - injection_step(p, bank) - pedestal_step(p))


def dark_output(p):
    """Dark output of the 10 nA range (photocurrent and dark current zero)."""
    return abs(ideal_swing(p, "c1", p.i_leak) * gain_factor(p, "c1")
               - injection_step(p, "c1") - pedestal_step(p))


def sinc_transfer(p, bank, frequency):
    """|V/I| for a photocurrent at frequency f: T/C_f |sinc(fT)| (with the gain factor)."""
    return (p.t_int / p.c_f[bank] * gain_factor(p, bank)
            * np.abs(np.sinc(np.asarray(frequency) * p.t_int)))


# NOISE (10 nA range, no photocurrent; each term in V^2 at the output)

def frequency_grids(p):
    """A fine grid up to 50/T: 200 points a decade up to 1/T, where 1/f noise falls fast,
    and 40 points a period 1/T, with which the cross-term's phase turns; and a log grid
    above."""
    step = 1 / (40 * p.t_int)
    split = 50 / p.t_int
    decades = np.log10(1 / (p.t_int * p.f_low))
    low = np.logspace(np.log10(p.f_low), np.log10(1 / p.t_int), int(200 * decades) + 2)
    fine = np.union1d(low, np.arange(step, split, step))
    coarse = np.logspace(np.log10(split), np.log10(p.f_high), 2000)
    return fine, coarse


def noise_reset(p):
    """Charge frozen on SUM as the reset switch opens (switch and VREF source), over C_f."""
    return (p.q_reset / p.c_f["c1"]) ** 2


def noise_reset_kt_c(p):
    """The same from kT(C_in + C_f), C_in = k C_f from the whole summing node (DR-3),
    with no help from the loop: the bound that the measured frozen charge stays under."""
    c_f = p.c_f["c1"]
    return BOLTZMANN * kelvin(p) * (1 + p.k["c1"]) * c_f / c_f ** 2


def closed_loop(p, frequency):
    """|H_cl|^2 of the integrating loop, one pole at f_cl."""
    return 1 / (1 + (frequency / p.f_cl) ** 2)


def reset_loop(p, frequency):
    """|H_rst|^2 of the reset loop at the frozen-charge readout, one pole at f_reset."""
    return 1 / (1 + (frequency / p.f_reset) ** 2)


def ota_density(p, frequency):
    """Input-referred OTA density v_n^2 (white and 1/f), V^2/Hz."""
    return p.ota_white + p.ota_flicker / frequency


def over_band(p, density):
    """Integral of density(f) from f_low to f_high."""
    fine, coarse = frequency_grids(p)
    return np.trapezoid(density(fine), fine) + np.trapezoid(density(coarse), coarse)


def noise_ota_frozen(p):
    """The OTA's noise as the reset loop leaves it frozen on SUM at release:
    k^2 |H_rst|^2 v_n^2 (design review LD-4)."""
    k = p.k["c1"]
    return k ** 2 * over_band(p, lambda f: reset_loop(p, f) * ota_density(p, f))


def noise_ota_read(p):
    """The OTA's noise at READ through the integrating loop: (1+k)^2 |H_cl|^2 v_n^2."""
    k = p.k["c1"]
    return (1 + k) ** 2 * over_band(p, lambda f: closed_loop(p, f) * ota_density(p, f))


def noise_ota_cross(p):
    """The READ sample against the frozen one T earlier, which carries the same slow noise
    with the opposite sign: -2 k (1+k) |H_cl| |H_rst| v_n^2 cos(2 pi f T), up to
    CROSS_PERIODS/T, a whole number of periods (below it both loops are flat and real;
    above, the integral of the turning phase vanishes)."""
    k = p.k["c1"]
    top = CROSS_PERIODS / p.t_int
    fine, _ = frequency_grids(p)
    f = np.union1d(fine[fine < top], [top])
    density = (np.sqrt(closed_loop(p, f) * reset_loop(p, f)) * ota_density(p, f)
               * np.cos(2 * np.pi * f * p.t_int))
    return -2 * k * (1 + k) * np.trapezoid(density, f)


def noise_ota(p):
    return noise_ota_frozen(p) + noise_ota_read(p) + noise_ota_cross(p)


def noise_vref(p):
    """The VREF source's resistor through its RC and the loop, noise gain (1+k), white:
    4kT R (1+k)^2 (pi/2) f_ref f_cl / (f_ref + f_cl)."""
    f_ref = 1 / (2 * np.pi * p.r_ref * p.c_ref)
    gain = (1 + p.k["c1"]) ** 2
    return (4 * BOLTZMANN * kelvin(p) * p.r_ref * gain * np.pi / 2
            * f_ref * p.f_cl / (f_ref + p.f_cl))


def noise_current(p):
    """Shot noise of the current into SUM: (T/C_f)^2 sinc^2(fT) 2qI over all f,
    which is q I T / C_f^2."""
    return ELECTRON * abs(leakage_current(p)) * p.t_int / p.c_f["c1"] ** 2


def taken_from_bench(name):
    """A term whose rms the noise bench measured, kept as the parameter NAME_noise."""
    def term(p):
        return getattr(p, f"{name}_noise") ** 2
    term.__name__ = f"noise_{name}"
    return term


NOISE_TERMS = {"reset": noise_reset, "vref": noise_vref, "ota": noise_ota,
               "current": noise_current,
               **{name: taken_from_bench(name) for name in
                  ("core", "photodiode", "drive", "sh", "buffer", "sh_buffer_frozen")}}
OTA_PARTS = {"ota_frozen": noise_ota_frozen, "ota_read": noise_ota_read,
             "ota_cross": noise_ota_cross}


def noise_terms(p):
    return {name: term(p) for name, term in NOISE_TERMS.items()}


def ota_parts(p):
    return {name: part(p) for name, part in OTA_PARTS.items()}


def output_noise(p):
    return float(np.sqrt(sum(noise_terms(p).values())))


# DETECTION LIMIT

def smallest_current(p, frames=1):
    """I_min = 3 v_n C_f / T for one frame, over sqrt(N) for N frames averaged: the
    detection limit at three times the noise floor (Noise Analysis and Measurement of
    Integrator-based Sensor Interface Circuits for Fluorescence Detection in
    Lab-on-a-chip Applications, section 3.3.3). Frames are taken as independent."""
    return (SIGNAL_TO_NOISE * output_noise(p) * p.c_f["c1"] / p.t_int
            / np.sqrt(frames))
