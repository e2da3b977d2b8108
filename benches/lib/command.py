"""What the project's command benches share: failing plainly, signoff's variables, an
ngspice run whose exit code and log are checked, and a static deck started from the end
of its own transient."""
import os
import re
import subprocess
import sys

from spice_raw import RawError, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# words in an ngspice log that void a run
ERRORS = ("Error", "error:", "Timestep too small")
# stdout line-buffered, so that a note on stderr never lands inside a printed figure
NGSPICE = ["stdbuf", "-oL", "ngspice", "-b"]
# a failed operating point silently becomes a transient one, which need not have settled
# a slow DC path: that voids a run of a static deck
STATIC_ERRORS = ERRORS + ("singular", "Transient op started")
# what a failed meas prints, on stdout and on stderr; the name keeps its old value
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:meas\w*\s+\w+\s+(\S+).*\bfailed!|error: measure\s+(\S+))")


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def env(bench, name):
    value = os.environ.get(name)
    if not value:
        fail(bench, f"${name} is not set (run through signoff)")
    return value


def check_log(bench, deck, returncode, errors=ERRORS):
    """The log of a finished run of deck (DECK.sp -> DECK.log), failing on its exit code,
    a failed measure or any of the errors in it."""
    log = deck[:-3] + ".log"
    text = open(log, encoding="utf-8", errors="replace").read()
    if returncode != 0:
        fail(bench, f"ngspice exited {returncode}; see {log}")
    failed = dict.fromkeys(a or b for a, b in FAILED_MEASURE.findall(text))
    if failed:
        fail(bench, f"the measure {', '.join(failed)} found nothing; see {log}")
    for bad in errors:
        if bad in text:
            fail(bench, f"ngspice reported '{bad}'; see {log}")
    return text


def ngspice(bench, deck, workdir, errors=ERRORS):
    """Run deck in batch mode in workdir; its checked log."""
    with open(deck[:-3] + ".log", "w", encoding="utf-8") as out:
        proc = subprocess.run(NGSPICE + [deck], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT, check=False)
    return check_log(bench, deck, proc.returncode, errors)


def ngspice_many(bench, decks, workdir, jobs):
    """Run the decks in batch mode in workdir, jobs at a time (one thread each), checking
    each log as it finishes (a failed measure fails the run)."""
    waiting, running = list(decks), []
    while waiting or running:
        while waiting and len(running) < jobs:
            deck = waiting.pop(0)
            out = open(deck[:-3] + ".log", "w", encoding="utf-8")
            running.append((deck, out, subprocess.Popen(NGSPICE + [deck], cwd=workdir,
                                                        stdout=out, stderr=subprocess.STDOUT)))
        deck, out, proc = running.pop(0)
        proc.wait()
        out.close()
        check_log(bench, deck, proc.returncode)


def figures(text):
    """{name: value} of the "name = value" lines of an ngspice log."""
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, _, rest = line.partition(" = ")
            try:
                values[name.strip()] = float(rest.split()[0].rstrip(","))
            except (ValueError, IndexError):
                continue
    return values


def run_deck(bench, deck, text, workdir, errors=STATIC_ERRORS):
    """Write text to deck, run it in workdir and return its printed figures."""
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    return figures(ngspice(bench, deck, workdir, errors))


def fixture():
    """The channel decks' fixture (benches/fixture.inc) for a deck the project writes
    itself, with $ROOT, which signoff replaces in its own decks, replaced."""
    with open(os.path.join(ROOT, "benches", "fixture.inc"), encoding="utf-8") as handle:
        return handle.read().replace("$ROOT", ROOT)


# the transient that starts a static deck: every node at 0 (uic), the sources at their
# levels, 30 us in steps of at most 20 ns (at 100 ns the photodiode's junction stalled the
# noise bench's start at tt), the last points written
START = """.option method=gear reltol=1e-4
.control
set num_threads=1
set filetype=ascii
{setup}tran 20n 30u 29.8u 20n uic
write {raw}
.endc
.end
"""


def settled(bench, path):
    """{node: volts} at the end of a transient's raw file: every node voltage, not a
    device's internal node (a name with '#') or a branch current."""
    try:
        plots = read_raw(path)
    except (OSError, RawError) as exc:
        fail(bench, f"{path}: {exc}")
    vectors = next((p["vectors"] for p in plots if "tran" in p["name"].lower()), {})
    start = {}
    for name, values in vectors.items():
        name = name.lower()
        if name.startswith("v(") and name.endswith(")") and "#" not in name and len(values):
            start[name[2:-1]] = float(values[-1].real)
    if not start:
        fail(bench, f"{path}: no node voltage at the transient's end")
    return start


def powered_start(bench, deck, text, workdir, setup=""):
    """text (a static deck: op, ac, noise) with a nodeset on every node at the end of a
    30 us transient of the same circuit from every node at 0, after the control lines of
    setup (alters that set the deck's state). With the leaves extracted
    the operating point searched from scratch folded on gmin stepping's path, which
    crushes every bias line, and the fold moved with the netlist (review table L-18,
    LF-3); the transient's end is a solution of the same circuit to start from. The
    deck's own nodesets give way to these."""
    head, found, rest = text.partition(".control")
    if not found:
        fail(bench, f"{deck}: no .control section")
    body = with_nodesets(head, {})
    start = deck[:-3] + "_start.sp"
    raw = os.path.basename(start)[:-3] + ".raw"
    run_deck(bench, start, body + START.format(raw=raw, setup=setup), workdir)
    return with_nodesets(head, settled(bench, os.path.join(workdir, raw))) + found + rest


def with_nodesets(body, volts):
    """A deck's text before its .control, its own nodesets replaced by one on every node
    of volts ({node: volts}; ground left out)."""
    lines = [line for line in body.rstrip("\n").split("\n")
             if not line.lower().startswith(".nodeset")]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(volts.items())
              if node not in ("0", "gnd")]
    return "\n".join(lines) + "\n"
