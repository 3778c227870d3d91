#!/usr/bin/env bash
# Plavix band search flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rc_rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# Yosys's ABC hangs on a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

fail() {
    echo "flow: FAILED: $*" >&2
    exit 1
}

# Start a fresh work area outside the source tree
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
results=$out/results/sky130hd/plavix_search/base
start=$(date +%s)

# Run the stock flow one stage at a time
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$out" "$stage" >> "$out/flow.log" 2>&1; then
        tail -n 30 "$out/flow.log" >&2
        fail "stage $stage, log in $out/flow.log"
    fi
done
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb"
echo "flow: stages done in $(( $(date +%s) - start )) s"

# Read one figure from an openroad log
reading() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no reading $1 in $2"
    echo "$value"
}

run_openroad() {
    local log=$1
    shift
    if ! env "$@" openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "openroad, log in $log"
    fi
}

# Check router DRC and antennas on the final layout
echo "flow: layout checks"
run_openroad "$out/layout.log" FLOW_STEP=layout FLOW_ODB="$results/6_final.odb" \
    FLOW_DRC_FILE="$out/final_drc.rpt" FLOW_ANTENNA_FILE="$out/final_antenna.rpt"
[ -f "$out/final_drc.rpt" ] || fail "no DRC report"
route_violations=$(grep -c '^violation type' "$out/final_drc.rpt" || true)
if [ "$route_violations" = 0 ] && [ -s "$out/final_drc.rpt" ]; then
    fail "unread DRC report $out/final_drc.rpt"
fi
antenna_violations=$(reading antenna_nets "$out/layout.log")
cell_count=$(reading cell_count "$out/layout.log")
cell_area=$(reading cell_area_um2 "$out/layout.log")
die_area=$(reading die_area_um2 "$out/layout.log")

# Time each Liberty corner, slow with maximum RC and fast with minimum
worst_setup=""
worst_hold=""
for corner in ss_n40C_1v60:max ss_100C_1v60:max ff_n40C_1v95:min; do
    name=${corner%:*}
    label=$(echo "$name" | tr 'A-Z' 'a-z')
    echo "flow: timing at $name"
    run_openroad "$out/timing_$name.log" FLOW_STEP=timing FLOW_ODB="$results/6_final.odb" \
        FLOW_LIB="$liberty/sky130_fd_sc_hd__$name.lib" FLOW_SDC="$root/flow/plavix_search.sdc" \
        FLOW_RC_RULES="$rc_rules.${corner#*:}.calibre" FLOW_SPEF="$out/$name.spef"
    setup=$(reading setup_slack_ns "$out/timing_$name.log")
    hold=$(reading hold_slack_ns "$out/timing_$name.log")
    echo "setup_slack_${label}_ns = $setup"
    echo "hold_slack_${label}_ns = $hold"
    worst_setup=$(awk -v a="$setup" -v b="$worst_setup" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
    worst_hold=$(awk -v a="$hold" -v b="$worst_hold" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
done

echo "cell_count = $cell_count"
echo "cell_area_um2 = $cell_area"
echo "die_area_um2 = $die_area"
echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_violations"
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"
echo "flow: done in $(( $(date +%s) - start )) s"
