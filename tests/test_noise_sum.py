import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches")]
import noise  # noqa: E402

T = 100e-6
Q = 1.602176634e-19


def test_independent_terms_add_as_variances():
    assert noise.rss({"a": 3.0 ** 2, "b": 4.0 ** 2}) == pytest.approx(5.0, rel=1e-12)
    assert noise.rss({"b": 4e-4 ** 2, "a": 3e-4 ** 2, "c": 0.0}) == pytest.approx(5e-4, rel=1e-12)


@pytest.mark.parametrize("terms", [{}, {"a": 1.0, "b": float("nan")}, {"a": -1e-12},
                                   {"a": float("inf")}], ids=["empty", "nan", "negative", "inf"])
def test_garbled_terms_fail(terms):
    with pytest.raises(noise.NoiseError):
        noise.rss(terms)


def test_integral_of_a_flat_density():
    freq = np.logspace(1, 5, 801)
    got = noise.integral(freq, np.full_like(freq, 4e-16))
    assert got == pytest.approx(4e-16 * (1e5 - 10), rel=1e-12)


@pytest.mark.parametrize("freq, density", [
    ([], []),
    ([1.0], [1e-16]),
    ([1.0, 10.0, 100.0], [1e-16, 1e-16]),
    ([1.0, 10.0, 100.0], [1e-16, float("nan"), 1e-16]),
    ([1.0, 100.0, 10.0], [1e-16, 1e-16, 1e-16]),
    ([1.0, 10.0, 100.0], [1e-16, -1e-16, 1e-16]),
], ids=["empty", "one_point", "unequal_grid", "nan", "falling_grid", "negative"])
def test_garbled_table_fails(freq, density):
    with pytest.raises(noise.NoiseError):
        noise.integral(freq, density)


def test_ota_weight_at_release_and_half_the_frame_rate():
    # (1+k) - k = 1 at f = 0; (1+k) + k at f = 1/(2T); both over (1+k)^2
    k = 4.0
    weight = noise.ota_weight(np.array([0.0, 1 / (2 * T), 1 / T]), k)
    assert weight == pytest.approx([1 / 25, 81 / 25, 1 / 25], rel=1e-12)


def closed_form(band, k):
    """Integral over 0..band of |(1+k) - k exp(-j 2 pi f T)|^2 / (1+k)^2."""
    return (band * ((1 + k) ** 2 + k ** 2) - 2 * k * (1 + k) * np.sin(2 * np.pi * band * T)
            / (2 * np.pi * T)) / (1 + k) ** 2


@pytest.mark.parametrize("k", [4.0, 0.5])
def test_ota_term_of_white_noise_over_a_band(k):
    band = 1.25 / T  # sin(2 pi band T) = 1: the cross term counts fully
    freq = np.linspace(0, band, 200001)
    density = 2.5e-15  # (1+k)^2 |H_cl|^2 v_n^2, flat over the band
    got = noise.ota_term(freq, np.full_like(freq, density), k)
    assert got == pytest.approx(density * closed_form(band, k), rel=1e-6)
    # the sum (1+k) + k exp(...) in place of the difference gives another answer
    plus = density * (band * ((1 + k) ** 2 + k ** 2)
                      + 2 * k * (1 + k) / (2 * np.pi * T)) / (1 + k) ** 2
    assert abs(got / plus - 1) > 0.05


def test_ota_term_on_a_mismatched_grid_fails():
    freq = np.linspace(0, 1e5, 101)
    with pytest.raises(noise.NoiseError):
        noise.ota_term(freq, np.ones(100) * 1e-15, 4.0)
    with pytest.raises(noise.NoiseError):
        noise.ota_term(freq, np.ones(101) * 1e-15, float("nan"))


def test_current_term_is_the_sinc_integral():
    # (T/C_f)^2 sinc^2(fT) 2 q I over f: sinc^2 integrates to 1/(2T); to 10^4/T the
    # numerical integral misses 1/(pi^2 10^4) of it
    i_dark, cf = 20e-12, 0.667e-12
    freq = np.linspace(0, 1e4 / T, 2_000_001)
    numeric = np.trapezoid((T / cf) ** 2 * np.sinc(freq * T) ** 2 * 2 * Q * i_dark, freq)
    assert noise.current_term(i_dark, cf) == pytest.approx(numeric, rel=2e-5)
    assert noise.current_term(i_dark, cf) == pytest.approx(Q * i_dark * T / cf ** 2, rel=1e-12)
    assert noise.current_term(-i_dark, cf) == noise.current_term(i_dark, cf)


