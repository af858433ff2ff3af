#!/usr/bin/env bash
# Wake-up sequencer through the OpenROAD flow
set -euo pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit root}"
export PROJECT_ROOT=$PWD

# Start from an empty folder every time, so that no report of an earlier run is read.
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs
rm -rf "$work"
mkdir -p "$work"
results=$work/results/sky130hd/wake_sequencer/base
reports=$work/reports/sky130hd/wake_sequencer/base
logs=$work/logs/sky130hd/wake_sequencer/base
log=$work/flow.log

fail() {
    echo "flow: $1; see $log" >&2
    exit 1
}

# run the stock flow one stage at a time
for stage in synth floorplan place cts route finish; do
    start=$SECONDS
    echo "flow: $stage"
    make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" "$stage" >> "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "$stage failed"; }
    echo "flow: $stage done in $((SECONDS - start)) s"
done

# time the routed block and count its antenna violations
echo "flow: timing at the slow and fast corners"
for corner in SLOW FAST; do
    files=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" "print-${corner}_LIB_FILES" 2>>"$log" \
        | sed -n "s/^${corner}_LIB_FILES: //p")
    [ -n "$files" ] || fail "the flow names no ${corner,,} Liberty file"
    export "${corner}_LIB_FILES=$files"
done
RESULTS_DIR=$results openroad -no_init -exit flow/report.tcl > "$work/report.log" 2>&1 \
    || { tail -20 "$work/report.log" >&2; fail "the report stopped"; }
grep "^report:" "$work/report.log"

setup=$(sed -n 's/^report: .* setup slack \([-0-9.]*\) ns.*/\1/p' "$work/report.log" | sort -g | head -1)
hold=$(sed -n 's/^report: .* hold slack \([-0-9.]*\) ns$/\1/p' "$work/report.log" | sort -g | head -1)
antennas=$(sed -n 's/^report: antenna violations \([0-9][0-9]*\)$/\1/p' "$work/report.log")
[ "$(grep -c "^report: .* corner, setup slack" "$work/report.log")" = 2 ] || fail "the report lacks a corner"
[ -n "$setup" ] && [ -n "$hold" ] && [ -n "$antennas" ] || fail "the report could not be read"

# count the router's DRC violations at its last iteration
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "$drc_report is missing"
drc=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drc" ] || fail "the detailed router's log gives no violation count"
[ "$drc" != 0 ] || [ ! -s "$drc_report" ] || fail "the router's log gives no violation, and $drc_report lists some"
echo "flow: $drc routing DRC violations, $antennas antenna violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antennas))"
