#!/usr/bin/env bash
# Self-test logic through the OpenROAD flow

set -u

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
design=picquad_selftest
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base

fail() {
    echo "flow: $*"
    exit 1
}

# Check the tools and the flow
for tool in make openroad yosys klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
[ -f "$root/rtl/selftest.sv" ] || fail "run from the project's root"

# Copy the DRC deck for one thread
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" \
    > "$work/sky130hd_1thread.lydrc"
grep -q '^threads(1)' "$work/sky130hd_1thread.lydrc" || fail "DRC deck's thread count not set"

# Run the stock flow on one core
orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1
      PICQUAD_ROOT="$root" KLAYOUT_DRC_FILE="$work/sky130hd_1thread.lydrc")
echo "flow: synthesis to GDS in $work"
# Start clean, so no report of an earlier run is read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
"${orfs[@]}" finish > "$work/orfs.log" 2>&1 || { tail -n 30 "$work/orfs.log"; fail "flow failed, see $work/orfs.log"; }
echo "flow: KLayout DRC"
"${orfs[@]}" drc > "$work/drc.log" 2>&1 || { tail -n 30 "$work/drc.log"; fail "DRC failed, see $work/drc.log"; }

# Check the flow's results
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done

# Time each corner alone with the flow's own Liberty
# One corner a session, so a generated clock's latency is never mixed.
cat > "$work/sta.tcl" <<'TCL'
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "clocks [llength [all_clocks]]"
puts "setup paths"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
puts "hold paths"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
puts "end of paths"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack [format %.4f [sta::worst_slack -max]]"
puts "hold_slack [format %.4f [sta::worst_slack -min]]"
puts "sta done"
TCL

for corner in slow fast; do
    echo "flow: timing at the $corner corner, 5% derate"
    lib=$("${orfs[@]}" "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    [ -f "$lib" ] || fail "no single $corner Liberty in the flow's configuration"
    echo "flow: $corner Liberty $(basename "$lib")"
    STA_LIB=$lib STA_RESULTS=$results \
        openroad -no_init -no_splash -threads 1 -exit "$work/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "STA at $corner failed, see $work/sta_$corner.log"
done

# Report the worst slacks and the violations
python3 "$root/flow/figures.py" --sta slow="$work/sta_slow.log" fast="$work/sta_fast.log" \
    --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" \
    --klayout "$reports/6_drc.lyrdb" || fail "a report is missing or unread"

# Report the CPU time of this script and its tools
# The shell's times builtin holds every child that it waited for.
times > "$work/times.txt"
awk 'NR <= 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); cpu += part[1] * 60 + part[2] } }
     END { if (NR != 2) exit 1; printf "cpu_s = %.2f\n", cpu }' "$work/times.txt" \
    || { echo "flow: times gave no CPU time"; exit 1; }