@pytest.mark.parametrize("i_dc, cf", [(1e-12, 0.0), (1e-12, -1e-12), (float("nan"), 1e-12),
                                      (1e-12, float("nan"))])
def test_current_term_garbled_fails(i_dc, cf):
    with pytest.raises(noise.NoiseError):
        noise.current_term(i_dc, cf)


def table(freq, **densities):
    return {"frequency": np.asarray(freq, dtype=complex),
            **{f"onoise_{name}": np.asarray(density, dtype=complex)
               for name, density in densities.items()}}


def test_device_totals_leave_out_mechanisms_and_totals():
    freq = np.linspace(1, 1e4, 11)
    vectors = table(freq, **{"xa": np.full(11, 3e-8), "xa_id": np.full(11, 1e-6),
                          "xb": np.full(11, 4e-8), "total": np.full(11, 1.0)})
    v2, found = noise.total_sq(vectors, lambda device: True)
    assert found == 2
    assert v2 == pytest.approx(25e-16 * (1e4 - 1), rel=1e-12)
    only_b, found = noise.total_sq(vectors, lambda device: device == "xb")
    assert found == 1 and only_b == pytest.approx(16e-16 * (1e4 - 1), rel=1e-12)


def test_garbled_noise_tables_fail():
    freq = np.linspace(1, 1e4, 11)
    with pytest.raises(noise.NoiseError):
        noise.total_sq(table(freq, xa=np.r_[np.full(10, 3e-8), np.nan]), lambda device: True)
    with pytest.raises(noise.NoiseError):
        noise.total_sq({"onoise_xa": np.full(11, 3e-8)}, lambda device: True)
    with pytest.raises(noise.NoiseError):
        noise.total_sq(table(freq[:1], xa=np.full(1, 3e-8)), lambda device: True)
    with pytest.raises(noise.NoiseError):
        noise.total_sq(table(freq, xa=np.full(10, 3e-8)), lambda device: True)
    assert noise.total_sq(table(freq, xa=np.full(11, 3e-8)), lambda device: False) == (0.0, 0)


def test_reset_state_reads_frozen_charge(tmp_path):
    # the bench's read-out V(CTIA_OUT) - (1+k) V(SUM), on 2.0 V and 0.3 V with k = 4
    assert shutil.which("ngspice"), "ngspice is not on the path"
    deck = noise.deck("reset", 4.0, "x", "header.lib", "cells.spice").splitlines()
    params = [line for line in deck if line.startswith(".param")]
    eobs = [line for line in deck if line.startswith("EOBS")]
    assert len(params) == 1 and len(eobs) == 1
    text = open(os.path.join(ROOT, "tests", "cases", "frozen_readout.sp"), encoding="utf-8").read()
    path = tmp_path / "frozen_readout.sp"
    path.write_text(text.replace("$PARAMS", params[0]).replace("$EOBS", eobs[0]))
    out = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                         text=True, check=False, timeout=60)
    match = re.search(r"(?m)^v\(obs\) = ([-+0-9.eE]+)", out.stdout)
    assert out.returncode == 0 and match, out.stdout + out.stderr
    assert float(match.group(1)) == pytest.approx(2.0 - 5 * 0.3, abs=1e-9)


@pytest.mark.parametrize("k", [4.0, 0.5])
def test_ota_term_on_the_bench_grid(k):
    # the bench's grid, 20 points a decade from 1 Hz: the weight swings with period 1/T,
    # so sampling it on that grid reads the term off by several percent
    freq = np.logspace(0, 6, 121)
    density = 2.5e-15
    expected = density * (closed_form(1e6, k) - closed_form(1.0, k))
    got = noise.ota_term(freq, np.full_like(freq, density), k)
    assert got == pytest.approx(expected, rel=2e-3)
    sampled = np.trapezoid(density * noise.ota_weight(freq, k), freq)
    assert abs(sampled / expected - 1) > 0.01


# THE OTA'S CROSS-TERM AND ITS FROZEN SAMPLE (LD-4)

