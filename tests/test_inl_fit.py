import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "inl_bow.sp")
LEVELS = np.array([0.6, 0.02, 1.0, 0.2, 0.8, 0.4])


def run_fit(tmp_path, offset, slope, bow, edit=None):
    """The two figures that the deck printed (None where missing) and ngspice's output."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    text = open(CASE, encoding="utf-8").read()
    for name, value in (("ROOT", ROOT), ("OFFSET", repr(offset)), ("SLOPE", repr(slope)),
                        ("BOW", repr(bow))):
        text = text.replace(f"${name}", value)
    if edit:
        text = edit(text)
    deck = tmp_path / "inl_bow.sp"
    deck.write_text(text)
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, check=False, timeout=60)
    log = out.stdout + out.stderr
    figures = []
    for loop in (0, 1):
        match = re.search(rf"(?m)^inl_pct_{loop} = ([-+0-9.eE]+)\s*$", log)
        figures.append(float(match.group(1)) if match else None)
    return figures, log


def known_inl(offset, slope, bow):
    """Largest residual of numpy's own least-squares line over min(1.5 V, its slope), %."""
    y = offset + slope * LEVELS + bow * LEVELS * (1 - LEVELS)
    a = np.vstack([np.ones_like(LEVELS), LEVELS]).T
    (intercept, fitted), *_ = np.linalg.lstsq(a, y, rcond=None)
    residual = y - (intercept + fitted * LEVELS)
    return np.max(np.abs(residual)) / min(1.5, fitted) * 100


def test_known_bow_below_the_clamp(tmp_path):
    # swing 1.2 V < 1.5 V: the span is the fitted swing
    figures, log = run_fit(tmp_path, 0.01, 1.2, 0.01)
    expected = known_inl(0.01, 1.2, 0.01)
    assert figures == [pytest.approx(expected, rel=1e-4)] * 2, log
    # 1.5 V in place of the fitted swing would read 20% less
    assert abs(figures[0] / (expected * 1.2 / 1.5) - 1) > 0.1


def test_known_bow_above_the_clamp(tmp_path):
    # swing 1.8 V > 1.5 V: the span is 1.5 V
    figures, log = run_fit(tmp_path, -0.02, 1.8, -0.012)
    expected = known_inl(-0.02, 1.8, -0.012)
    assert figures == [pytest.approx(expected, rel=1e-4)] * 2, log
    # the fitted swing in place of 1.5 V would read 17% less
    assert abs(figures[0] / (expected * 1.5 / 1.8) - 1) > 0.1


def test_closed_form_of_the_bow():
    # x(1-x) on the six levels: its least-squares line has a slope of -0.017844 and leaves
    # a largest residual of 0.127737, at x = 1.0; offset and slope add nothing to it
    x = LEVELS
    u = x * (1 - x)
    slope = np.sum((x - x.mean()) * (u - u.mean())) / np.sum((x - x.mean()) ** 2)
    residual = u - (u.mean() + slope * (x - x.mean()))
    assert slope == pytest.approx(-0.017844, rel=1e-4)
    assert np.max(np.abs(residual)) == pytest.approx(0.127737, rel=1e-5)
    assert np.argmax(np.abs(residual)) == 2
    expected = 0.01 * 0.127737 / (1.4 - 0.01 * 0.017844) * 100
    assert known_inl(0.3, 1.4, 0.01) == pytest.approx(expected, rel=1e-5)


def test_straight_line_has_no_inl(tmp_path):
    figures, log = run_fit(tmp_path, 0.005, 1.5, 0.0)
    assert figures[0] is not None and abs(figures[0]) < 1e-9, log


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("let y = ", "let y = vector(5)\nlet unused = "),
    lambda text: re.sub(r"(?m)^let y = .*$", "", text),
    lambda text: text.replace("let x[5] = 0.4", "let x[5] = 0.4\nlet x = vector(2)"),
], ids=["y_short", "y_missing", "x_short"])
def test_garbled_input_prints_no_figure(tmp_path, edit):
    figures, log = run_fit(tmp_path, 0.01, 1.2, 0.01, edit)
    assert figures == [None, None], log
    assert "inl_fit: error" in log


def test_garbled_second_range_leaves_no_stale_figure(tmp_path):
    def edit(text):
        return text.replace('echo "inl_pct_$&r = $&inl_pct"',
                            'echo "inl_pct_$&r = $&inl_pct"\n  let y = vector(3)')
    figures, log = run_fit(tmp_path, 0.01, 1.2, 0.01, edit)
    assert figures == [pytest.approx(known_inl(0.01, 1.2, 0.01), rel=1e-4), None], log


def test_falling_swing_prints_no_figure(tmp_path):
    # a negative figure would meet a lone max
    figures, log = run_fit(tmp_path, 1.0, -1.2, 0.01)
    assert figures == [None, None], log
