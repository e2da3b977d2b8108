import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib")]
import devices  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "channel_short_device.spice")
TOP = "XDUT vdd 0 vddd in vref ibias out rst sh sel1 sel10 channel\n"


def channel_devices():
    channel = open(os.path.join(ROOT, "spice", "channel.spice"), encoding="utf-8").read()
    return devices.channel(CASE, channel + TOP)


def test_short_devices_named_in_either_unit():
    short = devices.too_short(channel_devices())
    assert ("xdut.xsh.xn", "sg13_hv_nmos", 0.45) in short
    # an extracted netlist gives lengths in um
    assert ("xdut.xctia.x1", "sg13_hv_nmos", 0.5) in short
    assert len(short) == 2


def test_rated_lengths_pass():
    found = [(p, m, t, k) for p, m, t, k in channel_devices()
             if p not in ("xdut.xsh.xn", "xdut.xctia.x1")]
    assert devices.too_short(found) == []


def test_a_pmos_at_its_own_length_passes_where_an_nmos_would_not():
    nmos = [("a", "sg13_hv_nmos", ("d", "g", "s", "b"), {"l": "0.5u"})]
    pmos = [("b", "sg13_hv_pmos", ("d", "g", "s", "b"), {"l": "0.5u"})]
    assert devices.too_short(nmos) == [("a", "sg13_hv_nmos", 0.5)]
    assert devices.too_short(pmos) == []


def test_missing_length_fails():
    with pytest.raises(devices.DeviceError, match="no length"):
        devices.too_short([("a", "sg13_hv_nmos", ("d", "g", "s", "b"), {"w": "1u"})])


def test_a_channel_that_is_not_found_fails():
    with pytest.raises(devices.DeviceError, match="no hv device"):
        devices.channel(CASE, TOP.replace("channel", "nochannel"))


def test_stress_names_short_devices_before_it_simulates(tmp_path):
    header = tmp_path / "header" / "header.spice"
    header.parent.mkdir()
    header.write_text("* tt\n")
    tmp_path = tmp_path / "run"
    tmp_path.mkdir()
    env = dict(os.environ, SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=CASE, SIGNOFF_DIR=str(tmp_path))
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stress.py")], env=env,
                         capture_output=True, text=True, check=False)
    assert out.returncode == 0
    assert "xdut.xsh.xn (sg13_hv_nmos, L = 0.45 um)" in out.stdout
    assert "hv_short_devices = 2" in out.stdout
    # no rating figure, so the row stress gets no value and fails
    assert "hv_max_v" not in out.stdout
    assert not any(tmp_path.iterdir())
