"""Flat view of a cell from a SPICE netlist: every device of the cell, with its path
and the cell-level nets on its terminals, through the subcircuits that the netlist
itself defines (the kit's device subcircuits are leaves)."""
import os
import re


class NetlistError(ValueError):
    """The netlist cannot be read or lacks the cell."""


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subckts(path, seen=None):
    """{name: (ports, [instance lines])}, lower case, following .include lines."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return {}
    seen.add(path)
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as exc:
        raise NetlistError(f"cannot read {path}: {exc}") from exc
    subckts = {}
    current = None
    for line in _lines(text):
        low = line.lower()
        if low.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            subckts.update(read_subckts(os.path.join(os.path.dirname(path), name), seen))
        elif low.startswith(".subckt"):
            words = low.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt with no name")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            subckts[current] = (ports, [])
        elif low.startswith(".ends"):
            current = None
        elif current is not None and low[0] in "xmcr":
            subckts[current][1].append(low)
    return subckts


def _instance(line):
    """(name, nets, model, parameters) of an instance line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3:
        raise NetlistError(f"cannot read instance line: {line}")
    params = dict(w.split("=", 1) for w in words if "=" in w)
    return plain[0], plain[1:-1], plain[-1], params


def value(text):
    """A SPICE number with its scale suffix: '2u' -> 2e-06."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"cannot read number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def flatten(subckts, cell, path="", nets=None):
    """Devices of cell: [(path, model, [nets], parameters)], nets named at the cell's
    level (an inner net of instance x1 is x1_net, as in an extracted netlist)."""
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    ports, body = subckts[cell]
    nets = {p: p for p in ports} if nets is None else nets
    devices = []
    for line in body:
        name, terms, model, params = _instance(line)
        if line[0] in "cr":
            # C1 A B value: the last plain word is the value, not a model
            params = {**params, "value": model}
            model = line[0]
        local = [nets.get(t, path.replace(".", "_") + t) for t in terms]
        if line[0] == "x" and model in subckts:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(local):
                raise NetlistError(f"{name}: {len(local)} nets for {model}'s {len(inner_ports)} ports")
            devices += flatten(subckts, model, f"{path}{name}.",
                               {**{p: n for p, n in zip(inner_ports, local)}})
        else:
            devices.append((path + name, model, local, params))
    return devices


def mos(devices):
    """MOS devices only: [(path, model, drain, gate, source, bulk, width)], the width
    in metres times m."""
    return [(p, m, *t[:4], value(k.get("w", "0")) * value(k.get("m", "1")))
            for p, m, t, k in devices if "mos" in m and len(t) >= 4]


def capacitance(devices, first, second):
    """Total of the capacitors (C elements) between two sets of nets, in farads."""
    total = 0.0
    for _path, model, terms, params in devices:
        if model == "c":
            a, b = terms[:2]
            if (a in first and b in second) or (a in second and b in first):
                total += value(params["value"])
    return total
