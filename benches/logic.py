#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from functools import partial

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import command  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
TIMEOUT = 600  # s, each compile or run

# top module, its figure, and the count of checks it must have made
BENCHES = (
    ("sequencer_tb", "failures", "checks"),
    ("sequencer_reset_tb", "reset_unknowns", "reset_samples"),
)

fail = partial(command.fail, "logic")


def run(args, workdir, log, what):
    """Output of a tool run in workdir, kept in log; fails on an exit code or a time-out."""
    try:
        proc = subprocess.run(args, cwd=workdir, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT,
                              check=False)
    except subprocess.TimeoutExpired:
        fail(f"{what} ran over {TIMEOUT} s")
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(proc.stdout)
    if proc.returncode != 0:
        lines = [line.strip() for line in proc.stdout.splitlines() if line.strip()]
        told = [line for line in lines if re.search(r"fatal|error", line, re.IGNORECASE)]
        reason = (told or lines[-1:] or ["no output"])[0]
        fail(f"{what} exited {proc.returncode} ({reason}); see {log}")
    return proc.stdout


def counts(text):
    """The 'name = integer' lines of a bench's output."""
    return {m.group(1): int(m.group(2))
            for m in re.finditer(r"^(\w+) = (-?\d+)\s*$", text, re.MULTILINE)}


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "run")
    os.makedirs(workdir, exist_ok=True)

    figures = {}
    notes = []
    for top, figure, made in BENCHES:
        image = os.path.join(workdir, f"{top}.vvp")
        if os.path.exists(image):
            os.remove(image)
        start = time.monotonic()
        run(["iverilog", "-g2012", "-s", top, "-o", image,
             os.path.join(ROOT, "tb", f"{top}.sv"), RTL],
            workdir, os.path.join(workdir, f"{top}_compile.log"), f"iverilog on {top}")
        log = os.path.join(workdir, f"{top}.log")
        text = run(["vvp", "-n", image], workdir, log, f"vvp on {top}")
        seconds = time.monotonic() - start
        values = counts(text)
        for name in (figure, made):
            if name not in values:
                fail(f"{top} printed no '{name} = N' line; see {log}")
        if values[made] <= 0:
            fail(f"{top} made no check ({made} = {values[made]}); see {log}")
        figures[figure] = values[figure]
        notes.append(f"# {top}: " + ", ".join(f"{k} = {v}" for k, v in values.items())
                     + f", {seconds:.1f} s")
        notes += [f"# {line}" for line in text.splitlines()
                  if line.startswith(("FAIL", "UNKNOWN"))][:5]

    for note in notes:
        print(note)
    for figure in ("failures", "reset_unknowns"):
        print(f"{figure} = {figures[figure]}")


if __name__ == "__main__":
    main()
