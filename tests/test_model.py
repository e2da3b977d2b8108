import dataclasses
import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import channel, sinc  # noqa: E402
from model.parameters import ParameterError, dump, load  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_round_figures.toml")
KT = channel.BOLTZMANN * 300.15


@pytest.fixture
def p():
    return load(CASE)


def ideal(p):
    """No gain error, ramp, injection, pedestal or leakage."""
    return dataclasses.replace(p, a0=1e30, g_m=1e30, q_inj=0.0, q_ped=0.0, i_leak=0.0,
                               dark=False)


# SIGNAL PATH

def test_swing_of_an_ideal_integrator(p):
    q = ideal(p)
    assert channel.swing(q, "c1", 10e-9) == pytest.approx(10e-9 * 100e-6 / 0.667e-12, rel=1e-12)
    assert channel.swing(q, "c10", 100e-9) == pytest.approx(100e-9 * 100e-6 / 6.67e-12, rel=1e-12)


def test_gain_error_of_finite_a0(p):
    q = dataclasses.replace(ideal(p), a0=1e4)
    assert channel.gain_factor(q, "c1") == pytest.approx(1 / (1 + 5 / 1e4), rel=1e-12)
    assert channel.swing(q, "c1", 10e-9) < channel.swing(ideal(p), "c1", 10e-9)


def test_ramp_term_lowers_the_swing(p):
    q = dataclasses.replace(ideal(p), g_m=200e-6)
    ramp = 1.4 * 11.5e-12 * 100e-9 / (6.67e-12 * 200e-6)
    assert channel.ramp_error(q, "c10", 100e-9) == pytest.approx(ramp, rel=1e-12)
    assert channel.swing(ideal(p), "c10", 100e-9) - channel.swing(q, "c10", 100e-9) == \
        pytest.approx(ramp, rel=1e-9)


def test_steps_at_release_and_opening(p):
    q = dataclasses.replace(ideal(p), q_inj=1e-15, q_ped=-0.2e-15)
    # an upward step of the output at release and a downward pedestal: the first shortens
    # the swing, the second lengthens it
    change = channel.swing(q, "c1", 0.0) - channel.swing(ideal(p), "c1", 0.0)
    assert change == pytest.approx(-1e-15 / 0.667e-12 + 0.2e-15 / 2e-12, rel=1e-9)


def test_leakage_and_dark_current(p):
    q = dataclasses.replace(ideal(p), i_leak=3e-12, dark=True, temp=75.0)
    assert channel.leakage_current(q) == pytest.approx(3e-12 + 10e-12, rel=1e-12)
    assert channel.swing(q, "c1", 0.0) == pytest.approx(13e-12 * 100e-6 / 0.667e-12, rel=1e-9)


def test_dark_output_leaves_dark_current_out(p):
    q = dataclasses.replace(ideal(p), i_leak=0.0, dark=True, q_inj=1e-15)
    assert channel.dark_output(q) == pytest.approx(1e-15 / 0.667e-12, rel=1e-9)


def test_sinc_transfer(p):
    q = ideal(p)
    assert channel.sinc_transfer(q, "c1", 0.0) == pytest.approx(100e-6 / 0.667e-12)
    assert channel.sinc_transfer(q, "c1", [10e3, 20e3]) == pytest.approx([0, 0], abs=1e-3)
    half = channel.sinc_transfer(q, "c1", 15e3) / channel.sinc_transfer(q, "c1", 0.0)
    assert half == pytest.approx(2 / (3 * math.pi), rel=1e-9)


# NOISE

def test_reset_term_and_its_kt_c_bound(p):
    assert channel.noise_reset(p) == pytest.approx((0.1e-15 / 0.667e-12) ** 2, rel=1e-12)
    assert channel.noise_reset_kt_c(p) == pytest.approx(KT * 5 / 0.667e-12, rel=1e-9)


