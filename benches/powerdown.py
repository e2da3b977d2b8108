#!/usr/bin/env python3
"""powerdown: the channel powered down (IBIAS absent, RST_N low, VREF kept) at DC
operating points (benches/powerdown.sp): photocurrent 0 and 1 uA, VDDD on and off, with
the fixture's shunt at 1e15 Ohm and again at 1e17 Ohm (architecture, "Power-down: IBIAS
absent"; design review LF-1, PD-1 to PD-3). The fourth point (1 uA, VDDD off) comes from a
second deck that starts at the third's solution (benches/powerdown.sp says why). An
operating point that ngspice reaches only by its transient fallback fails the bench: it
need not be the state that lasts.

Prints hv_max_v and lv_max_v (the largest |V_GS| or |V_GD| of any device of each kind over
the four points, against the kit's 3.3 V and 1.65 V; rows stress_powerdown and
stress_powerdown_lv), the worst device of each voltage by name, rail_distance_v (the least
that SUM, CTIA_OUT, HOLD or OUT lies inside VSS and VDD; negative, a junction there is
forward-biased), vdrv_max_v and vdrv_min_v (the driver rail without bias), idd_ua and
iddd_ua (the largest DC current from VDD beside the photocurrent and from VDDD; the row
standby_current takes its figure from a transient instead) and shunt_shift_mv (the largest
move of any device node when the shunt goes from 1e15 to 1e17 Ohm), naming that node.
Fails before it simulates on an hv device shorter than its rating's length.
"""
import os
import sys
from functools import partial

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import command  # noqa: E402
import devices as rating  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "powerdown.sp")
# photocurrent 0 and 1 uA, VDDD on and off: the photocurrent (uA) of each, and whether it
# is the last point of a sweep; i1u_off comes from the second deck
CASES = {"i0_on": (0, False), "i1u_on": (1, True), "i1u_off": (1, True), "i0_off": (0, True)}
SECOND = ("i1u_off",)
# the second deck's analysis, after the first deck's set-up (its lines before the first op)
OFF_AT_1UA = """alter @vddd[pwl] = [ 0 0 1 0 ]
dc iph 0 1u 50n
echo "case i1u_off"
"""
SHUNTS = ("1e15", "1e17")
# nets where a junction to the substrate or to a VDD well sits (architecture: SUM,
# CTIA_OUT, HOLD and OUT between VSS and VDD)
SIGNAL_NETS = ("in", "xdut.ctia_out", "xdut.hold", "out")

fail = partial(command.fail, "powerdown")
env = partial(command.env, "powerdown")


def deck_text(header, netlist, shunt, nets, start=None):
    """(body, deck): the deck with its includes inlined, the fixture's shunt set, and a
    print of every net in nets (as n<k>_<case>) after each point. With start ({net: volts},
    the first deck's i0_off point), the second deck: every net of start as a nodeset in
    place of the deck's own, and the sweep to 1 uA with VDDD at 0."""
    deck = open(DECK, encoding="utf-8").read()
    head, _, rest = deck.partition(".control")
    control, _, _ = rest.partition(".endc")
    body = head.split("\n", 1)[1]
    if start is not None:
        if control.count("\nop\n") != 1:
            fail("the powerdown deck has no single op after its set-up")
        control = control.split("\nop\n")[0] + "\n" + OFF_AT_1UA
        lines = [line for line in body.split("\n") if not line.lower().startswith(".nodeset")]
        lines += [f".nodeset {rating.node(net)}={volts:.6g}" for net, volts in start.items()
                  if net != "0"]
        body = "\n".join(lines)
    fixture = command.fixture()
    if fixture.count(".option rshunt=1e15") != 1:
        fail("the fixture sets no single shunt of 1e15 Ohm for this bench to change")
    fixture = fixture.replace(".option rshunt=1e15", f".option rshunt={shunt}")
    body = body.replace(".include $ROOT/benches/fixture.inc", fixture)
    body = body.replace(".include $ROOT/spice/channel.spice",
                        open(os.path.join(ROOT, "spice", "channel.spice"), encoding="utf-8").read())
    if "$ROOT" in body or ".include" in body.lower():
        fail("the powerdown deck includes something this script does not inline")
    for case in (SECOND if start is not None else [c for c in CASES if c not in SECOND]):
        line = f'echo "case {case}"'
        if control.count(line) != 1:
            fail(f"the powerdown deck has no single line {line!r} to print the nodes after")
        photocurrent, swept = CASES[case]
        at = "[length(v(vddd)) - 1]" if swept else ""
        prints = [f"let idd_ua = -i(vdds){at}*1e6 - {photocurrent}", f"let iddd_ua = -i(vddd){at}*1e6",
                  f'echo "idd_ua_{case} = $&idd_ua"', f'echo "iddd_ua_{case} = $&iddd_ua"']
        for k, net in enumerate(nets):
            prints.append(f"let n{k} = {rating.node(net)}{at}")
            prints.append(f'echo "n{k}_{case} = $&n{k}"')
        control = control.replace(line, "\n".join(prints))
    return body, (f"* powerdown at rshunt {shunt}\n.include {header}\n"
                  f".include {netlist}\n{body}\n.control{control}.endc\n.end\n")


