#!/usr/bin/env bash
# Logic through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/spilc/base
logs=$work/logs/ihp-sg13g2/spilc/base
reports=$work/reports/ihp-sg13g2/spilc/base

say() { echo "flow: $*" >&2; }
fail() { echo "flow: $*" >&2; exit 1; }

# Write the table of routed loads only when asked
write_loads=()
case "${1:-}" in
    "") ;;
    --write-loads) write_loads=(--write-loads) ;;
    *) fail "unknown option $1; the only option is --write-loads" ;;
esac

# Check the tools and the flow
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is missing, and the flow cannot run without it"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; it must name the OpenROAD flow's flow folder"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "FLOW_HOME ($FLOW_HOME) does not hold the ihp-sg13g2 platform"
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Run the flow from synthesis to the final layout
# One thread keeps every run the same on any machine.
rm -rf "$work"
mkdir -p "$work"
say "synthesis to routed layout (log in ${work#$root/}/flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
        finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the OpenROAD flow stopped"
fi

# Time the routed design one corner at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    say "timing at the $corner corner (log in ${work#$root/}/sta_$corner.log)"
    SPILC_RESULTS=$results SPILC_LIBERTY=$lib SPILC_SDC=$root/flow/spilc_top.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" >"$work/sta_$corner.log" 2>&1 \
        || fail "timing at the $corner corner stopped (see ${work#$root/}/sta_$corner.log)"
done

# Check antennas, routing and the output cells
say "layout checks (log in ${work#$root/}/checks.log)"
SPILC_RESULTS=$results openroad -no_init -no_splash -threads 1 -exit "$root/flow/checks.tcl" \
    >"$work/checks.log" 2>&1 || fail "the layout checks stopped (see ${work#$root/}/checks.log)"

# Print the figures
python3 "$root/flow/figures.py" --work "$work" --route-log "$logs/5_2_route.log" \
    --drc-report "$reports/5_route_drc.rpt" --spef "$results/6_final.spef" \
    --loads "$root/flow/line_loads.txt" "${write_loads[@]}"

# Print the CPU time of every tool that the flow ran
times >"$work/times.txt"
cpu=$(awk 'NR == 2 { total = 0
                     for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] }
                     printf "%.1f", total }' "$work/times.txt")
[ -n "$cpu" ] || fail "the flow's CPU time could not be read"
say "took $cpu CPU-s in OpenROAD"
