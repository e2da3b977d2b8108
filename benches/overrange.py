#!/usr/bin/env python3
"""overrange: the overrange deck (benches/overrange.sp) run with the largest gate-source,
gate-drain and drain-source voltage of every hv device added, over the over-range frames
(2 to 5) and, for comparison, over the clean 2% frame (1).

The devices are found by flattening the channel from the deck's top level through the
subcircuits of $SIGNOFF_NETLIST and spice/channel.spice (benches/lib/netlist.py); a kit
sg13_hv_nmos or sg13_hv_pmos instance (ports d g s b) is a device. Prints the deck's own figures, then
stress_vgs_v, stress_vgd_v, stress_vds_v (over-range, worst device), normal_* (frame 1),
and beyond_rail_devices: devices that see more than VDD + 50 mV on any of the three
during over-range, and 50 mV more than in the clean frame. Exits non-zero when ngspice fails or a figure is missing.
"""
import os
import re
import sys
from functools import partial

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import netlist as spice_netlist  # noqa: E402
import command  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "overrange.sp")
HV = ("sg13_hv_nmos", "sg13_hv_pmos")
WINDOWS = {"stress": ("235.5u", "695.5u"), "normal": ("120.5u", "235.5u")}


fail = partial(command.fail, "overrange")
env = partial(command.env, "overrange")


def node(net):
    return "0" if net in ("0", "gnd") else f"v({net})"


def stress(values, devices, vdd):
    """The largest of each voltage over the devices, in each window, as (window, label,
    volts, device), and the devices beyond VDD + 50 mV during over-range by 50 mV more
    than in the clean frame. values holds WINDOW_KIND<k> for device k of devices
    (path, model, terminals); a missing one raises KeyError with its name."""
    worst, beyond = [], set()
    for window in WINDOWS:
        for kind, label in (("gs", "vgs"), ("gd", "vgd"), ("ds", "vds")):
            top, where = -1.0, None
            for k, (path_, model, _) in enumerate(devices):
                key = f"{window}_{kind}{k}"
                for name in (key, f"normal_{kind}{k}"):
                    if name not in values:
                        raise KeyError(name)
                if (window == "stress" and values[key] > vdd + 0.05
                        and values[key] > values[f"normal_{kind}{k}"] + 0.05):
                    beyond.add(path_)
                if values[key] > top:
                    top, where = values[key], f"{path_} ({model})"
            worst.append((window, label, top, where))
    return worst, sorted(beyond)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = env("SIGNOFF_DIR")

    channel = open(os.path.join(ROOT, "spice", "channel.spice"), encoding="utf-8").read()
    deck = open(DECK, encoding="utf-8").read()
    head, _, rest = deck.partition(".control")
    control, _, _ = rest.partition(".endc")
    body = head.split("\n", 1)[1]
    body = body.replace(".include $ROOT/benches/fixture.inc", command.fixture())
    body = body.replace(".include $ROOT/spice/channel.spice", channel)
    if "$ROOT" in body or ".include" in body.lower():
        fail("the overrange deck includes something this script does not inline")

    try:
        cells = spice_netlist.read_subckts(netlist)
        cells.update({k: v for k, v in spice_netlist.parse(channel)[0].items() if k not in cells})
        top = spice_netlist.parse(body)[1]
        found = spice_netlist.expand(cells, top, inner=spice_netlist.ngspice_name)
    except spice_netlist.NetlistError as exc:
        fail(str(exc))
    devices = []
    for path_, model, terms, _ in found:
        if model in HV:
            if len(terms) != 4:
                fail(f"{path_}: {len(terms)} terminals on an hv MOS")
            devices.append((path_, model, terms))
    if not devices:
        fail("no hv device found in the channel")

    nets = sorted({n for _, _, terms in devices for n in terms if n != "0"})
    lines = []
    for k, (_, _, (d, g, s, _)) in enumerate(devices):
        lines.append(f"let gs{k} = abs({node(g)} - {node(s)})")
        lines.append(f"let gd{k} = abs({node(g)} - {node(d)})")
        lines.append(f"let ds{k} = abs({node(d)} - {node(s)})")
        for window, (start, stop) in WINDOWS.items():
            for kind in ("gs", "gd", "ds"):
                lines.append(f"meas tran {window}_{kind}{k} max {kind}{k} from={start} to={stop}")
    control = re.sub(r"(?m)^save (.*)$", lambda m: "save " + m.group(1) + " " +
                     " ".join(f"v({n})" for n in nets), control, count=1)

    text = (f"* overrange with device voltages\n.include {header}\n.include {netlist}\n{body}\n"
            f".control{control}" + "\n".join(lines) + "\n.endc\n.end\n")
    path = os.path.join(workdir, "overrange_stress.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    log = os.path.join(workdir, "overrange_stress.log")
    result = command.ngspice("overrange", path, workdir)

    values = command.figures(result)

    for name in ("clean2_fs_v", "after150_pct", "after1000_pct", "rstlevel_after150_mv",
                 "rstlevel_after1000_mv", "read_after150_pct", "read_after1000_pct",
                 "recovery_clean_us",
                 "recovery_after150_us", "recovery_after1000_us", "from_select_after1000_us",
                 "margin_after1000_us", "sum_max_v", "ctia_out_min_v"):
        if name not in values:
            fail(f"no value for {name}; see {log}")
        print(f"{name} = {values[name]:.6g}")

    try:
        worst, beyond = stress(values, devices, float(env("SIGNOFF_VDD")))
    except KeyError as exc:
        fail(f"no value for {exc.args[0]}; see {log}")
    for window, label, value, where in worst:
        print(f"# {window} {label}: {value:.4g} V at {where}")
        print(f"{window}_{label}_v = {value:.5g}")
    for path_ in beyond:
        print(f"# beyond VDD + 50 mV during over-range: {path_}")
    print(f"hv_devices = {len(devices)}")
    print(f"beyond_rail_devices = {len(beyond)}")


if __name__ == "__main__":
    main()
