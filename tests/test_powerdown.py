import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches")]
import devices  # noqa: E402
import powerdown  # noqa: E402


def point(vdd=3.6, **nets):
    base = {"vdd": vdd, "in": 1.5, "xdut.ctia_out": 1.5, "xdut.hold": 1.5, "out": 1.5}
    base.update(nets)
    return base


def test_rail_distance_is_the_nearest_rail_over_points_in_either_order():
    points = [point(**{"xdut.hold": 0.2}), point(out=3.1)]
    assert powerdown.rail_distance(points) == pytest.approx(0.2)
    assert powerdown.rail_distance(points[::-1]) == pytest.approx(0.2)


def test_rail_distance_goes_negative_for_a_forward_junction():
    # SUM 0.4 V over VDD: its junction to a VDD well is forward-biased
    assert powerdown.rail_distance([point(**{"in": 4.0})]) == pytest.approx(-0.4)
    assert powerdown.rail_distance([point(out=-0.1)]) == pytest.approx(-0.1)


def test_shunt_shift_names_the_net_that_moved_most():
    first = [{"a": 1.0, "b": 2.0}, {"a": 1.0, "b": 2.0}]
    second = [{"a": 1.01, "b": 2.0}, {"a": 1.0, "b": 1.95}]
    volts, net = powerdown.shunt_shift(first, second)
    assert (round(volts, 6), net) == (0.05, "b")
    assert powerdown.shunt_shift(second, first)[1] == "b"


def test_device_values_take_the_worst_point():
    found = [("x1", "sg13_hv_nmos", ("d", "g", "s", "b"), {"l": "1u"})]
    points = [{"d": 3.0, "g": 0.0, "s": 0.0, "0": 0.0}, {"d": 1.0, "g": 2.5, "s": 0.0, "0": 0.0}]
    values = powerdown.device_values(found, points)
    assert values == {"vgs0": 2.5, "vgd0": 3.0, "vds0": 3.0}
    assert powerdown.device_values(found, points[::-1]) == values
    table = devices.worst(values, found)
    assert table[("hv", "gd")] == (3.0, "x1 (sg13_hv_nmos)")


def test_a_missing_node_fails():
    with pytest.raises(KeyError, match="n1_i0_on"):
        powerdown.voltages({"n0_i0_on": 1.0}, ["a", "b"], "i0_on")
