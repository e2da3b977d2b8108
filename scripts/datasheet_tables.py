#!/usr/bin/env python3
"""Write the datasheet's tables of figures from the run folders that a whole signoff run
of signoff/channel.toml leaves (SPEC/BENCH/CORNER/run.log for a deck, command.log for a
command bench), each between the lines <!-- table NAME: begin --> and
<!-- table NAME: end --> of the document, with the run named under it.
usage: datasheet_tables.py DOC SPEC_FOLDER RUN_NAME
Fails, and writes nothing, on a missing log, figure or marker."""
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|,|$)")
NOTE = re.compile(r"^# (\w+): (.*)$")


class TableError(ValueError):
    """A log, figure or marker that the tables cannot be made from."""


# Each table: its first column's heading, a line naming its source, rows of (label, bench,
# figures, format[, scale]) and optionally its columns as (heading, corner) pairs (default:
# one a corner). Figures is one name or a tuple shown as "a / b".
TABLES = {
    "swing": ("full-scale swing (`frame`, extracted)", "the `frame` bench", [
        ("10 nA range (V)", "frame", "fs10_v", "{:.4f}"),
        ("100 nA range (V)", "frame", "fs100_v", "{:.4f}"),
    ]),
    "model": ("parameter or figure", "the `model` bench (model; the frame: extracted)", [
        ("C_f of C1 / C10 in the core (pF)", "model", ("cf1_pf", "cf10_pf"), "{:.4g}"),
        ("the same, bench copy of the array (pF)", "model", ("cf1_array_pf", "cf10_array_pf"), "{:.4g}"),
        ("k = C_in / C_f, 10 nA / 100 nA range", "model", ("k10", "k100"), "{:.4g}"),
        ("OTA A0, harmonic mean of 0.8, 1.55 and 2.3 V (dB)", "model", "a0_db", "{:.1f}"),
        ("OTA g_m (uS)", "model", "gm_us", "{:.1f}"),
        ("C_L + C_f at the OTA output, 100 nA range (pF)", "model", "cl_cf10_pf", "{:.4g}"),
        ("ramp term at 100 nA (mV)", "model", "ramp100_mv", "{:.3g}"),
        ("reset injection Q_inj (fC)", "model", "q_inj_fc", "{:.3g}"),
        ("S/H pedestal Q_ped at full scale (fC)", "model", "q_ped_fc", "{:.2g}"),
        ("hold capacitance (pF)", "model", "ch_pf", "{:.4g}"),
        ("current into SUM besides the dark current (pA)", "model", "i_leak_pa", "{:.3g}"),
        ("loop noise bandwidth f_cl, 10 nA range (kHz)", "model", "f_cl_khz", "{:.4g}"),
        ("OTA white noise (nV/sqrt(Hz)) / 1/f corner (Hz)", "model",
         ("ota_white_nv", "ota_corner_hz"), "{:.4g}"),
        ("T, RST falling to SH falling at the gates (us)", "model", "frame_tint_us", "{:.5g}"),
        ("model: 100 nA full scale (V)", "model", "model_fs100_v", "{:.4f}"),
        ("transistors: 100 nA full scale (V)", "model", "frame_fs100_v", "{:.4f}"),
        ("model: 10 nA full scale (V)", "model", "model_fs10_v", "{:.4f}"),
        ("model: dark output, 10 nA range (mV)", "model", "model_dark_mv", "{:.3g}"),
    ]),
    "noise": ("term, bench / model (uV rms at OUT; estimates)",
              "the `model` bench, which runs the `noise` bench at the same corner "
              "(estimates; extracted core)", [
        ("reset switch and VREF source, frozen at release", "model",
         ("bench_noise_reset_uv", "model_noise_reset_uv"), "{:.1f}"),
        ("VREF source in integrate", "model", ("bench_noise_vref_uv", "model_noise_vref_uv"), "{:.1f}"),
        ("OTA with the bias and standby cells, in all", "model",
         ("bench_noise_ota_uv", "model_noise_ota_uv"), "{:.1f}"),
        ("- OTA frozen at release (reset loop)", "model",
         ("bench_noise_ota_frozen_uv", "model_noise_ota_frozen_uv"), "{:.1f}"),
        ("- OTA at READ (integrate loop)", "model",
         ("bench_noise_ota_read_uv", "model_noise_ota_read_uv"), "{:.1f}"),
        ("- their cross-term below 10/T (signed)", "model",
         ("bench_noise_ota_cross_uv", "model_noise_ota_cross_uv"), "{:.1f}"),
        ("shot noise of the current into SUM", "model",
         ("bench_noise_current_uv", "model_noise_current_uv"), "{:.1f}"),
        ("core's other devices (range switch in series with C_f, clamp), frozen and at READ",
         "model", ("bench_noise_core_uv", "model_noise_core_uv"), "{:.1f}"),
        ("photodiode's series resistance", "model",
         ("bench_noise_photodiode_uv", "model_noise_photodiode_uv"), "{:.1f}"),
        ("driver rail and level shifters", "model",
         ("bench_noise_drive_uv", "model_noise_drive_uv"), "{:.2g}"),
        ("S/H kT/C", "model", ("bench_noise_sh_uv", "model_noise_sh_uv"), "{:.1f}"),
        ("buffer on 5 pF", "model", ("bench_noise_buffer_uv", "model_noise_buffer_uv"), "{:.1f}"),
        ("S/H and buffer, frozen at release", "model",
         ("bench_noise_sh_buffer_frozen_uv", "model_noise_sh_buffer_frozen_uv"), "{:.1f}"),
        ("left out (generators in no term), bench", "noise", "noise_left_out_uv", "{:.2g}"),
        ("total", "model", ("bench_noise_uv", "model_noise_uv"), "{:.1f}"),
        ("total by the former method (OTA through the integrate loop alone), bench", "noise",
         "noise_old_uv", "{:.1f}"),
    ]),
    "imin": ("smallest detectable current (model)", "the `model` bench (model)", [
        ("one frame (pA)", "model", "imin_fa", "{:.3g}", 1e-3),
        ("100 frames averaged, 11.5 ms (pA)", "model", "imin100_fa", "{:.3g}", 1e-3),
    ]),
    "logic": ("figure", "the `logic` and `flow` benches (RTL and flow)", [
        ("self-checking bench: checks / frames", "logic", ("sequencer_tb.checks", "sequencer_tb.frames"), "{:.0f}"),
        ("self-checking bench: READs / changes of bank", "logic",
         ("sequencer_tb.reads", "sequencer_tb.bank_changes"), "{:.0f}"),
        ("self-checking bench: failed checks", "logic", "failures", "{:.0f}"),
        ("reset test: output samples / unknown", "logic",
         ("sequencer_reset_tb.reset_samples", "reset_unknowns"), "{:.0f}"),
        ("flow: routing violations and unrouted nets", "flow", "violations", "{:.0f}"),
        ("flow: worst slack, slow / fast corner (ns)", "flow", ("slack_slow_ns", "slack_fast_ns"), "{:.3f}"),
    ], (("value", "tt"),)),
    "supply": ("device stress", "the `stress` bench (extracted)", [
        ("largest V_GS or V_GD of a 3.3 V device (V)", "stress", "hv_max_v", "{:.3f}"),
        ("largest V_GS or V_GD of a 1.2 V device (V)", "stress", "lv_max_v", "{:.3f}"),
    ]),
}


