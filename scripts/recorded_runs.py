#!/usr/bin/env python3
"""Write one generated section of doc/recorded_runs.md from a make target's runs.

    recorded_runs.py SECTION FOLDER DOC

FOLDER holds what scripts/run_sim.sh kept of each run: LABEL.log (signoff sim's output),
LABEL/ (its run folder) and cpu.txt. The section replaces the text between its two
marker lines in DOC; a DOC without them, once each, is left alone. Figures are copied as
signoff and the benches printed them; nothing is judged here except what signoff printed
as a row. A run is failed that exited non-zero, printed no figures, or that the target
started (source.txt, cpu.txt) and left no log, time or run folder of. Exits 1 if a run
failed (the section says which), 2 on bad use or missing markers.
"""
import glob
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Run:
    """One signoff sim: its nominal figures, rows, sample figures and netlists; time is
    its (exit, CPU seconds, wall seconds) from cpu.txt, None where it has none."""

    def __init__(self, folder, label, time=None):
        self.label = label
        log = os.path.join(folder, f"{label}.log")
        text = open(log, encoding="utf-8", errors="replace").read() if os.path.exists(log) else ""
        self.figures, self.spread, self.rows, self.netlists, self.error = {}, {}, [], "", ""
        for line in text.splitlines():
            head, sep, rest = line.partition(": ")
            if line.startswith("row "):
                m = re.match(r"row (\w+), ([^:]+): (.*)", line)
                if m:
                    self.rows.append((m.group(1), m.group(2), m.group(3)))
            elif line.startswith("Not a sign-off."):
                self.netlists = line.split(";")[0].replace("Not a sign-off. ", "")
            elif sep and " " in head and "=" in rest:
                target = self.spread if head.endswith(" mismatch") else self.figures
                for name, value in re.findall(r"(\w+)=([^,]+)", rest):
                    # the line ends "... and N more" where signoff leaves figures out
                    target[name] = re.sub(r" and \d+ more$", "", value.strip())
            elif sep and " " in head and not self.error and "=" not in rest:
                self.error = rest.strip()
        # signoff's summary line names only the first figures; the run's own log has all
        # (read only where signoff printed figures, so a failed run stays without them)
        for path in glob.glob(os.path.join(folder, label, "spec", "*", "*")) if self.figures else []:
            if "_sample_" in os.path.basename(path):
                continue
            for name in ("run.log", "command.log"):
                if os.path.exists(os.path.join(path, name)):
                    for line in open(os.path.join(path, name), encoding="utf-8", errors="replace"):
                        m = re.match(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)",
                                     line)
                        if m and m.group(1) not in self.figures:
                            self.figures[m.group(1)] = m.group(2)
                    break
        self.samples = []
        for path in sorted(glob.glob(os.path.join(folder, label, "spec", "*", "*_sample_*")),
                           key=lambda p: int(p.rsplit("_", 1)[1])):
            log = next((os.path.join(path, n) for n in ("run.log", "command.log")
                        if os.path.exists(os.path.join(path, n))), None)
            deck = next((os.path.join(path, n) for n in ("run.sp", "header.spice")
                         if os.path.exists(os.path.join(path, n))), None)
            if log is None or deck is None:
                continue
            values = {}
            for line in open(log, encoding="utf-8", errors="replace"):
                m = re.match(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", line)
                if m:
                    values[m.group(1)] = float(m.group(2))
            seed = re.search(r"(?m)^\.option seed=(\d+)", open(deck, encoding="utf-8").read())
            self.samples.append((int(seed.group(1)) if seed else None, values))
        lost = [what for what, there in (("log", os.path.exists(log)), ("time", time is not None),
                                         ("run folder", os.path.isdir(os.path.join(folder, label))))
                if not there]
        self.problems = [f"no {' or '.join(lost)}"] if lost else []
        if time is not None and time[0] != 0:
            self.problems.append(f"exit {time[0]}")
        self.failed = bool(self.problems or self.error) or not (self.figures or self.spread)


def cpu(folder):
    """{label: (exit, user + system seconds, wall seconds)} from cpu.txt."""
    found = {}
    path = os.path.join(folder, "cpu.txt")
    if os.path.exists(path):
        for line in open(path, encoding="utf-8"):
            words = line.split()
            if len(words) == 5:
                found[words[0]] = (int(words[1]), float(words[2]) + float(words[3]), float(words[4]))
    return found


def started(folder):
    """The labels that scripts/run_sim.sh wrote into source.txt before each run."""
    path = os.path.join(folder, "source.txt")
    if not os.path.exists(path):
        return set()
    return {line.split()[0] for line in open(path, encoding="utf-8") if line.split()}


def runs(folder):
    """Every run that left a log or that the target started."""
    times = cpu(folder)
    labels = {os.path.basename(p)[:-4] for p in glob.glob(os.path.join(folder, "*.log"))}
    return [Run(folder, label, times.get(label))
            for label in sorted(labels | set(times) | started(folder))]


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c) for c in line) + " |" for line in lines]
    return out


