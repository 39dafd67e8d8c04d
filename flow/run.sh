#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# one thread keeps placement and routing repeatable; the flow's make takes no flags or jobserver of a
# make that called this script
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$PWD/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

python3 -m ustab.flow_report "$work/logs/ihp-sg13g2/hit_counter/base" \
  "$work/reports/ihp-sg13g2/hit_counter/base"
