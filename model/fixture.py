"""The channel decks' fixture (benches/fixture.inc) as numbers: the frame timing, the VREF
source's resistance and capacitance, and the photodiode's dark current, so that the model
and the command benches take them from the fixture the transistor decks run on (design
review LD-8). A line that is missing, doubled or not in the form below fails."""
import os
import re
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "benches", "fixture.inc")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[fpnumkgt])?"
LINES = {
    "timing": rf"^\.param\s+tclk=({NUMBER})\s+tframe=({NUMBER})\s+t0=({NUMBER})\s*$",
    "r_ref": rf"^RREF\s+vref_src\s+vref\s+({NUMBER})\s*$",
    "c_ref": rf"^CREF\s+vref\s+0\s+({NUMBER})\s*$",
    "dark": rf"^BDARK\s+vdd\s+in\s+I\s*=\s*\{{dark\}}\*({NUMBER})\*pwr\(2,\s*\(temper-({NUMBER})\)/({NUMBER})\)\s*$",
}


class FixtureError(ValueError):
    """A fixture whose values cannot be read."""


@dataclass(frozen=True)
class Fixture:
    t_clock: float      # clock period (s)
    t_frame: float      # frame period (s)
    t_start: float      # start of frame 0 (s): frame n starts at t_start + n t_frame
    r_ref: float        # VREF source resistance (Ohm)
    c_ref: float        # VREF decoupling capacitance (F)
    i_dark: float       # photodiode dark current at the reference temperature (A)
    t_dark: float       # that reference temperature (C)
    doubling: float     # the temperature step that doubles the dark current (C)

    def frame_start(self, n):
        return self.t_start + n * self.t_frame


def number(text):
    """A SPICE number with its scale suffix."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not m:
        raise FixtureError(f"{text!r} is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def parse(text):
    """The Fixture of a fixture's text."""
    found = {}
    for name, pattern in LINES.items():
        matches = re.findall(pattern, text, flags=re.M | re.I)
        if len(matches) != 1:
            raise FixtureError(f"{len(matches)} lines of the form {pattern!r}, not one")
        found[name] = [number(v) for v in (matches[0] if isinstance(matches[0], tuple)
                                           else (matches[0],))]
    t_clock, t_frame, t_start = found["timing"]
    i_dark, t_dark, doubling = found["dark"]
    fixture = Fixture(t_clock, t_frame, t_start, found["r_ref"][0], found["c_ref"][0],
                      i_dark, t_dark, doubling)
    for name in ("t_clock", "t_frame", "t_start", "r_ref", "c_ref", "i_dark", "doubling"):
        if not getattr(fixture, name) > 0:
            raise FixtureError(f"{name} = {getattr(fixture, name)} is not positive")
    return fixture


def load(path=PATH):
    with open(path, encoding="utf-8") as handle:
        return parse(handle.read())