def voltages(values, nets, case):
    """{net: volts} at one operating point; a missing net raises KeyError."""
    volts = {net: values[f"n{k}_{case}"] for k, net in enumerate(nets)}
    volts["0"] = 0.0
    return volts


def device_values(devices, points):
    """{v<voltage><k>: largest over the points} for device k, as devices.worst reads."""
    values = {}
    for k, (_, _, (d, g, s, _), _) in enumerate(devices):
        for voltage, (a, b) in (("gs", (g, s)), ("gd", (g, d)), ("ds", (d, s))):
            values[f"v{voltage}{k}"] = max(abs(p[a] - p[b]) for p in points)
    return values


def rail_distance(points, vdd_net="vdd"):
    """The least that a signal net lies inside VSS and VDD over the points (negative: a
    junction there is forward-biased by that much)."""
    return min(min(p[vdd_net] - p[net], p[net]) for p in points for net in SIGNAL_NETS)


def shunt_shift(first, second):
    """(volts, net): the largest move of any net between two sets of points."""
    return max((abs(a[net] - b[net]), net) for a, b in zip(first, second) for net in a)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = env("SIGNOFF_DIR")

    body, _ = deck_text(header, netlist, SHUNTS[0], [])
    try:
        devices = rating.rated(header, netlist, body)
    except rating.DeviceError as exc:
        fail(str(exc))
    if devices is None:
        return
    nets = sorted({n for _, _, terms, _ in devices for n in terms if n != "0"}
                  | set(SIGNAL_NETS) | {"vdd", "xdut.vdrv"})

    points, currents = {}, {}
    for shunt in SHUNTS:
        path = os.path.join(workdir, f"powerdown_{shunt}.sp")
        values = command.run_deck("powerdown", path, deck_text(header, netlist, shunt, nets)[1],
                                  workdir)
        try:
            start = voltages(values, nets, "i0_off")
        except KeyError as exc:
            fail(f"no value for {exc.args[0]}; see {path[:-3]}.log")
        path = os.path.join(workdir, f"powerdown_{shunt}_off.sp")
        values.update(command.run_deck("powerdown", path,
                                       deck_text(header, netlist, shunt, nets, start)[1], workdir))
        try:
            points[shunt] = [voltages(values, nets, case) for case in CASES]
            currents[shunt] = {name: max(values[f"{name}_{case}"] for case in CASES)
                               for name in ("idd_ua", "iddd_ua")}
        except KeyError as exc:
            fail(f"no value for {exc.args[0]}; see {path[:-3]}.log")

    base = points[SHUNTS[0]]
    table = rating.worst(device_values(devices, base), devices)
    rating.print_worst(table)
    print(f"rail_distance_v = {rail_distance(base):.5g}")
    for case, point in zip(CASES, base):
        print(f"# {case}: VDRV {point['xdut.vdrv']:.4g} V, SUM {point['in']:.4g} V, "
              f"CTIA_OUT {point['xdut.ctia_out']:.4g} V, HOLD {point['xdut.hold']:.4g} V, "
              f"OUT {point['out']:.4g} V")
    print(f"vdrv_max_v = {max(p['xdut.vdrv'] for p in base):.5g}")
    print(f"vdrv_min_v = {min(p['xdut.vdrv'] for p in base):.5g}")
    for name, value in currents[SHUNTS[0]].items():
        print(f"{name} = {value:.5g}")
    volts, net = shunt_shift(base, points[SHUNTS[1]])
    print(f"# largest move from shunt {SHUNTS[0]} to {SHUNTS[1]} Ohm: {net}")
    print(f"shunt_shift_mv = {1e3 * volts:.5g}")


if __name__ == "__main__":
    main()
