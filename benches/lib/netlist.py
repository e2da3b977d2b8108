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


def parse(text, include=None):
    """({name: (ports, [instance lines])}, [top-level instance lines]), lower case;
    include(name) gives the subcircuits of an .include line (None: an error)."""
    subckts, top = {}, []
    current = None
    for line in _lines(text):
        low = line.lower()
        if low.startswith(".include"):
            if include is None:
                raise NetlistError(f"an .include this reader does not follow: {line}")
            subckts.update(include(line.split(None, 1)[1].strip().strip("'\"")))
        elif low.startswith(".subckt"):
            words = low.split()
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            current = None
        elif low[0] in "xmcr":
            (subckts[current][1] if current is not None else top).append(low)
    return subckts, top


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
    here = os.path.dirname(path)
    return parse(text, lambda name: read_subckts(os.path.join(here, name), seen))[0]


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


def extracted_name(path, net):
    """An inner net as an extracted netlist names it: x1/n is x1_n."""
    return path.replace(".", "_") + net


def ngspice_name(path, net):
    """An inner net as ngspice names it: x1.n (ground stays 0)."""
    return net if net == "0" else path + net


def flatten(subckts, cell, path="", nets=None, inner=extracted_name):
    """Devices of cell: [(path, model, [nets], parameters)], nets named at the cell's
    level by inner(path, net) (default: as in an extracted netlist)."""
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    ports, body = subckts[cell]
    nets = {p: p for p in ports} if nets is None else nets
    return expand(subckts, body, path, nets, inner)


def expand(subckts, lines, path="", nets=None, inner=extracted_name):
    """Devices below these instance lines, through the subcircuits given."""
    nets = {} if nets is None else nets
    devices = []
    for line in lines:
        name, terms, model, params = _instance(line)
        if line[0] in "cr":
            # C1 A B value: the last plain word is the value, not a model
            params = {**params, "value": model}
            model = line[0]
        local = [nets.get(t, inner(path, t)) for t in terms]
        if line[0] == "x" and model in subckts:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(local):
                raise NetlistError(f"{path}{name}: {len(local)} nets for {model}'s {len(inner_ports)} ports")
            devices += expand(subckts, subckts[model][1], f"{path}{name}.",
                              dict(zip(inner_ports, local)), inner)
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
