#!/usr/bin/env bash
# Wake-up sequencer bench
set -euo pipefail

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must name the kit root}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
netlist=build/wake_sequencer.v
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# The gate netlist runs with unit-delay registers, so its checks come 2 ns after
# each event and EN keeps 3 ns from every PHI1 edge.
gate_options=(-DGATE_LEVEL -DFUNCTIONAL "-DUNIT_DELAY=#1" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")

failures=0
unknown_outputs=0

# read one figure from a log, and stop if it is missing
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log" | tail -1)
    if [ -z "$value" ]; then
        echo "logic: $log holds no $name line" >&2
        tail -5 "$log" >&2
        exit 1
    fi
    echo "$value"
}

# compile and run one testbench, passing the remaining arguments to iverilog
run() {
    local label=$1 top=$2 source=$3
    shift 3
    iverilog -g2012 -o "$work/$label.vvp" -s "$top" "$source" "$@" > "$work/$label.compile.log" 2>&1 \
        || { cat "$work/$label.compile.log" >&2; exit 1; }
    vvp -n "$work/$label.vvp" > "$work/$label.log" 2>&1 \
        || { echo "logic: $label stopped" >&2; tail -5 "$work/$label.log" >&2; exit 1; }
    grep -E "^  (mismatch|unknown output)" "$work/$label.log" | head -5 || true
}

if [ ! -f "$netlist" ]; then
    echo "logic: $netlist is missing; run make sequencer first" >&2
    exit 1
fi
if [ "$netlist" -ot rtl/wake_sequencer.sv ]; then
    echo "logic: note that $netlist is older than rtl/wake_sequencer.sv"
fi

# run the bench on the RTL at the default SETTLE and where the count widens
for settle in 9 1 2 7 8 15 16; do
    run "bench_rtl_settle$settle" wake_sequencer_tb tb/wake_sequencer_tb.sv rtl/wake_sequencer.sv \
        -P "wake_sequencer_tb.SETTLE=$settle"
    count=$(figure failures "$work/bench_rtl_settle$settle.log")
    echo "logic: RTL bench, SETTLE $settle, $(sed -n 's/^checks: //p' "$work/bench_rtl_settle$settle.log") checks, $count failures"
    failures=$((failures + count))
done

# run it on the gate netlist, which is built with SETTLE 9
run bench_gates wake_sequencer_tb tb/wake_sequencer_tb.sv "${gate_options[@]}" \
    -P wake_sequencer_tb.LAG=2 -P wake_sequencer_tb.GUARD=3
count=$(figure failures "$work/bench_gates.log")
echo "logic: gate bench, SETTLE 9, $(sed -n 's/^checks: //p' "$work/bench_gates.log") checks, $count failures"
failures=$((failures + count))

# run the reset test on both, because their X handling differs
run reset_rtl wake_sequencer_reset_tb tb/wake_sequencer_reset_tb.sv rtl/wake_sequencer.sv
count=$(figure unknown_outputs "$work/reset_rtl.log")
echo "logic: RTL reset test, $(sed -n 's/^check points: //p' "$work/reset_rtl.log") check points, $count unknown outputs"
unknown_outputs=$((unknown_outputs + count))

run reset_gates wake_sequencer_reset_tb tb/wake_sequencer_reset_tb.sv "${gate_options[@]}" \
    -P wake_sequencer_reset_tb.LAG=2
count=$(figure unknown_outputs "$work/reset_gates.log")
echo "logic: gate reset test, $(sed -n 's/^check points: //p' "$work/reset_gates.log") check points, $count unknown outputs"
unknown_outputs=$((unknown_outputs + count))

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
