import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches")]
import command  # noqa: E402
import overrange  # noqa: E402

KINDS = ("gs", "gd", "ds")


def voltages(table):
    """values as ngspice's measures name them, from {device index: {window_kind: volts}}."""
    return {f"{name}{index}": volts
            for index, figures in table.items() for name, volts in figures.items()}


def case():
    devices = [("xdut.xa.xm1", "sg13_hv_nmos", ["d", "g", "s", "b"]),
               ("xdut.xb.xm2", "sg13_hv_pmos", ["d", "g", "s", "b"])]
    table = {index: {f"{window}_{kind}": 1.0 for window in ("stress", "normal") for kind in KINDS}
             for index in (0, 1)}
    # device 1: gate-source 3.5 V in over-range, 3.0 V in the clean frame (beyond VDD)
    table[1].update(stress_gs=3.5, normal_gs=3.0)
    # device 0: drain-source 3.6 V in over-range, but 3.58 V already in the clean frame
    table[0].update(stress_ds=3.6, normal_ds=3.58, stress_gd=2.0, normal_gd=0.5)
    table[1].update(stress_gd=1.5)
    return devices, table


def picked(devices, table):
    worst, beyond = overrange.stress(voltages(table), devices, 3.3)
    return {(window, label): (volts, where) for window, label, volts, where in worst}, beyond


def test_worst_device_and_beyond_rail_in_either_order():
    devices, table = case()
    forward = picked(devices, table)
    backward = picked(devices[::-1], {0: table[1], 1: table[0]})
    assert forward == backward
    worst, beyond = forward
    assert worst[("stress", "vgs")] == (3.5, "xdut.xb.xm2 (sg13_hv_pmos)")
    assert worst[("stress", "vgd")] == (2.0, "xdut.xa.xm1 (sg13_hv_nmos)")
    assert worst[("stress", "vds")] == (3.6, "xdut.xa.xm1 (sg13_hv_nmos)")
    assert worst[("normal", "vds")] == (3.58, "xdut.xa.xm1 (sg13_hv_nmos)")
    # above VDD + 50 mV counts only where the clean frame stayed 50 mV lower
    assert beyond == ["xdut.xb.xm2"]


def test_missing_measure_fails():
    devices, table = case()
    del table[1]["normal_gd"]
    with pytest.raises(KeyError, match="normal_gd1"):
        overrange.stress(voltages(table), devices, 3.3)


def test_figures_read_and_garbled_left_out():
    text = ("stress_gs0           =  3.500000e+00 at=  1.2e-04\n"
            "clean2_fs_v = 2.99e-02\n"
            "stress_gs1 = 1.2.3\n"
            "Error: no such vector\n")
    values = command.figures(text)
    assert values == {"stress_gs0": 3.5, "clean2_fs_v": 2.99e-2}
    devices, table = case()
    measured = voltages(table)
    measured.pop("stress_gs1")
    measured.update({k: v for k, v in values.items() if k != "clean2_fs_v"})
    with pytest.raises(KeyError, match="stress_gs1"):
        overrange.stress(measured, devices, 3.3)
