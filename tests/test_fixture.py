import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fixture  # noqa: E402

TEXT = open(fixture.PATH, encoding="utf-8").read()


def test_the_fixture_reads_as_the_channel_decks_use_it():
    f = fixture.load()
    assert (f.t_clock, f.t_frame, f.t_start) == pytest.approx((1e-6, 115e-6, 5.5e-6), rel=1e-12)
    assert (f.r_ref, f.c_ref) == pytest.approx((1e3, 100e-12), rel=1e-12)
    assert (f.i_dark, f.t_dark, f.doubling) == pytest.approx((20e-12, 85.0, 10.0), rel=1e-12)
    assert f.frame_start(2) == pytest.approx(5.5e-6 + 230e-6, rel=1e-12)


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("100p", 1e-10), ("2.5meg", 2.5e6),
                                         ("1e-3", 1e-3), ("5.5U", 5.5e-6), ("20", 20.0)])
def test_spice_numbers(text, value):
    assert fixture.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    ("RREF  vref_src vref 1k", ""),                                    # missing
    ("CREF  vref 0 100p", "CREF  vref 0 100p\nCREF  vref 0 100p"),     # doubled
    ("RREF  vref_src vref 1k", "RREF  vref_src vref 1kx"),             # not a number
    ("RREF  vref_src vref 1k", "RREF  vref_src vref 0"),               # not positive
    ("*20p*pwr(2, (temper-85)/10)", "*20p*exp((temper-85)/14)"),       # another law
    (".param tclk=1u tframe=115u t0=5.5u", ".param tclk=1u t0=5.5u"),  # a value missing
], ids=["missing", "doubled", "not_a_number", "zero", "other_law", "timing"])
def test_garbled_fixture_fails(old, new):
    assert old in TEXT
    with pytest.raises(fixture.FixtureError):
        fixture.parse(TEXT.replace(old, new, 1))