def cosine_integral(x):
    """Ci(x) = gamma + ln x + integral over 0..x of (cos t - 1)/t dt, the integral on a
    fine grid (its integrand is smooth and goes to 0 at t = 0)."""
    t = np.linspace(0, x, 2_000_001)[1:]
    inner = np.trapezoid(np.r_[0.0, (np.cos(t) - 1) / t], np.r_[0.0, t])
    return np.euler_gamma + np.log(x) + inner


def bench_grid():
    return np.logspace(0, 9, 181)  # the bench's 20 points a decade, 1 Hz to 1 GHz


@pytest.mark.parametrize("k", [3.7, 0.5])
def test_cross_term_of_flicker_noise(k):
    # v_n^2 = a/f through flat loops: READ carries (1+k) v_n, the frozen sample -k v_n, so
    # -2 k (1+k) a integral of cos(2 pi f T)/f from f0 to 10/T = -2 k (1+k) a (Ci(20 pi) - Ci(2 pi f0 T))
    freq, a = bench_grid(), 7e-12
    got = noise.cross_term(freq, (1 + k) ** 2 * a / freq, k ** 2 * a / freq)
    expected = -2 * k * (1 + k) * a * (cosine_integral(20 * np.pi) - cosine_integral(2 * np.pi * T))
    assert expected < 0
    assert got == pytest.approx(expected, rel=1e-3)


def test_cross_term_of_white_noise_is_nil():
    # flat densities: -2 k (1+k) S (sin(20 pi) - sin(2 pi f0 T))/(2 pi T), against a READ
    # variance of (1+k)^2 S over the band
    freq, k, white = bench_grid(), 3.7, 2.4e-16
    got = noise.cross_term(freq, np.full_like(freq, (1 + k) ** 2 * white),
                           np.full_like(freq, k ** 2 * white))
    expected = 2 * k * (1 + k) * white * np.sin(2 * np.pi * T) / (2 * np.pi * T)
    band = (1 + k) ** 2 * white * 10 / T
    assert abs(got - expected) < 1e-5 * band


def test_frozen_read_and_cross_make_the_weight_of_the_two_samples():
    # below 10/T, where both loops are flat, frozen + READ + cross is the integral of
    # v_n^2 |(1+k) - k exp(-j 2 pi f T)|^2, here for white and 1/f noise together
    k, white, a = 3.7, 2.4e-16, 7e-12
    freq = np.logspace(0, np.log10(10 / T), 401)
    v_n = white + a / freq
    read, frozen = (1 + k) ** 2 * v_n, k ** 2 * v_n
    got = (noise.integral(freq, read) + noise.integral(freq, frozen)
           + noise.cross_term(freq, read, frozen))
    fine = np.r_[np.logspace(0, np.log10(1 / (400 * T)), 2001),
                 np.linspace(1 / (400 * T), 10 / T, 400_001)[1:]]
    weight = np.abs((1 + k) - k * np.exp(-2j * np.pi * fine * T)) ** 2
    assert got == pytest.approx(np.trapezoid((white + a / fine) * weight, fine), rel=2e-3)
    # without the cross-term the two samples count as independent, several times more
    assert noise.integral(freq, read) + noise.integral(freq, frozen) > 1.2 * got


@pytest.mark.parametrize("periods", [0, 2.5])
def test_cross_term_band_must_be_whole_periods(periods):
    freq = bench_grid()
    with pytest.raises(noise.NoiseError):
        noise.cross_term(freq, 1e-16 / freq, 1e-16 / freq, periods=periods)


def test_cross_term_garbled_fails():
    freq = bench_grid()
    with pytest.raises(noise.NoiseError):
        noise.cross_term(freq, np.full(180, 1e-16), np.full(181, 1e-16))
    with pytest.raises(noise.NoiseError):
        short = np.logspace(0, 4, 81)  # stops at 10 kHz, below 10/T
        noise.cross_term(short, np.full(81, 1e-16), np.full(81, 1e-16))
    with pytest.raises(noise.NoiseError):
        noise.cross_term(freq, np.r_[np.full(180, 1e-16), np.nan], np.full(181, 1e-16))


