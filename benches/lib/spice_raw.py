"""Reader for ngspice raw files in ASCII form (set filetype=ascii; write FILE ...).

Every plot in the file is read; a file cut short, with a missing section, a count
that does not match or a value that does not parse raises RawError, never returns
part of the data.
"""
import numpy as np


class RawError(ValueError):
    """The raw file is incomplete or malformed."""


def _value(text, where):
    text = text.strip()
    try:
        if "," in text:
            re_, im = text.split(",", 1)
            return complex(float(re_), float(im))
        return float(text)
    except ValueError as exc:
        raise RawError(f"{where}: cannot read value {text!r}") from exc


def read_raw(path):
    """Return a list of plots; each is a dict with 'name' and 'vectors' (name -> array)."""
    with open(path, "rb") as handle:
        data = handle.read()
    if b"\nBinary:" in data:
        raise RawError("a binary raw file: write it with set filetype=ascii")
    try:
        content = data.decode("utf-8", errors="strict")
    except UnicodeDecodeError as exc:
        raise RawError(f"not a text file: {exc}") from exc
    # ngspice ends every line, the last one too: a file that does not was cut mid-line,
    # where its last number may still read as a shorter, wrong one
    if content and not content.endswith("\n"):
        raise RawError("the file ends inside a line (truncated)")
    lines = content.split("\n")
    plots = []
    i = 0
    n = len(lines)
    while i < n:
        if not lines[i].strip():
            i += 1
            continue
        head = {}
        while i < n and not lines[i].startswith("Variables:"):
            if ":" not in lines[i]:
                raise RawError(f"line {i + 1}: header line without a key: {lines[i]!r}")
            key, val = lines[i].split(":", 1)
            head[key.strip()] = val.strip()
            i += 1
        if i >= n:
            raise RawError("the file ends inside a header (no 'Variables:' section)")
        for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
            if key not in head:
                raise RawError(f"header has no '{key}:' line")
        try:
            nvar = int(head["No. Variables"])
            npts = int(head["No. Points"])
        except ValueError as exc:
            raise RawError("unreadable variable or point count") from exc
        if nvar < 1 or npts < 0:
            raise RawError(f"{nvar} variables and {npts} points")
        i += 1
        names = []
        for _ in range(nvar):
            if i >= n:
                raise RawError("the file ends inside the variable list")
            parts = lines[i].split()
            if len(parts) < 3:
                raise RawError(f"line {i + 1}: bad variable line {lines[i]!r}")
            names.append(parts[1])
            i += 1
        if i >= n or not lines[i].startswith("Values:"):
            raise RawError("no 'Values:' section after the variable list")
        i += 1
        cplx = "complex" in head["Flags"]
        data = np.zeros((npts, nvar), dtype=complex if cplx else float)
        for p in range(npts):
            for v in range(nvar):
                while i < n and not lines[i].strip():
                    i += 1  # ngspice puts a blank line between points
                if i >= n:
                    raise RawError(f"the file ends at point {p} of {npts} (truncated)")
                line = lines[i]
                if v == 0:
                    parts = line.split(None, 1)
                    if len(parts) != 2 or parts[0] != str(p):
                        raise RawError(f"line {i + 1}: expected point {p}, read {line!r}")
                    text = parts[1]
                else:
                    text = line
                value = _value(text, f"line {i + 1}")
                if isinstance(value, complex) and not cplx:
                    raise RawError(f"line {i + 1}: a complex value in a real plot")
                data[p, v] = value
                i += 1
        plots.append({"name": head["Plotname"],
                      "vectors": {name: data[:, k] for k, name in enumerate(names)}})
    if not plots:
        raise RawError("no plot in the file")
    return plots
