#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# known answer
expected=$'violations = 4\nslack_ns = -0.0125'
got=$(bash flow/run.sh tests/cases/flow_reports 2>/dev/null)
if [[ $got != "$expected" ]]; then
  echo "flow figures: read '$got' from tests/cases/flow_reports"
  exit 1
fi

# a slack in seconds must be refused
if got=$(bash flow/run.sh tests/cases/flow_garbled 2>/dev/null) || [[ -n $got ]]; then
  echo "flow figures: tests/cases/flow_garbled was read as '$got'"
  exit 1
fi

echo "flow figures: ok"
