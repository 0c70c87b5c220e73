#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow: usage flow/run_flow.sh WORK_FOLDER

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
[ $# = 1 ] || { echo "usage: flow/run_flow.sh WORK_FOLDER" >&2; exit 2; }
mkdir -p "$1" || exit 1
work=$(cd "$1" && pwd)

fail() {
  echo "run_flow: $1 (see $work)" >&2
  exit 1
}

# Exactly one line NAME = NUMBER in a file
figure() {
  local lines
  lines=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?$" "$2" 2>/dev/null)
  [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "no single '$1' line in $2"
  echo "${lines#* = }"
}

# Make runs in the work folder, so that nothing the tools write lands in the flow or the sources.
orfs() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 "$@")
}

# Flow
rm -rf "$work"/{logs,objects,reports,results}
orfs > "$work/flow.log" 2>&1 || fail "ORFS failed"
results=$work/results/ihp-sg13g2/amux_sequencer/base
logs=$work/logs/ihp-sg13g2/amux_sequencer/base
reports=$work/reports/ihp-sg13g2/amux_sequencer/base

# Violations after detailed routing
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report"
violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# Slack, one corner at a time
declare -A slack
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || fail "no $corner Liberty"
  LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || fail "OpenSTA failed at the $corner corner"
  setup=$(figure setup_slack "$work/slack_$corner.log") || exit 1
  hold=$(figure hold_slack "$work/slack_$corner.log") || exit 1
  slack[$corner]=$(awk -v setup="$setup" -v hold="$hold" 'BEGIN { print (setup < hold) ? setup : hold }')
done

echo "route_violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
