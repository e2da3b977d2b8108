#!/usr/bin/env python3
"""Write the datasheet's corner table from the spec/values.csv that a whole signoff run
leaves, one column a corner, and the worst figure of each row with its corner; with
--results, also the README's table of results (each row's limit, worst figure, corner,
margin and netlist)."""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- corner table: begin -->"
END = "<!-- corner table: end -->"
RESULTS_BEGIN = "<!-- results table: begin -->"
RESULTS_END = "<!-- results table: end -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

HELP = f"""Each VALUES is signoff's spec/values.csv of one configuration's whole run. Its
configuration is signoff/NAME.toml, NAME being the folder above spec/
(build/signoff/channel/spec/values.csv -> signoff/channel.toml), or is given as
CONFIG=VALUES, CONFIG relative to the project's root. The configuration's [[spec]] rows
and [[corner]] entries are read with its include files. The table replaces the lines
between these two in OUT, which must hold each once:
  {BEGIN}
  {END}
Exits 1 on a missing or garbled input, 2 on bad use."""


class TableError(ValueError):
    """An input that the table cannot be made from."""


def worst(values, limit):
    """The (value, where) pair of values nearest to failing limit ({'min': .., 'max': ..},
    one bound or both): the one with the least margin to either bound. Ties go to the
    smaller value, then the earlier where in sort order, so that the order of values
    does not matter."""
    bounds = [(key, float(limit[key])) for key in ("min", "max") if key in limit]
    if not bounds:
        raise TableError("a limit with neither min nor max")
    if not values:
        raise TableError("no value to pick from")

    def margin(pair):
        value, where = pair
        if not math.isfinite(value):
            raise TableError(f"{value} at {where} is not a finite number")
        return (min(value - bound if key == "min" else bound - value for key, bound in bounds),
                value, where)

    return min(values, key=margin)


# CONFIGURATION

