#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts (\$FLOW_HOME/Makefile)"
command -v make >/dev/null || fail "make is not installed"
command -v python3 >/dev/null || fail "python3 is not installed"

# START CLEAN
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
rm -rf "$work"
mkdir -p "$work/home"
# KLayout reads and writes its settings and macros under HOME: give the tools an empty one
export HOME=$work/home
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# the flow's own tools and Liberty files
setting() {
  local value
  value=$("${orfs[@]}" -s "print-$1" | awk -v key="$1:" '$1 == key { sub(/^[^ ]+ +/, ""); print }') ||
    fail "the flow does not read its configuration"
  [[ -n ${value// /} ]] || fail "the flow sets no $1"
  echo "$value"
}
openroad=$(setting OPENROAD_EXE)
yosys=$(setting YOSYS_EXE)
klayout=$(setting KLAYOUT_CMD)
for tool in "$openroad" "$yosys" "$klayout"; do
  [[ -x $tool ]] || fail "$tool is not installed"
done
slow_libs=$(setting SLOW_LIB_FILES)
fast_libs=$(setting FAST_LIB_FILES)
for lib in $slow_libs $fast_libs; do
  [[ -f $lib ]] || fail "no Liberty $lib"
done

# FLOW
"${orfs[@]}" >"$work/make.log" 2>&1 || fail "the flow stopped; see $work/make.log"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "the flow left no $file"
done

# DRC VIOLATIONS
# the detailed router's count after its last iteration (metric detailedroute__route__drc_errors)
drc=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
EOF
) || fail "no detailed-route DRC count in $logs/5_2_route.json"

# TIMING, ONE CORNER AT A TIME
# Each session loads one corner's Liberty, the routed layout, the design's SDC (with its
# 5% derates) and the flow's last extraction, and also counts the signal nets left unrouted.
cat >"$work/corner.tcl" <<'EOF'
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set block [ord::get_db_block]

proc connections {net} {
  expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}
}

# NETS WITHOUT PARASITICS
# a CTS dummy load drives no net and is skipped
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
set unannotated 0
foreach line [split $text \n] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set slash [string last / $name]
  if {$slash < 0} {
    set net [[$block findBTerm $name] getNet]
  } else {
    set inst [$block findInst [string range $name 0 [expr {$slash - 1}]]]
    set net [[$inst findITerm [string range $name [expr {$slash + 1}] end]] getNet]
  }
  if {$net ne "NULL" && [connections $net] > 1} {
    puts "unannotated driver $name"
    incr unannotated
  }
}

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[connections $net] > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
puts "result unannotated $unannotated"
puts "result unrouted $unrouted"
puts "result setup [sta::worst_slack -max]"
puts "result hold [sta::worst_slack -min]"
EOF

figure() {
  local value
  value=$(awk -v key="$2" '$1 == "result" && $2 == key { print $3 }' "$1")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 figure in $1"
  echo "$value"
}

for corner in slow fast; do
  libs=${corner}_libs
  log=$work/timing_$corner.log
  CORNER_LIBS=${!libs} RESULTS=$results SDC=$root/flow/constraint.sdc \
    "$openroad" -no_init -no_splash -exit "$work/corner.tcl" >"$log" 2>&1 ||
    fail "the $corner timing session stopped; see $log"
  unannotated=$(figure "$log" unannotated)
  ((unannotated == 0)) || fail "$unannotated nets without parasitics at the $corner corner; see $log"
  unrouted=$(figure "$log" unrouted)
  setup=$(figure "$log" setup)
  hold=$(figure "$log" hold)
  # with no path to time, OpenSTA's worst slack is 1e30
  python3 -c "import sys; sys.exit(max($setup, $hold) > 1e6)" || fail "no timed path at the $corner corner; see $log"
  printf -v "slack_$corner" '%s' "$(python3 -c "print(f'{min($setup, $hold):.3f}')")"
done

# routing DRC violations plus unrouted signal nets
echo "violations = $((drc + unrouted))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
