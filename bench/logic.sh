#!/usr/bin/env bash
# Self-test logic bench

set -u

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Compile the controller and its testbench
echo "logic: compiling into $work"
if ! iverilog -g2012 -Wall -s selftest_tb -o "$work/selftest_tb.vvp" \
        "$root/rtl/selftest.sv" "$root/tb/selftest_tb.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log"
    echo "logic: compile failed"
    exit 1
fi
cat "$work/compile.log"

# Run it and keep the log
echo "logic: running"
vvp -n "$work/selftest_tb.vvp" | tee "$work/sim.log"
status=${PIPESTATUS[0]}

# Refuse a run that stopped early
if [ "$status" -ne 0 ] || ! grep -q '^failures = [0-9][0-9]*$' "$work/sim.log" \
        || ! grep -q 'finish called' "$work/sim.log"; then
    echo "logic: simulation did not finish (vvp exit $status)"
    exit 1
fi

# Report the CPU time of this script and its tools
# The shell's times builtin holds every child that it waited for.
times > "$work/times.txt"
awk 'NR <= 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); cpu += part[1] * 60 + part[2] } }
     END { if (NR != 2) exit 1; printf "cpu_s = %.2f\n", cpu }' "$work/times.txt" \
    || { echo "logic: times gave no CPU time"; exit 1; }