def figures(text, notes=False):
    """{name: value} of the 'name = number' lines of a log; with notes, also the
    '# TOP: a = 1, b = 2' lines of a command bench as TOP.a, TOP.b."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip().strip('"'))
        if match:
            found[match.group(1)] = float(match.group(2))
        note = NOTE.match(line.strip()) if notes else None
        if note:
            for part in note.group(2).split(","):
                name, sep, value = part.partition(" = ")
                try:
                    found[f"{note.group(1)}.{name.strip()}"] = float(value.split()[0])
                except (ValueError, IndexError):
                    continue
    return found


def bench_figures(spec, bench, corner, cache):
    key = (bench, corner)
    if key not in cache:
        folder = os.path.join(spec, bench, corner)
        for name in ("command.log", "run.log"):
            path = os.path.join(folder, name)
            if os.path.exists(path):
                with open(path, encoding="utf-8", errors="replace") as handle:
                    cache[key] = figures(handle.read(), notes=True)
                break
        else:
            raise TableError(f"no command.log or run.log in {folder}")
    return cache[key]


def cell(values, names, fmt, scale, where):
    out = []
    for name in (names if isinstance(names, tuple) else (names,)):
        if name not in values:
            raise TableError(f"{where}: no figure {name}")
        out.append(fmt.format(values[name] * scale))
    return " / ".join(out)


def table(name, spec, run):
    heading, source, rows = TABLES[name][:3]
    columns = TABLES[name][3] if len(TABLES[name]) > 3 else tuple((c, c) for c in CORNERS)
    corners = [corner for _, corner in columns]
    cache = {}
    out = ["| " + " | ".join([heading, *(label for label, _ in columns)]) + " |",
           "|" + "---|" * (len(columns) + 1)]
    for row in rows:
        label, bench, names, fmt = row[:4]
        scale = row[4] if len(row) > 4 else 1.0
        cells = [cell(bench_figures(spec, bench, corner, cache), names, fmt, scale,
                      f"{bench} at {corner}") for corner in corners]
        out.append("| " + " | ".join([label, *cells]) + " |")
    out += ["", f"*Generated by `scripts/datasheet_tables.py` (`make datasheet`) from {source} "
                f"in {run}.*"]
    return out


def replace(text, name, lines):
    begin, end = f"<!-- table {name}: begin -->", f"<!-- table {name}: end -->"
    old = text.split("\n")
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise TableError(f"the lines {begin!r} and {end!r} are not there once each, in order")
    return "\n".join(old[:old.index(begin) + 1] + lines + old[old.index(end):])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    doc, spec, run = argv
    try:
        with open(doc, encoding="utf-8") as handle:
            text = handle.read()
        for name in TABLES:
            if f"<!-- table {name}: begin -->" in text:
                text = replace(text, name, table(name, spec, run))
        missing = sorted(set(re.findall(r"<!-- table (\w+): begin -->", text)) - set(TABLES))
        if missing:
            raise TableError(f"{doc} marks tables that this script does not make: {', '.join(missing)}")
    except (OSError, TableError) as exc:
        print(f"datasheet_tables: {exc}", file=sys.stderr)
        return 1
    with open(doc, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