def source(folder):
    """The commits the runs were made at, from source.txt that scripts/run_sim.sh keeps."""
    path = os.path.join(folder, "source.txt")
    if not os.path.exists(path):
        return "not recorded"
    found = set()
    for line in open(path, encoding="utf-8"):
        words = line.split()
        if len(words) == 3:
            found.add(f"commit {words[1]}" + (" with uncommitted changes" if words[2] != "0" else ""))
    return "; ".join(sorted(found)) or "not recorded"


def footer(folder, all_runs):
    times = cpu(folder)
    total = sum(t[1] for t in times.values())
    wall = sum(t[2] for t in times.values())
    nets = sorted({r.netlists for r in all_runs if r.netlists})
    lines = ["", f"Netlists, as signoff printed them: {'; '.join(nets) or 'none printed'}."]
    lines.append(f"Source: {source(folder)}. CPU time of the target: {total:.0f} s "
                 f"(signoff and ngspice, user + system); the runs' wall times add up to {wall:.0f} s.")
    bad = [r for r in all_runs if r.failed]
    for r in bad:
        why = r.problems + [r.error or ("" if r.figures or r.spread else "no figures printed")]
        lines.append(f"FAILED run {r.label}: {'; '.join(w for w in why if w)} "
                     f"(see {os.path.relpath(folder, ROOT)}/{r.label}.log)")
    return lines, bool(bad)


def pick(run, names):
    return [run.figures.get(n, "-") for n in names]


# ---- SECTIONS

BLOCK_OF_BENCH = {"blk_bias": "bias", "blk_ota_dc": "ota", "blk_ota_loop": "ota",
                  "blk_rst": "sw_rst", "blk_rng": "sw_rng", "blk_cap": "cap_array",
                  "blk_sh": "sh", "blk_buf_loop": "buffer", "buf_loop": "buffer",
                  "blk_ls": "lvlshift", "blk_inv": "lvinv", "blk_vdrv": "vdrv",
                  "blk_vdrv_loop": "vdrv", "blk_vdrv_pd": "vdrv", "blk_ls_pu": "lvlshift",
                  "blk_standby": "standby"}


def crossings(folder):
    config = tomllib.load(open(os.path.join(ROOT, "benches", "blocks", "crossings.toml"), "rb"))
    limits = tomllib.load(open(os.path.join(ROOT, "signoff", "channel.limits.toml"), "rb"))
    decks = {b["name"]: b["deck"] for b in config["bench"]}
    abouts = {s["name"]: s.get("about", "") for s in config.get("spec", []) + limits.get("spec", [])}
    lines, all_runs = [], runs(folder)
    for r in all_runs:
        bench, _, corner = r.label.partition(".")
        for name, status, text in r.rows:
            value, _, rest = text.partition(" (")
            limit = rest.split(")")[0]
            feeds = re.search(r"\(feeds ([^)]*)\)", abouts.get(name, ""))
            fed = feeds.group(1) if feeds else (name + " (locked)")
            lines.append([BLOCK_OF_BENCH.get(bench, bench), f"`{decks.get(bench, bench)}`",
                          corner, f"{name}: {value}", limit, fed,
                          "met" if status.startswith("met") else "**not met**"])
    order = list(dict.fromkeys(BLOCK_OF_BENCH.values()))
    lines.sort(key=lambda l: (order.index(l[0]) if l[0] in order else len(order), l[3].split(":")[0], l[2]))
    out = ["Each block's shortest deck once at each crossing, every row of "
           "`benches/blocks/crossings.toml` (the block's share) and the locked row the bench "
           "holds; `make crossings`."]
    out += [""] + table(["block", "deck", "crossing", "row: figure", "limit", "feeds", "met"], lines)
    more, bad = footer(folder, all_runs)
    return out + more, bad


