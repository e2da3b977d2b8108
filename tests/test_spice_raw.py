import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
from spice_raw import RawError, read_raw  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "raw_divider.sp")


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder = tmp_path_factory.mktemp("raw")
    out = subprocess.run(["ngspice", "-b", CASE], cwd=folder, capture_output=True, text=True,
                         check=False, timeout=60)
    assert out.returncode == 0, out.stdout + out.stderr
    return folder


def test_divider_sweep(raws):
    (plot,) = read_raw(raws / "divider.raw")
    vectors = plot["vectors"]
    assert plot["name"] == "DC transfer characteristic"
    assert np.allclose(vectors["v(in)"], np.arange(0, 3.01, 0.5))
    assert np.allclose(vectors["v(mid)"], vectors["v(in)"] / 3, rtol=1e-12, atol=1e-15)
    # the source delivers the current: negative into its plus node, V/3k
    assert np.allclose(vectors["i(vin)"], -vectors["v(in)"] / 3e3, rtol=1e-12, atol=1e-18)


def test_lowpass_is_complex_with_its_pole(raws):
    (plot,) = read_raw(raws / "lowpass.raw")
    freq = np.real(plot["vectors"]["frequency"])
    gain = plot["vectors"]["v(lp)"]
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert len(freq) == 7
    assert np.allclose(gain, expected, rtol=1e-9)
    # the phase lags, not leads
    assert np.all(np.imag(gain) < 0)


def test_binary_file_fails(raws):
    with pytest.raises(RawError):
        read_raw(raws / "divider_binary.raw")


def cut(raws, tmp_path, name, how):
    text = (raws / name).read_text()
    bad = tmp_path / "cut.raw"
    bad.write_text(how(text))
    return bad


@pytest.mark.parametrize("how", [
    lambda text: text[:len(text) // 2],
    lambda text: text[:text.rindex("\n", 0, len(text) - 2) + 1],
    lambda text: text[:-20],
    lambda text: text[:text.index("Variables:")],
    lambda text: text[:text.index("Values:")],
    lambda text: text[text.index("Values:"):],
    lambda text: text.replace("No. Points: 7", "No. Points: 8"),
    lambda text: text.replace("No. Variables: 4\n", ""),
    lambda text: text.replace("5.000000000000000e-01", "5.0000000000x0000e-01", 1),
    lambda text: "",
], ids=["mid_line", "last_point_short", "last_number_cut", "in_header", "in_variables",
        "no_header", "point_missing", "count_missing", "garbled_number", "empty"])
def test_truncated_or_garbled_divider_fails(raws, tmp_path, how):
    with pytest.raises(RawError):
        read_raw(cut(raws, tmp_path, "divider.raw", how))


@pytest.mark.parametrize("how", [
    lambda text: text[:-30],
    lambda text: text.replace("Flags: complex", "Flags: real"),
], ids=["last_number", "complex_in_real"])
def test_truncated_or_garbled_lowpass_fails(raws, tmp_path, how):
    with pytest.raises(RawError):
        read_raw(cut(raws, tmp_path, "lowpass.raw", how))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "missing.raw")
