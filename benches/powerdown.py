#!/usr/bin/env python3
"""powerdown: the channel powered down (IBIAS absent, RST_N low, VREF kept) at DC
operating points (benches/powerdown.sp): photocurrent 0 and 1 uA, VDDD on and off, with
the fixture's shunt at 1e15 Ohm and again at 1e17 Ohm (architecture, "Power-down: IBIAS
absent"; design review LF-1, PD-1 to PD-3), in three decks that each start from the last
one's solution (the comment above STAGES says why). An operating point that ngspice
reaches only by its transient fallback fails the bench: it need not be the state that
lasts.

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
# photocurrent 0 and 1 uA, VDDD on and off: the photocurrent (uA) of each, whether it is
# the last point of a sweep, and the deck that gives it (start: the supply deck's end)
CASES = {"start": (0, True, "supply"), "i0_on": (0, False, "first"),
         "i1u_on": (1, True, "first"), "i1u_off": (1, True, "second"),
         "i0_off": (0, True, "first")}
POINTS = ("i0_on", "i1u_on", "i1u_off", "i0_off")
# Three decks, each after the deck's set-up (its control lines before the first op). The
# supply deck solves the point with no photocurrent afresh at one VDD and sweeps VDD to
# the corner's level; the first deck runs the deck's own analyses, from the supply deck's
# end (every device node as a nodeset); the second, 1 uA with VDDD at 0, from the first's
# i0_off. With every leaf extracted the point searched afresh at tt, at 3.0 and 3.6 V,
# found none (every stepping method failed, and so did the transient fallback), while at
# 3.3 V it converged; which level converges moves with the netlist, so the supply deck
# takes the first of START_VDD that does.
START_VDD = (None, 3.3, 3.0, 3.6)   # None: the corner's own level
SUPPLY = """alter @vdds[pwl] = [ 0 {start} 1 {start} ]
dc vdds {start} {target} {step}
echo "case start"
"""
STAGES = {
    "second": """alter @vddd[pwl] = [ 0 0 1 0 ]
dc iph 0 1u 50n
echo "case i1u_off"
""",
}
SHUNTS = ("1e15", "1e17")
# nets where a junction to the substrate or to a VDD well sits (architecture: SUM,
# CTIA_OUT, HOLD and OUT between VSS and VDD)
SIGNAL_NETS = ("in", "xdut.ctia_out", "xdut.hold", "out")

fail = partial(command.fail, "powerdown")
env = partial(command.env, "powerdown")


def deck_text(header, netlist, shunt, nets, stage="first", start=None, stages=STAGES):
    """(body, deck): the deck with its includes inlined, the fixture's shunt set, and a
    print of every net in nets (as n<k>_<case>) after each point, at one of three stages
    (STAGES); with start ({net: volts}), every net of start as a nodeset in place of the
    deck's own."""
    deck = open(DECK, encoding="utf-8").read()
    head, _, rest = deck.partition(".control")
    control, _, _ = rest.partition(".endc")
    body = head.split("\n", 1)[1]
    if control.count("\nop\n") != 1:
        fail("the powerdown deck has no single op after its set-up")
    if stage != "first":
        control = control.split("\nop\n")[0] + "\n" + stages[stage]
        if stage == "supply" and "alter @vdds[pwl]" not in control:
            fail("the powerdown deck's set-up does not set VDDS for the supply deck to move")
    if start is not None:
        body = command.with_nodesets(body, start)
    fixture = command.fixture()
    if fixture.count(".option rshunt=1e15") != 1:
        fail("the fixture sets no single shunt of 1e15 Ohm for this bench to change")
    fixture = fixture.replace(".option rshunt=1e15", f".option rshunt={shunt}")
    body = body.replace(".include $ROOT/benches/fixture.inc", fixture)
    body = body.replace(".include $ROOT/spice/channel.spice",
                        open(os.path.join(ROOT, "spice", "channel.spice"), encoding="utf-8").read())
    if "$ROOT" in body or ".include" in body.lower():
        fail("the powerdown deck includes something this script does not inline")
    for case in [c for c in CASES if CASES[c][2] == stage]:
        line = f'echo "case {case}"'
        if control.count(line) != 1:
            fail(f"the powerdown deck has no single line {line!r} to print the nodes after")
        photocurrent, swept, _ = CASES[case]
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


def supply_start(header, netlist, shunt, nets, workdir):
    """(values, point): the supply deck's figures and its end, from the first level of
    START_VDD whose point converges without the transient fallback."""
    target = float(env("SIGNOFF_VDD"))
    tried = []
    for level in START_VDD:
        level = target if level is None else level
        if level in tried:
            continue
        tried.append(level)
        step = 0.05 if level <= target else -0.05
        stages = dict(STAGES, supply=SUPPLY.format(start=level, target=target, step=step))
        path = os.path.join(workdir, f"powerdown_{shunt}_supply_{level:g}.sp")
        text = deck_text(header, netlist, shunt, nets, "supply", stages=stages)[1]
        try:
            values = command.run_deck("powerdown", path, text, workdir)
        except SystemExit:
            # this level's run failed (its log says why); the next level is tried
            continue
        try:
            return values, voltages(values, nets, "start")
        except KeyError as exc:
            fail(f"no value for {exc.args[0]}; see {path[:-3]}.log")
    fail(f"no supply level of {tried} V gave the powered-down point without a fallback; "
         f"see {workdir}/powerdown_{shunt}_supply_*.log")
    return None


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
        values, start = supply_start(header, netlist, shunt, nets, workdir)
        for stage in ("first", "second"):
            path = os.path.join(workdir, f"powerdown_{shunt}_{stage}.sp")
            text = deck_text(header, netlist, shunt, nets, stage, start)[1]
            values.update(command.run_deck("powerdown", path, text, workdir))
            try:
                start = voltages(values, nets, "i0_off")
            except KeyError as exc:
                fail(f"no value for {exc.args[0]}; see {path[:-3]}.log")
        try:
            points[shunt] = [voltages(values, nets, case) for case in POINTS]
            currents[shunt] = {name: max(values[f"{name}_{case}"] for case in POINTS)
                               for name in ("idd_ua", "iddd_ua")}
        except KeyError as exc:
            fail(f"no value for {exc.args[0]}; see {path[:-3]}.log")

    base = points[SHUNTS[0]]
    table = rating.worst(device_values(devices, base), devices)
    rating.print_worst(table)
    print(f"rail_distance_v = {rail_distance(base):.5g}")
    for case, point in zip(POINTS, base):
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
