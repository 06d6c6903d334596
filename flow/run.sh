#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "no stock flow at $FLOW_HOME" >&2; exit 1; }

cores=$(nproc)
if (( cores > 2 )); then cores=2; fi

# a fresh tree every run, so that no stale result is reported
rm -rf "$work"
mkdir -p "$work"
cd "$work"

status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish >flow.log 2>&1 || status=$?
if (( status != 0 )); then
  echo "stock flow failed (exit $status), see $work/flow.log" >&2
  tail -30 flow.log >&2
  exit 1
fi

python3 "$root/flow/report.py" "$work"
