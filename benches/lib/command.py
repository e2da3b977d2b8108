"""What the project's command benches share: failing plainly, signoff's variables, and
an ngspice run whose exit code and log are checked."""
import os
import subprocess
import sys

# words in an ngspice log that void a run
ERRORS = ("Error", "error:", "Timestep too small")


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def env(bench, name):
    value = os.environ.get(name)
    if not value:
        fail(bench, f"${name} is not set (run through signoff)")
    return value


def check_log(bench, deck, returncode, errors=ERRORS):
    """The log of a finished run of deck (DECK.sp -> DECK.log), failing on its exit code
    or on any of the errors in it."""
    log = deck[:-3] + ".log"
    text = open(log, encoding="utf-8", errors="replace").read()
    if returncode != 0:
        fail(bench, f"ngspice exited {returncode}; see {log}")
    for bad in errors:
        if bad in text:
            fail(bench, f"ngspice reported '{bad}'; see {log}")
    return text


def ngspice(bench, deck, workdir, errors=ERRORS):
    """Run deck in batch mode in workdir; its checked log."""
    with open(deck[:-3] + ".log", "w", encoding="utf-8") as out:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT, check=False)
    return check_log(bench, deck, proc.returncode, errors)
