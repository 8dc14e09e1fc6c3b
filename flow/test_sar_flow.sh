#!/bin/bash
# Checks how sar_flow.sh reads a timing log, without running the flow.
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
errors=0

timing_log() {
    printf 'sta slow setup %s\nsta slow hold %s\nsta fast setup %s\nsta fast hold %s\nsta route drc %s\nsta route antenna %s\n' "$@"
}

expect() {
    local name=$1 want=$2 got
    got=$(SAR_FLOW_STA_LOG=$scratch/sta.log "$here/sar_flow.sh" 2>/dev/null)
    if [ "$got" != "$want" ]; then
        echo "FAIL $name: got '$got', expected '$want'"
        errors=$((errors + 1))
    fi
}

expect_failure() {
    local name=$1 got
    if got=$(SAR_FLOW_STA_LOG=$scratch/sta.log "$here/sar_flow.sh" 2>/dev/null) || [ -n "$got" ]; then
        echo "FAIL $name: expected an error and no figures, got '$got'"
        errors=$((errors + 1))
    fi
}

# worst corner, slow worse first and then fast worse
timing_log 1.5 0.40 9.25 0.15 0 0 > "$scratch/sta.log"
expect "slow setup, fast hold" $'setup_slack_ns = 1.500\nhold_slack_ns = 0.150\nroute_violations = 0'
timing_log 9.25 0.15 1.5 0.40 2 1 > "$scratch/sta.log"
expect "fast setup, slow hold" $'setup_slack_ns = 1.500\nhold_slack_ns = 0.150\nroute_violations = 3'

# a negative slack stays negative
timing_log -0.2 0.40 3.0 -0.05 0 0 > "$scratch/sta.log"
expect "negative slack" $'setup_slack_ns = -0.200\nhold_slack_ns = -0.050\nroute_violations = 0'

# missing, garbled and repeated lines
timing_log 1.5 0.40 9.25 0.15 0 0 | grep -v "fast hold" > "$scratch/sta.log"
expect_failure "missing hold figure"
timing_log 1.5 0.40 nan 0.15 0 0 > "$scratch/sta.log"
expect_failure "garbled setup figure"
{ timing_log 1.5 0.40 9.25 0.15 0 0; echo "sta slow setup 2.0"; } > "$scratch/sta.log"
expect_failure "repeated figure"
rm -f "$scratch/sta.log"
expect_failure "no log"

[ "$errors" = 0 ] && echo "test_sar_flow: all cases pass"
exit "$errors"