def test_dc_path_gain():
    # R_DC across C_f: the noise gain is 1 below the path's pole and 1 + k far above
    k, r_dc, c_f = 3.7, 1e8, 0.667e-12
    pole = 1 / (2 * np.pi * r_dc * c_f)
    factor = noise.dc_path(np.array([1e-6 * pole, pole, 1e6 * pole]), k, r_dc, c_f)
    assert factor[0] == pytest.approx(1 / (1 + k), rel=1e-5)
    assert factor[2] == pytest.approx(1, rel=1e-5)
    assert abs(factor[1]) ** 2 == pytest.approx((1 + (1 + k) ** 2) / (2 * (1 + k) ** 2), rel=1e-12)
    # the bench's density, divided by it, is the frame's (1+k)^2 v_n^2 at every frequency
    freq = np.logspace(0, 6, 61)
    bench = 1e-16 * np.abs(1 + k * 1j * freq / pole / (1 + 1j * freq / pole)) ** 2
    frame = bench / np.abs(noise.dc_path(freq, k, r_dc, c_f)) ** 2
    assert frame == pytest.approx(np.full_like(freq, (1 + k) ** 2 * 1e-16), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.dc_path(freq, k, 0.0, c_f)


def test_loop_phase_of_real_and_opposite_loops():
    freq = np.logspace(0, 6, 61)
    assert noise.loop_phase(freq, np.full(61, 4.7 + 0j), np.full(61, -3.7 + 0j)) == \
        pytest.approx(0, abs=1e-9)
    turned = np.full(61, -3.7 * np.exp(1j * np.radians(20)))
    assert noise.loop_phase(freq, np.full(61, 4.7 + 0j), turned) == pytest.approx(20, rel=1e-9)
    # above 10/T the phase is not the premise's business
    late = np.where(freq > 10 / T, -3.7j, -3.7 + 0j)
    assert noise.loop_phase(freq, np.full(61, 4.7 + 0j), late) == pytest.approx(0, abs=1e-9)


OTA = "n.xdut.xctia.x17.nsg13_hv_nmos"
SWITCH = "n.xdut.xctia.x3.nsg13_hv_pmos"
RANGE = "n.xdut.xctia.x34.nsg13_hv_pmos"
BIAS = "n.xdut.xbias.xn0.nsg13_hv_nmos"
RAIL = "n.xdut.xvdrv.xm1.nsg13_hv_nmos"
HOLD_SWITCH = "n.xdut.xsh.xm1.nsg13_hv_nmos"
BUFFER = "n.xdut.xbuf.xp1.nsg13_hv_pmos"
DIODE = "d.xdpd.d1"


def channel_table(freq, **extra):
    """A made-up readout: one generator of every block, each density a whole number of
    1e-8 V/sqrt(Hz), the photodiode's with its shot mechanism."""
    n = len(freq)
    densities = {OTA: 3, f"{OTA}_flicker": 100, SWITCH: 4, RANGE: 2, "rref": 1, BIAS: 5,
                 RAIL: 6, HOLD_SWITCH: 7, BUFFER: 8, DIODE: 5, f"{DIODE}_id": 4,
                 f"{DIODE}_rs": 3, **extra}
    return table(freq, **{name: np.full(n, 1e-8 * value) for name, value in densities.items()})


def blocks_made_up():
    return noise.classifier({"ota": ["x17"], "reset": ["x3"]})


def test_every_generator_goes_to_one_term_at_each_readout():
    freq = np.linspace(1, 1e4, 11)
    block_of = blocks_made_up()
    unit = 1e-16
    frozen, left, names = noise.assign(channel_table(freq), "frozen", block_of)
    assert set(frozen) == {"ota", "reset", "core", "photodiode", "drive", "sh_buffer_frozen"}
    assert frozen["sh_buffer_frozen"] == pytest.approx(np.full(11, (49 + 64) * unit))
    assert frozen["ota"] == pytest.approx(np.full(11, (9 + 25) * unit))   # the bias cell's too
    assert frozen["reset"] == pytest.approx(np.full(11, (16 + 1) * unit))  # switch and source
    assert frozen["photodiode"] == pytest.approx(np.full(11, 25 * unit))   # shot and all
    assert not names and not left.any()
    read, left, names = noise.assign(channel_table(freq), "read", block_of)
    assert set(read) == {"ota", "vref", "core", "photodiode", "current", "drive"}
    assert read["core"] == pytest.approx(np.full(11, (4 + 16) * unit))  # range and reset switch
    assert read["photodiode"] == pytest.approx(np.full(11, 9 * unit))   # shot left to (c)
    assert read["current"] == pytest.approx(np.full(11, 16 * unit))
    hold, _, _ = noise.assign(channel_table(freq), "hold", block_of)
    out, _, _ = noise.assign(channel_table(freq), "out", block_of)
    assert set(hold) == {"sh"} and set(out) == {"buffer"}


def test_a_generator_of_no_block_is_left_out():
    freq = np.linspace(1, 1e4, 11)
    stray = "n.xdut.xnew.xm1.nsg13_hv_nmos"
    vectors = channel_table(freq, **{stray: 9, "r.xcf.xd0.r1": 2})
    for readout in noise.READOUTS:
        _, left, names = noise.assign(vectors, readout, blocks_made_up())
        assert names == [stray, "r.xcf.xd0.r1"] or names == ["r.xcf.xd0.r1", stray]
        assert left == pytest.approx(np.full(11, 85e-16))
    densities = {r: noise.assign(vectors, r, blocks_made_up()) for r in noise.READOUTS}
    v2, names = noise.left_out(densities, freq)
    assert v2 == pytest.approx(4 * 85e-16 * (1e4 - 1), rel=1e-12)
    assert names == sorted([stray, "r.xcf.xd0.r1"])
    with pytest.raises(noise.NoiseError):
        noise.check_left_out(v2, 50 * v2)
    noise.check_left_out(v2, 200 * v2)
    with pytest.raises(noise.NoiseError):
        noise.check_left_out(float("nan"), 1.0)


def test_a_readout_without_its_blocks_fails():
    freq = np.linspace(1, 1e4, 11)
    block_of = blocks_made_up()
    vectors = channel_table(freq)
    without_source = {n: v for n, v in vectors.items() if n != "onoise_rref"}
    with pytest.raises(noise.NoiseError):
        noise.assign(without_source, "frozen", block_of)
    with pytest.raises(noise.NoiseError):  # no OTA generator
        noise.assign(vectors, "read", noise.classifier({"ota": ["x99"], "reset": ["x3"]}))
    with pytest.raises(noise.NoiseError):  # a generator in two blocks
        noise.assign(vectors, "frozen", noise.classifier({"ota": ["x17", "x3"], "reset": ["x3"]}))
    without_shot = {n: v for n, v in vectors.items() if n != f"onoise_{DIODE}_id"}
    with pytest.raises(noise.NoiseError):
        noise.assign(without_shot, "read", block_of)


def test_block_terms_add_the_readouts():
    freq = np.linspace(1, 1e4, 11)
    densities = {r: noise.assign(channel_table(freq), r, blocks_made_up())
                 for r in noise.READOUTS}
    terms = noise.block_terms(densities, freq)
    band = 1e4 - 1
    assert "ota" not in terms and "current" not in terms
    assert terms["sh"] == pytest.approx(49e-16 * band, rel=1e-12)
    assert terms["sh_buffer_frozen"] == pytest.approx((49 + 64) * 1e-16 * band, rel=1e-12)
    assert terms["photodiode"] == pytest.approx((25 + 9) * 1e-16 * band, rel=1e-12)
    assert terms["vref"] == pytest.approx(1e-16 * band, rel=1e-12)


def test_ota_parts_add_and_keep_the_former_method_beside():
    k, r_dc, c_f = 3.7, 1e8, 0.667e-12
    freq = bench_grid()
    v_n = 2.4e-16 + 7e-12 / freq
    path = noise.dc_path(freq, k, r_dc, c_f)
    s_int = (1 + k) ** 2 * v_n * np.abs(path) ** 2 / (1 + (freq / 1.2e6) ** 2)
    s_frozen = k ** 2 * v_n / (1 + (freq / 6e6) ** 2)
    parts = noise.ota_parts(freq, s_frozen, s_int, k, path)
    s_read = s_int / np.abs(path) ** 2
    assert parts["read"] == pytest.approx(noise.integral(freq, s_read), rel=1e-12)
    assert parts["frozen"] == pytest.approx(noise.integral(freq, s_frozen), rel=1e-12)
    assert parts["cross"] == pytest.approx(noise.cross_term(freq, s_read, s_frozen), rel=1e-12)
    assert parts["ota"] == pytest.approx(parts["frozen"] + parts["read"] + parts["cross"], rel=1e-12)
    assert parts["old"] == pytest.approx(noise.ota_term(freq, s_int, k), rel=1e-12)
    # the frame's READ density, not the bench's: the DC path's factor is taken out
    assert parts["read"] > noise.integral(freq, s_int)
