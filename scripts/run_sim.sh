#!/usr/bin/env bash
# One recorded run: run_sim.sh FOLDER LABEL ARGUMENTS-OF-SIGNOFF-SIM...
# Its output goes to FOLDER/LABEL.log, its run folder is FOLDER/LABEL, the line
# "LABEL EXIT USER_S SYSTEM_S WALL_S" (signoff and its ngspice runs) is appended to
# FOLDER/cpu.txt, and "LABEL COMMIT CHANGED-FILES" to FOLDER/source.txt. A failed run is
# recorded there and does not stop the make target; scripts/recorded_runs.py reports it.
set -u
folder=$1
label=$2
shift 2
mkdir -p "$folder"
echo "$label $(git rev-parse --short HEAD 2>/dev/null || echo unknown)" \
  "$(git status --porcelain --untracked-files=no 2>/dev/null | wc -l)" >> "$folder/source.txt"
/usr/bin/time -f "%x %U %S %e" -o "$folder/$label.time" \
  signoff sim "$@" --out "$folder/$label" > "$folder/$label.log" 2>&1
echo "$label $(tail -n 1 "$folder/$label.time")" >> "$folder/cpu.txt"
