#!/usr/bin/env python3
"""stress: the largest |V_GS| and |V_GD| of every MOS of the channel over a clean frame and
an over-range frame (benches/stress.sp), against the kit's ratings (design review LD-2):
3.3 V for the 3.3 V devices and 1.65 V for the 1.2 V ones (SG13G2 Process Specification,
sections HV-NMOS, HV-PMOS, NMOS, PMOS). The devices are found by flattening the channel
from the deck's top level through the subcircuits of $SIGNOFF_NETLIST and
spice/channel.spice; a kit sg13_hv_* or sg13_lv_* MOS instance (d g s b) is a device.

Prints hv_max_v and lv_max_v (the larger of |V_GS| and |V_GD|, worst device of each
kind), each voltage's worst device by name, hv_vds_max_v for the record, and the device
counts. Exits non-zero when ngspice fails, a device kind is missing or a measure fails.
"""
import os
import sys
from functools import partial

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import netlist as spice_netlist  # noqa: E402
import command  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "stress.sp")
KINDS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
WINDOW = ("5.5u", "357.5u")
VOLTAGES = ("gs", "gd", "ds")

fail = partial(command.fail, "stress")
env = partial(command.env, "stress")


def node(net):
    return "0" if net in ("0", "gnd") else f"v({net})"


def worst(values, devices):
    """{(kind, voltage): (volts, 'path (model)')} over devices [(path, model, terminals)],
    from values holding v<voltage><k> for device k; a missing one raises KeyError."""
    found = {}
    for k, (path, model, _) in enumerate(devices):
        kind = KINDS[model]
        for voltage in VOLTAGES:
            volts = values[f"v{voltage}{k}"]
            best = found.get((kind, voltage))
            if best is None or volts > best[0]:
                found[(kind, voltage)] = (volts, f"{path} ({model})")
    return found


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
        fail("the stress deck includes something this script does not inline")

    try:
        cells = spice_netlist.read_subckts(netlist)
        cells.update({k: v for k, v in spice_netlist.parse(channel)[0].items() if k not in cells})
        top = spice_netlist.parse(body)[1]
        found = spice_netlist.expand(cells, top, inner=spice_netlist.ngspice_name)
    except spice_netlist.NetlistError as exc:
        fail(str(exc))
    devices = []
    for path, model, terms, _ in found:
        if model in KINDS:
            if len(terms) != 4:
                fail(f"{path}: {len(terms)} terminals on a MOS")
            devices.append((path, model, terms))
    counts = {kind: sum(KINDS[m] == kind for _, m, _ in devices) for kind in ("hv", "lv")}
    for kind, count in counts.items():
        if count == 0:
            fail(f"no {kind} device found in the channel")

    nets = sorted({n for _, _, terms in devices for n in terms if n != "0"})
    start, stop = WINDOW
    lines = []
    for k, (_, _, (d, g, s, _)) in enumerate(devices):
        for voltage, (a, b) in (("gs", (g, s)), ("gd", (g, d)), ("ds", (d, s))):
            lines.append(f"let {voltage}{k} = abs({node(a)} - {node(b)})")
            lines.append(f"meas tran v{voltage}{k} max {voltage}{k} from={start} to={stop}")
    control = control.replace("save ", "save " + " ".join(f"v({n})" for n in nets) + " ", 1)

    text = (f"* stress with device voltages\n.include {header}\n.include {netlist}\n{body}\n"
            f".control{control}" + "\n".join(lines) + "\n.endc\n.end\n")
    path = os.path.join(workdir, "stress_devices.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    log = path[:-3] + ".log"
    result = command.ngspice("stress", path, workdir)
    if "failed!" in result:
        fail(f"a measure failed; see {log}")
    values = command.figures(result)

    for name in ("ctia_out_min_v", "sum_max_v"):
        if name not in values:
            fail(f"no value for {name}; see {log}")
        print(f"{name} = {values[name]:.5g}")
    try:
        table = worst(values, devices)
    except KeyError as exc:
        fail(f"no value for {exc.args[0]}; see {log}")
    for (kind, voltage), (volts, where) in sorted(table.items()):
        print(f"# {kind} v{voltage}: {volts:.4g} V at {where}")
    for kind in ("hv", "lv"):
        print(f"{kind}_max_v = {max(table[(kind, 'gs')][0], table[(kind, 'gd')][0]):.5g}")
        print(f"{kind}_devices = {counts[kind]}")
    print(f"hv_vds_max_v = {table[('hv', 'ds')][0]:.5g}")


if __name__ == "__main__":
    main()