def test_current_term_is_q_i_t_over_cf_squared(p):
    i = 3e-12 + 20e-12 * 2 ** ((27 - 85) / 10)
    expected = channel.ELECTRON * i * 100e-6 / 0.667e-12 ** 2
    assert channel.noise_current(p) == pytest.approx(expected, rel=1e-9)


def test_vref_term_against_its_integral(p):
    f = np.logspace(-2, 11, 400001)
    f_ref = 1 / (2 * math.pi * 1e3 * 100e-12)
    density = (4 * KT * 1e3 * 25 / (1 + (f / f_ref) ** 2) / (1 + (f / 1e6) ** 2))
    assert channel.noise_vref(p) == pytest.approx(np.trapezoid(density, f), rel=1e-3)


def cosine_integral(x):
    """Ci(x) = gamma + ln x + integral over 0..x of (cos t - 1)/t dt, on a fine grid."""
    t = np.linspace(0, x, 2_000_001)[1:]
    return (np.euler_gamma + np.log(x)
            + np.trapezoid(np.r_[0.0, (np.cos(t) - 1) / t], np.r_[0.0, t]))


def test_ota_terms_of_white_noise(p):
    # white v_n: frozen through the reset loop's pole, k^2 v_n^2 pi f_reset / 2; at READ
    # through the integrating loop's, (1+k)^2 v_n^2 pi f_cl / 2; no cross-term
    k, white = 4.0, 1e-16
    q = dataclasses.replace(p, f_cl=1e6, f_reset=5e6, ota_white=white, ota_flicker=0.0)
    assert channel.noise_ota_frozen(q) == pytest.approx(k ** 2 * white * math.pi * 5e6 / 2, rel=5e-3)
    assert channel.noise_ota_read(q) == pytest.approx((1 + k) ** 2 * white * math.pi * 1e6 / 2,
                                                      rel=5e-3)
    assert abs(channel.noise_ota_cross(q)) < 1e-4 * channel.noise_ota_read(q)
    assert channel.noise_ota(q) == pytest.approx(
        channel.noise_ota_frozen(q) + channel.noise_ota_read(q) + channel.noise_ota_cross(q), rel=1e-12)


def test_ota_cross_term_of_flicker_noise(p):
    # v_n^2 = a/f through loops far wider than 10/T: the frozen sample -k v_n(0) and the
    # READ one (1+k) v_n(T) add -2 k (1+k) a (Ci(20 pi) - Ci(2 pi f_low T))
    k, a = 4.0, 7e-12
    q = dataclasses.replace(p, f_cl=1e9, f_reset=1e9, ota_white=1e-30, ota_flicker=a)
    expected = -2 * k * (1 + k) * a * (cosine_integral(20 * math.pi)
                                       - cosine_integral(2 * math.pi * 1e-4))
    assert channel.noise_ota_cross(q) == pytest.approx(expected, rel=2e-3)
    # the two samples share the slow noise: together they hold less than apart
    assert channel.noise_ota(q) < channel.noise_ota_frozen(q) + channel.noise_ota_read(q)


def test_total_and_smallest_current(p):
    terms = channel.noise_terms(p)
    total = math.sqrt(sum(terms.values()))
    assert channel.output_noise(p) == pytest.approx(total, rel=1e-12)
    assert channel.smallest_current(p) == pytest.approx(3 * total * 0.667e-12 / 100e-6, rel=1e-12)
    assert channel.smallest_current(p, frames=100) == \
        pytest.approx(channel.smallest_current(p) / 10, rel=1e-12)


# PARAMETER FILE

def test_parameter_file_round_trip(p, tmp_path):
    path = tmp_path / "p.toml"
    dump(p, path, "round trip")
    assert load(path) == p


