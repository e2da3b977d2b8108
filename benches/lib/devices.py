"""The channel's MOS devices against the kit's ratings (SG13G2 Process Specification,
sections 2.1, 2.4 and 2.5): |V_GS| at most 3.3 V for the 3.3 V devices, stated for HV-NMOS
at L >= 0.6 um and HV-PMOS at L >= 0.5 um, and 1.65 V for the 1.2 V devices. The devices
are found by flattening a deck's top level through the subcircuits of the netlist that
signoff simulates and spice/channel.spice; a kit sg13_hv_* or sg13_lv_* instance (d g s b)
is a device."""
import os

import netlist as spice_netlist

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KINDS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
RATING_V = {"hv": 3.3, "lv": 1.65}
# the shortest device the 3.3 V rating is stated for, in metres
RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
VOLTAGES = ("gs", "gd", "ds")


class DeviceError(ValueError):
    """The devices cannot be found or are not what the rating is stated for."""


def node(net):
    return "0" if net in ("0", "gnd") else f"v({net})"


def channel(netlist, body):
    """[(path, model, (d, g, s, b), parameters)] of every kit MOS below the top-level
    instances of body (a deck with its includes inlined), through the subcircuits of the
    netlist file and spice/channel.spice."""
    text = open(os.path.join(ROOT, "spice", "channel.spice"), encoding="utf-8").read()
    try:
        cells = spice_netlist.read_subckts(netlist)
        cells.update({k: v for k, v in spice_netlist.parse(text)[0].items() if k not in cells})
        own, top = spice_netlist.parse(body)
        cells.update({k: v for k, v in own.items() if k not in cells})
        found = spice_netlist.expand(cells, top, inner=spice_netlist.ngspice_name)
    except spice_netlist.NetlistError as exc:
        raise DeviceError(str(exc)) from exc
    devices = []
    for path, model, terms, params in found:
        if model in KINDS:
            if len(terms) != 4:
                raise DeviceError(f"{path}: {len(terms)} terminals on a MOS")
            devices.append((path, model, tuple(terms), params))
    for kind in ("hv", "lv"):
        if not any(KINDS[m] == kind for _, m, _, _ in devices):
            raise DeviceError(f"no {kind} device found in the channel")
    return devices


def length(params):
    """A device's drawn length in metres; an extracted netlist may give it in um."""
    if "l" not in params:
        raise DeviceError("a MOS with no length")
    metres = spice_netlist.value(params["l"])
    return metres * 1e-6 if metres > 1e-3 else metres


def too_short(devices):
    """[(path, model, length in um)] of the hv devices shorter than their rating's length."""
    short = []
    for path, model, _, params in devices:
        if model in RATED_LENGTH:
            try:
                metres = length(params)
            except (DeviceError, spice_netlist.NetlistError) as exc:
                raise DeviceError(f"{path}: {exc}") from exc
            if metres < RATED_LENGTH[model] * (1 - 1e-6):
                short.append((path, model, round(metres * 1e6, 4)))
    return short


def rated(header, netlist, body):
    """The devices of channel(netlist, body), or None when an hv device is shorter than
    the length its rating is stated for: then each is named and hv_short_devices, a
    figure that a row holds at 0, is printed in place of a simulation, under the corner
    named by the header's first line (so the figure is the corner's)."""
    devices = channel(netlist, body)
    short = too_short(devices)
    if short:
        with open(header, encoding="utf-8") as handle:
            print(f"# {handle.readline().strip()}")
    for path, model, um in short:
        print(f"# shorter than the length the kit states the 3.3 V rating for: {path} "
              f"({model}, L = {um} um)")
    print(f"hv_short_devices = {len(short)}")
    return None if short else devices


def worst(values, devices):
    """{(kind, voltage): (volts, 'path (model)')} over devices, from values holding
    v<voltage><k> for device k; a missing one raises KeyError."""
    found = {}
    for k, (path, model, *_) in enumerate(devices):
        kind = KINDS[model]
        for voltage in VOLTAGES:
            volts = values[f"v{voltage}{k}"]
            best = found.get((kind, voltage))
            if best is None or volts > best[0]:
                found[(kind, voltage)] = (volts, f"{path} ({model})")
    return found


def print_worst(table):
    """The worst device of each kind and voltage, then hv_max_v and lv_max_v (the larger of
    |V_GS| and |V_GD|) as figures."""
    for (kind, voltage), (volts, where) in sorted(table.items()):
        print(f"# {kind} v{voltage}: {volts:.4g} V at {where}")
    for kind in ("hv", "lv"):
        print(f"{kind}_max_v = {max(table[(kind, 'gs')][0], table[(kind, 'gd')][0]):.5g}")
    print(f"hv_vds_max_v = {table[('hv', 'ds')][0]:.5g}")
