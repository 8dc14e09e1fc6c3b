#!/bin/bash
# Runs sar_cal through the stock ORFS flow on ihp-sg13g2 and prints its slack and route figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SAR_FLOW_WORK:-$root/build/sar_flow}
threads=${SAR_FLOW_THREADS:-2}
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() {
    echo "sar_flow: $1" >&2
    exit 1
}

run_flow() {
    [ -d "$platform" ] || fail "no ihp-sg13g2 platform under FLOW_HOME ($FLOW_HOME)"

    # Every run starts clean, so a stale result can never stand in for a failed step.
    rm -rf "$work"
    mkdir -p "$work"
    cd "$work"

    # The whole flow gets 10 minutes.
    timeout 600 make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" SAR_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="$threads" finish > flow.log 2>&1 \
        || { tail -30 flow.log >&2; fail "flow failed, see $work/flow.log"; }

    local results=$work/results/ihp-sg13g2/sar_cal/base
    [ -s "$results/6_final.odb" ] && [ -s "$results/6_final.spef" ] || fail "flow left no routed database"

    RESULTS_DIR=$results REPORTS_DIR=$work/reports/ihp-sg13g2/sar_cal/base SAR_ROOT=$root \
    SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        timeout 120 openroad -no_init -threads "$threads" -exit "$root/flow/sta.tcl" > sta.log 2>&1 \
        || { tail -30 sta.log >&2; fail "timing run failed, see $work/sta.log"; }
}

# SAR_FLOW_STA_LOG reads the figures from an existing timing log, which the parser's tests use.
if [ -n "${SAR_FLOW_STA_LOG:-}" ]; then
    sta_log=$SAR_FLOW_STA_LOG
else
    run_flow
    sta_log=$work/sta.log
fi

# one number per line that sta.tcl prints, or the run fails
value() {
    local found
    found=$(grep -E "^sta $1 -?[0-9]+(\.[0-9]+)?\$" "$sta_log" | awk '{print $NF}' || true)
    [ "$(printf '%s' "$found" | grep -c .)" = 1 ] || fail "no single '$1' figure in $sta_log"
    printf '%s\n' "$found"
}

setup_slow=$(value "slow setup")
setup_fast=$(value "fast setup")
hold_slow=$(value "slow hold")
hold_fast=$(value "fast hold")
drc=$(value "route drc")
antenna=$(value "route antenna")

awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b) ? a : b }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b) ? a : b }'
echo "route_violations = $((drc + antenna))"
