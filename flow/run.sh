#!/usr/bin/env bash
# With a reports folder as argument, the flow is not run and only that folder is read.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

number='^-?[0-9]+(\.[0-9]+)?$'

fail() {
  echo "flow: $*" >&2
  exit 1
}

# one integer after a label in the finish report
count() {
  local value
  value=$(awk -v label="$1" 'index($0, label) == 1 { print $NF }' "$2")
  [[ $value =~ ^[0-9]+$ ]] || fail "no '$1' in $2"
  echo "$value"
}

read_figures() {
  local reports=$1
  local drc=$reports/5_route_drc.rpt
  local finish=$reports/6_finish.rpt
  local checks=$reports/6_final_checks.rpt
  local file
  for file in "$drc" "$finish" "$checks"; do
    [[ -f $file ]] || fail "missing report $file"
  done

  # Violations
  # Counted: the detailed router's DRC markers, antenna nets after routing, and
  # max slew, capacitance and fanout violations against Liberty at either corner.
  local routing antenna slew cap fanout
  routing=$(grep -c '^violation type:' "$drc" || true)
  [[ $routing =~ ^[0-9]+$ ]] || fail "unreadable $drc"
  antenna=$(awk '$1 == "antenna_nets" { print $2 }' "$checks")
  [[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $checks"
  slew=$(count "max slew violation count" "$finish")
  cap=$(count "max cap violation count" "$finish")
  fanout=$(count "max fanout violation count" "$finish")

  # Slack
  local lines corner check slack worst=""
  lines=$(awk '$1 == "slack"' "$checks")
  [[ $(wc -l <<< "$lines") -eq 4 ]] || fail "expected four slack lines in $checks"
  while read -r _ corner check slack; do
    [[ $corner =~ ^(slow|fast)$ && $check =~ ^(setup|hold)$ ]] || fail "unknown slack line in $checks"
    [[ $slack =~ $number ]] || fail "unparsed slack '$slack' for $corner $check"
    echo "$corner $check slack $slack ns" >&2
    if [[ -z $worst ]] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
      worst=$slack
    fi
  done <<< "$lines"
  [[ $(awk '{ print $2 $3 }' <<< "$lines" | sort -u | wc -l) -eq 4 ]] || fail "repeated slack line in $checks"
  echo "routing $routing, antenna $antenna, slew $slew, cap $cap, fanout $fanout" >&2

  echo "violations = $((routing + antenna + slew + cap + fanout))"
  echo "slack_ns = $worst"
}

if [[ $# -gt 0 ]]; then
  read_figures "$1"
  exit 0
fi

: "${FLOW_HOME:?FLOW_HOME is not set}"
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
rm -rf "$work"
mkdir -p "$work"

# The machine is shared, so the flow gets two cores at most.
cores=$(nproc)
if (( cores > 2 )); then
  cores=2
fi

# Yosys's abc hangs with a long TMPDIR.
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
      > "$work/flow.log" 2>&1); then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi

read_figures "$work/reports/sky130hd/gouri_logic/base"
