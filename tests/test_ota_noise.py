import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches"), ROOT]
import ota_noise  # noqa: E402
from model import fixture  # noqa: E402

FIX = fixture.load()


def test_flicker_series_has_the_density():
    # the periodogram of the series times f, averaged over a decade's lines, is flicker
    # within 4 standard errors (each line's periodogram has a relative spread of 1)
    points, step = 2 ** 16, 1e-7
    x = ota_noise.flicker_series(points, step, 1.0, np.random.default_rng(5))
    freq = np.arange(points // 2 + 1) / (points * step)
    periodogram = 2 * np.abs(np.fft.rfft(x)) ** 2 * step / points
    for low in (1e3, 1e4, 1e5, 1e6):
        band = (freq >= low) & (freq < 10 * low) & (freq < freq[-1])
        assert np.mean(periodogram[band] * freq[band]) == pytest.approx(
            1.0, rel=4 / np.sqrt(band.sum()))
    assert abs(np.mean(x)) < 1e-12


def test_injection_windows_and_scale():
    white, flicker = 2.5e-16, 7e-12
    times, values = ota_noise.injection(3, white, flicker, FIX, np.random.default_rng(2))
    assert np.all(np.diff(times) > 0) and times[0] == 0.0
    assert times[-1] >= FIX.frame_start(4) - ota_noise.STEP_FLICKER
    # white samples every STEP_WHITE inside the windows only; their spread is SCALE times
    # sqrt(white / (2 STEP_WHITE)) about the 1/f series
    fine = np.diff(times) < 1.5 * ota_noise.STEP_WHITE
    inside = np.zeros(times.size, dtype=bool)
    for n in range(4):
        for start, end in ota_noise.WINDOWS:
            inside |= ((times >= FIX.frame_start(n) + start - 1e-12)
                       & (times <= FIX.frame_start(n) + end + 1e-12))
    assert np.all(inside[1:][fine] & inside[:-1][fine])
    coarse = times[~inside]
    slow = np.interp(times[inside], coarse, values[~inside])
    spread = np.std(values[inside] - slow)
    sigma = ota_noise.SCALE * np.sqrt(white / (2 * ota_noise.STEP_WHITE))
    assert spread == pytest.approx(sigma, rel=0.05)
    again = ota_noise.injection(3, white, flicker, FIX, np.random.default_rng(2))
    assert np.array_equal(again[1], values)


def test_injected_density():
    freq = np.array([1.0, 1e3, 1e5, 1 / (2 * ota_noise.STEP_WHITE)])
    fast, slow = ota_noise.injected_density(freq, 2e-16, 7e-12, 1e-2)
    assert fast[1] == pytest.approx(2e-16, rel=1e-6)
    assert fast[3] == pytest.approx(2e-16 * (2 / np.pi) ** 4, rel=1e-9)
    assert slow[0] == 0.0  # below 1/L the run holds no 1/f line
    assert slow[2] == pytest.approx(7e-17, rel=1e-3)


def test_density_fit_recovers_white_and_flicker():
    freq = np.logspace(0, 7, 141)
    white, flicker = ota_noise.density_fit(freq, 2.4e-16 + 6.8e-12 / freq)
    assert (white, flicker) == pytest.approx((2.4e-16, 6.8e-12), rel=1e-6)


def test_pooled_covariance_about_each_runs_mean():
    a = [[1.0, 3.0], [2.0, 4.0, 6.0]]
    assert ota_noise.pooled(a) == pytest.approx(10 / 3, rel=1e-12)
    b = [[3.0, 1.0], [6.0, 4.0, 2.0]]
    assert ota_noise.pooled(a, b) == pytest.approx(-10 / 3, rel=1e-12)
    with pytest.raises(SystemExit):
        ota_noise.pooled([[1.0]])
    with pytest.raises(SystemExit):
        ota_noise.pooled([[1.0, np.nan, 2.0]])


def test_samples_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text("frozen_uv_1 = 10\nread_uv_1 = -5\nfrozen_uv_2 = 12\n"
                                      "read_uv_2 = 7.5e1\n")
    got = ota_noise.samples(str(tmp_path / "run.sp"), 2)
    assert list(got["frozen"]) == [10, 12] and list(got["read"]) == [-5, 75]


@pytest.mark.parametrize("log", ["frozen_uv_1 = 10\nread_uv_1 = -5\nfrozen_uv_2 = 12\n",
                                 "frozen_uv_1 = 10\nread_uv_1 = n/a\nfrozen_uv_2 = 12\nread_uv_2 = 1\n",
                                 ""], ids=["missing_frame", "garbled_value", "empty"])
def test_samples_garbled_fail(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(SystemExit):
        ota_noise.samples(str(tmp_path / "run.sp"), 2)


def test_deck_measures_afresh_in_each_frame():
    text = ota_noise.deck_text(3, "x.pwl", 3.7, "h.lib", "c.spice", FIX)
    loop = text[text.index("repeat 3"):text.index("end\n.endc")]
    for name in ("trel", "tread", "vo", "vs", "vr"):
        assert f"meas tran {name}_$&n " in loop
    assert "unlet tq tr tend frozen dv" in loop
    # each edge search ends at its own frame's end, so a missing edge fails
    assert loop.count("to=$&tend") == 2
    assert "XDUT  vdd 0 vddd in vref_ota ibias" in text
    assert ".include x.pwl" in text
