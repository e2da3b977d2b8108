import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches")]
import command  # noqa: E402
import vref_noise  # noqa: E402


def test_sigma_gives_the_source_density():
    # a PWL of independent samples sigma, STEP apart, has the one-sided density
    # 2 sigma^2 STEP at low frequencies: 4kTR of 1 kOhm at 300 K, times SCALE^2
    sigma = vref_noise.sigma_v(300.0)
    density = 2 * sigma ** 2 * vref_noise.STEP / vref_noise.SCALE ** 2
    assert density == pytest.approx(4 * 1.380649e-23 * 300.0 * 1e3, rel=1e-12)
    assert sigma == pytest.approx(100 * np.sqrt(1.6567788e-17 / 40e-9), rel=1e-6)


def test_injection_is_windowed_seeded_noise():
    sigma = 1e-3
    points = vref_noise.injection(40, sigma, np.random.default_rng(7))
    times = np.array([t for t, _ in points])
    current = np.array([i for _, i in points])
    assert np.all(np.diff(times) > 0)
    assert points[0] == (0.0, 0.0)
    # every point after the first lies in a window, 2..9 us or 100..107 us into its frame
    frame = np.floor((times[1:] - vref_noise.T0) / vref_noise.T_FRAME)
    offset = times[1:] - vref_noise.T0 - frame * vref_noise.T_FRAME
    assert np.all(((offset > 2e-6 - 1e-12) & (offset < 9e-6 + 1e-12))
                  | ((offset > 100e-6 - 1e-12) & (offset < 107e-6 + 1e-12)))
    # windows are STEP apart inside, both ends at zero, two a frame for frames 0..40
    breaks = np.flatnonzero(np.diff(times[1:]) > 1.5 * vref_noise.STEP)
    first = np.r_[0, breaks + 1] + 1
    last = np.r_[breaks, len(times) - 2] + 1
    assert len(first) == 2 * 41
    assert np.all(current[first] == 0) and np.all(current[last] == 0)
    inside = np.ones(len(points), dtype=bool)
    inside[[0, *first, *last]] = False
    samples = current[inside] * vref_noise.R_SOURCE
    assert np.all(samples != 0)
    assert np.std(samples) == pytest.approx(sigma, rel=0.03)
    assert abs(np.mean(samples)) < 4 * sigma / np.sqrt(samples.size)
    again = vref_noise.injection(40, sigma, np.random.default_rng(7))
    other = vref_noise.injection(40, sigma, np.random.default_rng(8))
    assert again == points and other != points


def test_pooled_rms_of_runs_about_their_own_means():
    # deviations -1, 1 and -2, 0, 2: 10 over 5 samples less 2 means
    assert vref_noise.pooled_rms([[1, 3], [2, 4, 6]]) == pytest.approx(np.sqrt(10 / 3), rel=1e-12)
    assert vref_noise.pooled_rms([[2, 4, 6], [3, 1]]) == pytest.approx(np.sqrt(10 / 3), rel=1e-12)
    assert vref_noise.pooled_rms([[5, 7, 9]]) == pytest.approx(np.std([5, 7, 9], ddof=1), rel=1e-12)


@pytest.mark.parametrize("chunks", [[], [[1.0]], [[1.0, np.nan, 2.0]], [[1.0, 2.0], []]],
                         ids=["none", "one_sample", "nan", "empty_run"])
def test_pooled_rms_garbled_fails(chunks):
    with pytest.raises(SystemExit):
        vref_noise.pooled_rms(chunks)


def test_reads_from_a_log(tmp_path):
    deck = tmp_path / "run.sp"
    (tmp_path / "run.log").write_text("read_uv_1 = 10\nread_uv_2 = 20\nread_uv_3 = 6e1\n")
    assert vref_noise.reads(str(deck), 3) == pytest.approx([-20, -10, 30])


@pytest.mark.parametrize("log", ["read_uv_1 = 10\nread_uv_3 = 60\n",
                                 "read_uv_1 = 10\nread_uv_2 = n/a\nread_uv_3 = 60\n",
                                 ""], ids=["missing_frame", "garbled_value", "empty"])
def test_reads_garbled_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(SystemExit):
        vref_noise.reads(str(tmp_path / "run.sp"), 3)


def frames_deck(tmp_path, circuit):
    """The transient deck's frame loop over 3 frames, run on READ and OUT of circuit."""
    path = vref_noise.prepare(str(tmp_path), "frames", 3, 0.0, 1, "header", "netlist")
    text = open(path, encoding="utf-8").read()
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"* frames\n.include {os.path.join(ROOT, 'tests', 'cases', circuit)}\n"
                     + text[text.index(".control"):])
    return path


def test_the_frame_loop_reads_each_frame(tmp_path):
    path = frames_deck(tmp_path, "read_frames.inc")
    command.ngspice("vref_noise", path, str(tmp_path))
    # OUT at READ, 1 V/ms from 2.3 V: 220.5, 335.5 and 450.5 us, about their mean
    assert vref_noise.reads(path, 3) == pytest.approx([-115e3, 0, 115e3], abs=200)


def test_the_frame_loop_fails_on_a_missing_read(tmp_path, capsys):
    path = frames_deck(tmp_path, "read_frames_missing.inc")
    with pytest.raises(SystemExit):
        command.ngspice("vref_noise", path, str(tmp_path))
    assert "the measure tread_2, vread_2 found nothing" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        vref_noise.reads(path, 3)