@pytest.mark.parametrize("edit", [
    ("a0 = 1e5", ""),                  # missing
    ("a0 = 1e5", 'a0 = "1e5"'),        # not a number
    ("a0 = 1e5", "a0 = nan"),          # not finite
    ("t_int = 100e-6", "t_int = -1"),  # not positive
    ("c10 = 6.67e-12\n", ""),          # a bank missing
    ("a0 = 1e5", "a0 = 1e5\ngain = 2"),  # unknown
    ("[k]", "[k"),                     # not TOML
])
def test_garbled_parameter_file_fails(tmp_path, edit):
    text = open(CASE, encoding="utf-8").read()
    assert edit[0] in text
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(ParameterError):
        load(path)


def test_model_runs_from_a_parameter_file():
    out = subprocess.run([sys.executable, "-m", "model", CASE], cwd=ROOT, capture_output=True,
                         text=True, check=True).stdout
    assert "noise_uv = " in out and "imin_fa = " in out
    missing = subprocess.run([sys.executable, "-m", "model", "tests/cases/none.toml"], cwd=ROOT,
                             capture_output=True, text=True, check=False)
    assert missing.returncode != 0


# SINC FIT (proof: an integration time off by a factor of 2 is caught)

FREQUENCIES = np.array([1e3, 5e3, 8e3, 10e3, 15e3, 20e3, 25e3, 30e3])


@pytest.mark.parametrize("t", [100e-6, 200e-6, 50e-6])
def test_sinc_fit_recovers_the_integration_time(t):
    t_fit, gain = sinc.fit_integration_time(FREQUENCIES, -0.6 * np.sinc(FREQUENCIES * t))
    assert t_fit == pytest.approx(t, rel=1e-3)
    assert gain == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("t, ok", [(100e-6, True), (200e-6, False), (50e-6, False)])
def test_sinc_fit_catches_an_integration_time_off_by_two(t, ok):
    t_fit, _ = sinc.fit_integration_time(FREQUENCIES, 0.6 * np.sinc(FREQUENCIES * t))
    assert sinc.integration_time_ok(t_fit, 100e-6) is ok


def test_sinc_compare_flags_a_miss(p):
    q = ideal(p)
    scale = 4e-9 * 100e-6 / 0.667e-12
    good = scale * np.sinc(FREQUENCIES * 100e-6)
    rows, _ = sinc.compare(q, FREQUENCIES, good)
    assert all(r[4] for r in rows)
    rows, _ = sinc.compare(q, FREQUENCIES, scale * np.sinc(FREQUENCIES * 200e-6))
    assert not all(r[4] for r in rows)


def test_sinc_log_reading():
    text = "f_1_hz = 0\nswing_1_v = 0.75\nf_2_hz = 1000\nswing_2_v = 1.3\nf_3_hz = 5000\n" \
           "swing_3_v = 1.1\nf_4_hz = 10000\nswing_4_v = 0.75\n"
    frequency, amplitude = sinc.amplitudes(sinc.read_log(text))
    assert list(frequency) == [1000, 5000, 10000]
    assert amplitude == pytest.approx([0.55, 0.35, 0.0])


@pytest.mark.parametrize("text", [
    "",                                                     # nothing
    "f_1_hz = 0\nswing_1_v = 0.7\nf_2_hz = 1000\n",         # a swing missing
    "f_1_hz = 0\nswing_1_v = zero\n",                       # not a number
])
def test_garbled_sinc_log_fails(text):
    with pytest.raises(sinc.SincError):
        sinc.amplitudes(sinc.read_log(text))


def test_sinc_without_a_dc_frame_fails():
    frames = {2: (1e3, 1.0), 3: (5e3, 0.9), 4: (8e3, 0.8)}
    with pytest.raises(sinc.SincError):
        sinc.amplitudes(frames)


def test_the_model_sums_the_noise_benchs_terms():
    spec = importlib.util.spec_from_file_location("noise_bench",
                                                  os.path.join(ROOT, "benches", "noise.py"))
    noise_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(noise_bench)
    assert tuple(channel.NOISE_TERMS) == noise_bench.TERMS
