import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches")]
import netlist  # noqa: E402
import noise  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "core_two_level.spice")


def core():
    return netlist.flatten(netlist.read_subckts(CASE), "ctia")


def test_flatten_names_inner_nets_and_paths():
    devices = {path: (model, nets) for path, model, nets, _ in core()}
    assert devices["xa.xm1"] == ("sg13_hv_nmos", ["ota_o", "sum", "xa_tail", "vss"])
    assert devices["xr.xp"][1] == ["sum", "rst_b", "ctia_out", "vdd"]
    assert devices["c3"] == ("c", ["t10", "sum"])


def test_mos_width_counts_m_and_continuation():
    widths = {path: width for path, *_, width in netlist.mos(core())}
    assert widths["xa.xm1"] == pytest.approx(4e-6)
    assert widths["xa.xm2"] == pytest.approx(3e-6)


def test_value_scales():
    assert netlist.value("250a") == pytest.approx(2.5e-16)
    assert netlist.value("1meg") == pytest.approx(1e6)
    assert netlist.value("0.4u") == pytest.approx(4e-7)
    with pytest.raises(netlist.NetlistError):
        netlist.value("1x2")


def test_capacitance_between_sets_in_either_order():
    devices = core()
    forward = netlist.capacitance(devices, {"sum", "t1"}, {"ctia_out", "t10"})
    backward = netlist.capacitance(devices, {"ctia_out", "t10"}, {"sum", "t1"})
    assert forward == pytest.approx(1.75e-15)
    assert backward == pytest.approx(forward)


def test_core_blocks_by_terminals():
    blocks, widths = noise.core_blocks(CASE)
    assert sorted(blocks["reset"]) == ["xpd", "xr.xn", "xr.xp"]
    assert sorted(blocks["ota"]) == ["xa.xm1", "xa.xm2"]
    assert widths["ota"] == pytest.approx(7e-6)
    assert widths["reset"] == pytest.approx(2.4e-6)


def test_missing_cell_and_port_count_fail(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read_subckts(CASE), "nothere")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt a X Y\nXM1 X Y sg13_hv_nmos w=1u\n.ends a\n"
                   ".subckt top P\nXA P a\n.ends top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read_subckts(str(bad)), "top")
    with pytest.raises(netlist.NetlistError):
        netlist.read_subckts(str(tmp_path / "missing.spice"))


def strays(path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(path))
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "strays.py")],
                         env=env, capture_output=True, text=True, check=False)
    return out.returncode, dict(line.split(" = ") for line in out.stdout.splitlines())


def test_strays_known_answer():
    code, figures = strays(CASE)
    assert code == 0
    assert float(figures["stray_c1_ff"]) == pytest.approx(1.75)
    # rst couples 0.4 fF to SUM and 0.05 fF to T1, rst_b 0.1 fF to SUM
    assert float(figures["rst_imbalance_ff"]) == pytest.approx(0.35)


def test_strays_imbalance_either_gate_larger(tmp_path):
    swapped = tmp_path / "swapped.spice"
    text = open(CASE, encoding="utf-8").read()
    swapped.write_text(text.replace("C4 rst SUM 0.4f", "C4 rst SUM 0.1f")
                       .replace("C5 SUM rst_b 0.1f", "C5 SUM rst_b 0.55f"))
    code, figures = strays(swapped)
    assert code == 0
    assert float(figures["rst_imbalance_ff"]) == pytest.approx(0.4)


def test_strays_without_netlist_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "strays.py")],
                         env=env, capture_output=True, text=True, check=False)
    assert out.returncode != 0
