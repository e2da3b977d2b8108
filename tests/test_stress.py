import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches")]
import command  # noqa: E402
import stress  # noqa: E402


def case():
    devices = [("xdut.xa.xm1", "sg13_hv_nmos", ["d", "g", "s", "b"]),
               ("xdut.xb.xp2", "sg13_hv_pmos", ["d", "g", "s", "b"]),
               ("xdut.xc.xn", "sg13_lv_nmos", ["d", "g", "s", "b"])]
    table = [{"gs": 1.0, "gd": 2.0, "ds": 3.6},
             {"gs": 3.5, "gd": 1.5, "ds": 1.0},
             {"gs": 1.3, "gd": 1.7, "ds": 0.2}]
    return devices, table


def values(table):
    return {f"v{voltage}{k}": volts for k, row in enumerate(table) for voltage, volts in row.items()}


def test_worst_device_in_either_order():
    devices, table = case()
    forward = stress.worst(values(table), devices)
    backward = stress.worst(values(table[::-1]), devices[::-1])
    assert forward == backward
    assert forward[("hv", "gs")] == (3.5, "xdut.xb.xp2 (sg13_hv_pmos)")
    assert forward[("hv", "gd")] == (2.0, "xdut.xa.xm1 (sg13_hv_nmos)")
    assert forward[("hv", "ds")] == (3.6, "xdut.xa.xm1 (sg13_hv_nmos)")
    # an lv device is held apart from the hv ones, against its own rating
    assert forward[("lv", "gd")] == (1.7, "xdut.xc.xn (sg13_lv_nmos)")


def test_missing_measure_fails():
    devices, table = case()
    measured = values(table)
    del measured["vgd1"]
    with pytest.raises(KeyError, match="vgd1"):
        stress.worst(measured, devices)


def test_garbled_figure_is_left_out_and_then_missing():
    text = ("vgs0                =  3.500000e+00 at=  1.2e-04\n"
            "vgs1 = 1.2.3\n")
    measured = command.figures(text)
    assert measured == {"vgs0": 3.5}
    with pytest.raises(KeyError):
        stress.worst(measured, case()[0])