def samples_section(folder, figures, note, extremes=False):
    """A line for each run and figure over its samples; extremes adds their lowest and
    highest, for a figure whose worst side is not its largest magnitude."""
    out, all_runs = [note, ""], runs(folder)
    lines = []
    for r in all_runs:
        for name in figures:
            values = [v[name] for _, v in r.samples if name in v]
            if not values:
                lines.append([r.label, name, r.figures.get(name, "-"), "no sample figures"]
                             + [""] * (4 + 2 * extremes))
                r.failed = True
                continue
            worst = max(values, key=abs)
            mean = statistics.fmean(values)
            sigma = statistics.stdev(values) if len(values) > 1 else 0.0
            seeds = sorted(s for s, v in r.samples if name in v and s is not None)
            lines.append([r.label, name, r.figures.get(name, "-"), len(values),
                          f"{seeds[0]}..{seeds[-1]}" if seeds else "-",
                          f"{mean:.4g}", f"{sigma:.3g}", f"{abs(mean) + 3 * sigma:.3g}"]
                         + [f"{min(values):.4g}", f"{max(values):.4g}"] * extremes
                         + [f"{worst:.4g}"])
    out += table(["run (bench.corner)", "figure", "no mismatch", "samples", "seeds", "mean",
                  "sigma", "abs(mean) + 3 sigma"] + ["lowest", "highest"] * extremes
                 + ["worst"], lines)
    detail = [r for r in all_runs if len(r.samples) <= 10 and r.samples]
    for r in detail:
        out += ["", f"Each seed, {r.label}:", ""]
        out += table(["seed"] + figures, [[s] + [f"{v.get(n, float('nan')):.4g}" for n in figures]
                                          for s, v in r.samples])
    more, bad = footer(folder, all_runs)
    return out + more, bad


def figures_section(folder, names, note):
    all_runs = runs(folder)
    lines = [[r.label] + pick(r, names) + ["; ".join(f"{n} {s}" for n, s, _ in r.rows) or "-"]
             for r in all_runs]
    out = [note, ""] + table(["run (bench.corner)"] + names + ["rows"], lines)
    more, bad = footer(folder, all_runs)
    return out + more, bad


def noise_checks(folder, names, note):
    out, bad = figures_section(folder, names, note)
    corners = {}
    for r in runs(folder):
        try:
            corners.setdefault(r.label.split(".")[1], []).append(float(r.figures["noise_uv"]))
        except (KeyError, ValueError, IndexError):
            continue
    spread = [f"{c}: {min(v):.5g} to {max(v):.5g} uV, {100 * (max(v) - min(v)) / min(v):.2f} %"
              for c, v in sorted(corners.items())]
    return out[:-3] + ["", "Spread of noise_uv over the four settings, " + "; ".join(spread) + "."] + out[-3:], bad


def sinc_section(folder):
    """The table that python3 -m model.sinc wrote into the folder, and the runs' footer."""
    path = os.path.join(folder, "sinc_table.md")
    all_runs = runs(folder)
    more, bad = footer(folder, all_runs)
    if not os.path.exists(path):
        return ["No table: the comparison with the model did not run."] + more, True
    return open(path, encoding="utf-8").read().rstrip("\n").split("\n") + more, bad


