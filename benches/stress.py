#!/usr/bin/env python3
"""stress: the largest |V_GS| and |V_GD| of every MOS of the channel over a wake-up from
power-down, a clean frame and an over-range frame (benches/stress.sp), against the kit's
ratings (design review LD-2, benches/lib/devices.py): 3.3 V for the 3.3 V devices and
1.65 V for the 1.2 V ones. Before it simulates, it fails on an hv device shorter than the
length the 3.3 V rating is stated for (LF-6), naming each.

Prints hv_max_v and lv_max_v (the larger of |V_GS| and |V_GD|, worst device of each
kind), each voltage's worst device by name, hv_vds_max_v for the record, the device
counts, and the deck's wake-up figures (wake_fs_error_pct, wake_read_us). Exits non-zero
when ngspice fails or starts from a transient fallback, a device kind is missing or a
measure fails.
"""
import os
import sys
from functools import partial

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import command  # noqa: E402
import devices as rating  # noqa: E402
from devices import worst  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "stress.sp")
# from the start (the powered-down state) to the deck's end, a .csparam of the deck
WINDOW = ("0", "$&tend")
# the powered-down start must be the state that lasts, not a transient fallback's
ERRORS = command.ERRORS + ("Transient op started",)

fail = partial(command.fail, "stress")
env = partial(command.env, "stress")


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
    body = body.replace(".include $ROOT/spice/cap_array.spice",
                        open(os.path.join(ROOT, "spice", "cap_array.spice"), encoding="utf-8").read())
    if "$ROOT" in body or ".include" in body.lower():
        fail("the stress deck includes something this script does not inline")

    try:
        devices = rating.rated(header, netlist, body)
    except rating.DeviceError as exc:
        fail(str(exc))
    if devices is None:
        return
    counts = {kind: sum(rating.KINDS[m] == kind for _, m, _, _ in devices) for kind in ("hv", "lv")}

    nets = sorted({n for _, _, terms, _ in devices for n in terms if n != "0"})
    start, stop = WINDOW
    lines = []
    for k, (_, _, (d, g, s, _), _) in enumerate(devices):
        for voltage, (a, b) in (("gs", (g, s)), ("gd", (g, d)), ("ds", (d, s))):
            lines.append(f"let {voltage}{k} = abs({rating.node(a)} - {rating.node(b)})")
            lines.append(f"meas tran v{voltage}{k} max {voltage}{k} from={start} to={stop}")
    control = control.replace("save ", "save " + " ".join(f"v({n})" for n in nets) + " ", 1)

    text = (f"* stress with device voltages\n.include {header}\n.include {netlist}\n{body}\n"
            f".control{control}" + "\n".join(lines) + "\n.endc\n.end\n")
    path = os.path.join(workdir, "stress_devices.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    log = path[:-3] + ".log"
    result = command.ngspice("stress", path, workdir, ERRORS)
    if "failed!" in result:
        fail(f"a measure failed; see {log}")
    values = command.figures(result)

    for name in ("ctia_out_min_v", "sum_max_v", "wake_fs_error_pct", "wake_read_us"):
        if name not in values:
            fail(f"no value for {name}; see {log}")
        print(f"{name} = {values[name]:.5g}")
    try:
        table = worst(values, devices)
    except KeyError as exc:
        fail(f"no value for {exc.args[0]}; see {log}")
    rating.print_worst(table)
    for kind in ("hv", "lv"):
        print(f"{kind}_devices = {counts[kind]}")


if __name__ == "__main__":
    main()
