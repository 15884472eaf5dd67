#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
export NUM_CORES=$(nproc)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base "$@"
}

# FLOW
# The build folder is cleared first, so a step that fails can never leave an
# older result for the report to read.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

# REPORT
# The run target pipes openroad through tee and loses its exit status, so
# the figures count only when all three are printed.
orfs RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=report run > "$work/report.log" 2>&1 || true
figures='^(setup_slack_ns_[a-z]+|hold_slack_ns_[a-z]+|route_violations|setup_slack_ns|hold_slack_ns) = [-0-9.]+$'
if [ "$(grep -cE '^(route_violations|setup_slack_ns|hold_slack_ns) = [-0-9.]+$' "$work/report.log")" -ne 3 ]; then
    tail -n 20 "$work/report.log" >&2
    echo "report failed, log in $work/report.log" >&2
    exit 1
fi
grep -E "$figures" "$work/report.log"