SECTIONS = {
    "crossings": lambda f: crossings(f),
    "inl_mismatch": lambda f: samples_section(
        f, ["inl10_pct", "inl100_pct"],
        "The `inl` bench over 10 fixed seeds at tt, mismatch on (DR-5); `make inl-mismatch`. "
        "Limit of the rows inl_10n and inl_100n: 0.2 % FS."),
    "buffer_mismatch": lambda f: samples_section(
        f, ["step_mv", "inl6_mv", "span_mv"],
        "The buffer's unity-gain DC error over 0.6 to 2.35 V (`benches/blocks/buffer/handover.sp`, "
        "bias cell included), 30 fixed seeds at each corner (DR-5); `make buffer-mismatch`. "
        "Share: handover step <= 3 mV at 3 sigma, 1.0 mV of INL residual at 3 sigma."),
    "dark_mismatch": lambda f: samples_section(
        f, ["dark_mv"],
        "The `dark` bench over 30 fixed seeds at tt and ff_hot; `make dark-mismatch`. "
        "Limit of the row dark_output: 40 mV (stretch 10 mV at 85 C)."),
    "sh_mismatch": lambda f: samples_section(
        f, ["ped_min_mv", "ped_max_mv", "ped_abs_max_mv", "ped_change_0v6_2v35_mv", "droop_max_mv"],
        "The S/H's pedestal at eight levels from 0.6 to 2.35 V (`benches/blocks/switches/sh.sp`, "
        "gates from the level shifter), 30 fixed seeds at each corner; `make sh-mismatch`.",
        extremes=True),
    "lvlshift_powerup": lambda f: samples_section(
        f, [f"{name}_{k}" for k in range(10) for name in ("out_max_v", "outb_low_v")],
        "The level shifter's power-up on the driver rail (`benches/blocks/switches/ls_pu.sp`): "
        "VDD ramps of 0.1 us, 1 us, 10 us, 100 us and 1 ms with VDDD and IN at 0, then VDDD; "
        "figures _0 to _4 with IBIAS ramping with VDD, _5 to _9 with IBIAS absent; out_max_v is "
        "OUT's highest level, outb_low_v OUT_B's largest drop below VDRV from 10 us after the "
        "ramp; 30 fixed seeds at each corner; `make lvlshift-powerup`.",
        extremes=True),
    "overrange": lambda f: figures_section(
        f, ["clean2_fs_v", "after150_pct", "after1000_pct", "rstlevel_after1000_mv",
            "rstlevel_after150_mv", "read_after150_pct", "read_after1000_pct", "recovery_after150_us",
            "recovery_after1000_us", "margin_after1000_us", "sum_max_v", "ctia_out_min_v"],
        "The `overrange` bench (DR-6) at each corner, and at each corner with VDD = 3.6 V "
        "(label .vdd3v6); `make overrange`. Limits: the 2% frames within 0.2 % FS of the "
        "clean one; recovery inside the next 5 us reset. The device voltages are the row "
        "stress's, in CI."),
    "powerup": lambda f: figures_section(
        f, ["unsafe_max_v", "sum_max_v", "sequencer_moves_us", "fs1_v", "tint_us", "cf1_pf",
            "fs_error_pct", "frame1_frame2_pct"],
        "The `powerup` bench (DR-9) at each corner; `make powerup`. Row powerup_fs_error: "
        "at most 2 %."),
    "noise_checks": lambda f: noise_checks(
        f, ["noise_uv", "noise_reset_uv", "noise_ota_uv", "noise_current_uv", "k",
            "int_ctia_out_v"],
        "The `noise` bench (an ESTIMATE from .noise) with its DC path and start frequency "
        "changed through NOISE_RDC and NOISE_F_START (DR-1); label .rdcR.fF; "
        "`make noise-checks`. Limit: the estimate moves by under 1%."),
    "vref_noise": lambda f: figures_section(
        f, ["vref_estimate_uv", "vref_as_ota_uv", "vref_integrate_uv", "vref_both_uv",
            "vref_transient_uv", "floor_uv", "k",
            "frames", "scale", "seeds"],
        "The `vref_noise` bench (DR-2): seeded white noise of the VREF source's density "
        "(times `scale`) in series with VREF over `frames` frames, rms of OUT at READ against "
        "the estimate's term for that source; `make vref-noise`."),
    "ota_noise": lambda f: figures_section(
        f, ["ota_transient_uv", "ota_injected_uv", "agreement_pct", "ota_injected_old_uv",
            "agreement_old_pct", "se_pct", "ota_frozen_transient_uv", "ota_frozen_injected_uv",
            "ota_read_transient_uv", "ota_read_injected_uv", "ota_cross_transient_uv",
            "ota_cross_injected_uv", "noise_ota_uv", "noise_ota_old_uv", "floor_uv", "frames",
            "scale"],
        "The `ota_noise` bench (LD-4): seeded white and 1/f noise of the OTA's input-referred "
        "density (times `scale`) in series with its VREF input over `frames` whole frames, rms "
        "of OUT at READ and its parts against the estimate for the injected density (the noise "
        "bench's method, and the former one), and the bench's own OTA term; "
        "`make ota-noise`."),
    "sinc": sinc_section,
    "ratio_ibias": lambda f: figures_section(
        f, ["ratio_2u", "ratio_4u", "ibias_shift_pct"],
        "The `ratio_ibias` bench (DR-10), no mismatch, at each corner; `make ratio-ibias`. "
        "Limit: the ratio moves by under 0.05 %."),
}


class SectionError(ValueError):
    """The document does not hold the section's two marker lines once each, in order."""


def write_section(text, section, body):
    """text with the lines between the section's marker lines replaced by body."""
    begin = f"<!-- BEGIN {section}: generated by scripts/recorded_runs.py; do not edit -->"
    end = f"<!-- END {section} -->"
    lines = text.split("\n")
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise SectionError(f"the markers of section {section} are not there once each, in order "
                           f"({begin!r} ... {end!r})")
    return "\n".join(lines[:lines.index(begin) + 1] + body + lines[lines.index(end):])


def main(argv):
    if len(argv) != 4 or argv[1] not in SECTIONS:
        print(f"usage: recorded_runs.py {{{','.join(SECTIONS)}}} FOLDER DOC", file=sys.stderr)
        return 2
    section, folder, doc = argv[1:]
    if not runs(folder):
        print(f"recorded_runs: no run in {folder}", file=sys.stderr)
        return 1
    body, bad = SECTIONS[section](folder)
    try:
        text = write_section(open(doc, encoding="utf-8").read(), section, body)
    except (OSError, SectionError) as exc:
        print(f"recorded_runs: {doc}: {exc}", file=sys.stderr)
        return 2
    with open(doc, "w", encoding="utf-8") as handle:
        handle.write(text)
    print("\n".join(body))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