def read_config(path, seen=()):
    """The configuration at path (relative to the project's root) with its includes: the
    included files' entries first, as signoff binds them."""
    full = os.path.join(ROOT, path)
    if os.path.realpath(full) in seen:
        raise TableError(f"{path} includes itself")
    try:
        with open(full, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise TableError(f"{path}: {exc}") from exc
    included = config.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        part = read_config(other, seen + (os.path.realpath(full),))
        for key, value in part.items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def netlists(path, config):
    """One sentence: which cells of the configuration were simulated from their extracted
    layout, which from their schematics, and which benches are commands."""
    library = config.get("library", {})
    cells = list(library.get("cells", []))
    drawn = [cell for cell in cells if "layout" in library]
    drawn += [entry.get("name") for entry in config.get("cell", [])
              if "layout" in entry and entry.get("name") not in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    parts = ([", ".join(drawn) + " from the extracted layout"] if drawn else []) + \
        ([", ".join(schematic) + " as schematics"] if schematic else [])
    sentence = f"`{path}`: " + (", ".join(parts) or "no cell") + "."
    used = {spec.get("figure", "").split(".")[0] for spec in config.get("spec", [])}
    commands = [f"{bench['name']} (`{bench['command']}`"
                + (f"; {bench['no_corners']}" if "no_corners" in bench else "") + ")"
                for bench in config.get("bench", [])
                if "command" in bench and bench.get("name") in used]
    if commands:
        sentence += (" Figures of its command benches, as they printed them: "
                     + ", ".join(commands) + ".")
    return sentence


# VALUES

def read_values(path, netlist=False):
    """{row: [(value, where)]} from a values.csv, in the file's order; with netlist,
    [(value, where, netlist)]."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as exc:
        raise TableError(f"{path}: {exc}") from exc
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the first line is not {','.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS) or not line[0] or not line[1]:
            raise TableError(f"{path}, line {number}: {line} is not a row of "
                             f"{len(COLUMNS)} columns")
        try:
            value = float(line[2])
        except ValueError as exc:
            raise TableError(f"{path}, line {number}: value {line[2]!r} is not a number") from exc
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: value {line[2]!r} is not a finite number")
        if netlist and not line[4]:
            raise TableError(f"{path}, line {number}: no netlist")
        found.setdefault(line[0], []).append((value, line[1], line[4]) if netlist
                                             else (value, line[1]))
    return found


def corner_of(where, corners, path):
    """The corner of a where (tt, 'tt vdd=3.0', 'tt, 3sigma of 30 samples') and the rest."""
    match = re.match(r"(\w+)[ ,]*(.*)$", where)
    if not match or match.group(1) not in corners:
        raise TableError(f"{path}: {where!r} names no corner of its configuration "
                         f"({', '.join(corners)})")
    return match.group(1), match.group(2)


def cornerless(spec, config):
    """Whether a row's bench runs no corner (no_corners); signoff files its figure under
    the first corner."""
    benches = {bench["name"] for bench in config.get("bench", []) if "no_corners" in bench}
    return spec.get("figure", "").split(".")[0] in benches


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def table(inputs, run=None):
    """Markdown lines of the table and the note under it; inputs: [(config path, values
    path)]; run, if given, names the run under it."""
    corners, rows, notes = [], [], []
    for config_path, values_path in inputs:
        config = read_config(config_path)
        names = [corner["name"] for corner in config.get("corner", [])]
        if not names:
            raise TableError(f"{config_path}: no [[corner]] entry")
        corners += [name for name in names if name not in corners]
        values = read_values(values_path)
        specs = {spec["name"]: spec for spec in config.get("spec", [])}
        unknown = [name for name in values if name not in specs]
        if unknown:
            raise TableError(f"{values_path}: rows {', '.join(unknown)} are not in {config_path}")
        for name, spec in specs.items():
            if cornerless(spec, config):
                spec = {**spec, "corners": [], "no_corner": True}
            rows.append((spec, names, [(value, *corner_of(where, names, values_path), where)
                                       for value, where in values.get(name, [])]))
        notes.append(netlists(config_path, config))
    head = ["Row", "Limit", "Unit"] + corners + ["Worst", "Where"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for spec, names, found in rows:
        label = spec.get("about") or spec["name"]
        extra = sorted({rest for _, _, rest, _ in found if rest})
        if extra:
            label += f" ({'; '.join(extra)})"
        if spec.get("stretch") and "stretch" not in label:
            label += " (stretch)"
        # a mismatch row runs its samples at the typical corner
        applies = spec.get("corners", names[:1] if "samples" in spec else names)
        cells = []
        for corner in corners:
            here = [value for value, at, _, _ in found if at == corner]
            if spec.get("no_corner"):
                cells.append("-")
            elif here:
                cells.append(", ".join(f"{value:.5g}" for value in here))
            else:
                cells.append("not measured" if corner in applies else "-")
        if found:
            value, _ = worst([(each, where) for each, _, _, where in found], spec)
            tied = sorted((corners.index(at), where)
                          for each, at, _, where in found if each == value)
            pick = [f"{value:.5g}", "no corner" if spec.get("no_corner")
                    else ", ".join(where for _, where in tied)]
        else:
            pick = ["not measured", "-"]
        line = [label.replace("|", r"\|"), limit_text(spec), spec.get("unit", "")] + cells + pick
        out.append("| " + " | ".join(line) + " |")
    made = ", ".join(f"`{values}` (`{config}`)" for config, values in inputs)
    out += ["", f"Generated by `scripts/corner_table.py` from {made}"
                + (f", the run {run}. " if run else ". ") + " ".join(notes)]
    return out


def margin_text(value, spec):
    """The distance to the nearer bound, negative when outside, with its unit."""
    bounds = [value - float(spec["min"])] if "min" in spec else []
    bounds += [float(spec["max"]) - value] if "max" in spec else []
    return f"{min(bounds):.4g} {spec.get('unit', '')}".strip()


def results(inputs, run):
    """Markdown lines of the README's table: each row of each configuration with its
    limit, worst figure, where, margin and netlist; inputs: [(config path, values path)]."""
    head = ["Row", "Limit", "Worst", "Where", "Margin", "Netlist"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for config_path, values_path in inputs:
        config = read_config(config_path)
        names = [corner["name"] for corner in config.get("corner", [])]
        values = read_values(values_path, netlist=True)
        specs = {spec["name"]: spec for spec in config.get("spec", [])}
        unknown = [name for name in values if name not in specs]
        if unknown:
            raise TableError(f"{values_path}: rows {', '.join(unknown)} are not in {config_path}")
        library = config.get("library", {})
        drawn = [e.get("name") for e in config.get("cell", []) if "layout" in e]
        every = "layout" in library or set(library.get("cells", [])) <= set(drawn)
        kinds = {"schematic": (", ".join(drawn) + " extracted, other cells schematic")
                 if drawn and "layout" not in library else "schematic",
                 "layout": "extracted",
                 # signoff's word when each cell ran as configured: with every cell drawn,
                 # extracted, except for a bench that no corner bears on (RTL or a flow)
                 "configured": "every cell extracted" if every else "RTL or flow"}
        for name, spec in specs.items():
            label = f"`{name}`" + (" (stretch)" if spec.get("stretch") else "")
            found = values.get(name, [])
            if not found:
                line = [label, limit_text(spec), "not measured", "-", "-", "-"]
            else:
                for _, where, _ in found:
                    corner_of(where, names, values_path)
                value, where = worst([(v, w) for v, w, _ in found], spec)
                netlist = sorted({kinds.get(n, n) for v, w, n in found if (v, w) == (value, where)})
                if cornerless(spec, config):
                    where = "no corner"
                    netlist = ["RTL or flow" if n == kinds["configured"] else n for n in netlist]
                line = [label, f"{limit_text(spec)} {spec.get('unit', '')}".strip(),
                        f"{value:.5g} {spec.get('unit', '')}".strip(), where,
                        margin_text(value, spec), ", ".join(netlist)]
            out.append("| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |")
    made = ", ".join(f"`{values}`" for _, values in inputs)
    out += ["", f"Generated by `scripts/corner_table.py` (`make datasheet`) from {made}, "
                f"the run {run}."]
    return out


def replace(text, lines, begin=BEGIN, end=END):
    """text with the lines between the markers replaced."""
    old = text.split("\n")
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise TableError(f"the lines {begin!r} and {end!r} are not there once each, in order")
    return "\n".join(old[:old.index(begin) + 1] + lines + old[old.index(end):])


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__, epilog=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", metavar="OUT.md")
    parser.add_argument("values", metavar="VALUES", nargs="+")
    parser.add_argument("--results", metavar="README.md",
                        help="also write the table of results between the lines "
                             f"{RESULTS_BEGIN} and {RESULTS_END} of this file")
    parser.add_argument("--run", default=None,
                        help="the run the values come from, named under the table of results")
    args = parser.parse_args(argv)
    inputs = []
    for item in args.values:
        config, sep, path = item.rpartition("=")
        if not sep:
            spec = os.path.dirname(os.path.abspath(path))
            if os.path.basename(spec) != "spec":
                parser.error(f"{path}: not in a spec/ folder; give CONFIG={path}")
            config = os.path.join("signoff", os.path.basename(os.path.dirname(spec)) + ".toml")
        inputs.append((config, path))
    if args.results and not args.run:
        parser.error("--results needs --run, the run the table comes from")
    return args.out, inputs, args.results, args.run


def main(argv):
    out, inputs, readme, run = arguments(argv)
    writes = {}
    try:
        with open(out, encoding="utf-8") as handle:
            writes[out] = replace(handle.read(), table(inputs, run))
        if readme:
            with open(readme, encoding="utf-8") as handle:
                writes[readme] = replace(handle.read(), results(inputs, run),
                                         RESULTS_BEGIN, RESULTS_END)
    except (OSError, TableError) as exc:
        print(f"corner_table: {exc}", file=sys.stderr)
        return 1
    for path, text in writes.items():
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
