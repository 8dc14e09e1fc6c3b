#!/bin/bash
# Builds and runs the sar_cal testbench in Icarus and prints its two figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${SAR_BUILD:-$root/build/sar_bench}
mkdir -p "$build"

fail() {
    echo "sar_bench: $1" >&2
    exit 1
}

iverilog -g2012 -Wall -o "$build/sar_bench.vvp" \
    "$root/rtl/sar_cal.sv" "$root/tests/sar_bench.sv" > "$build/build.log" 2>&1 \
    || { cat "$build/build.log" >&2; fail "build failed"; }

vvp -n "$build/sar_bench.vvp" > "$build/run.log" 2>&1 \
    || { tail -20 "$build/run.log" >&2; fail "simulation failed"; }

# Each figure must appear exactly once and be a plain count.
figure() {
    local lines
    lines=$(grep -E "^$1 = [0-9]+\$" "$build/run.log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || fail "no single '$1' line in $build/run.log"
    printf '%s\n' "${lines#"$1 = "}"
}

failures=$(figure failures)
unknowns=$(figure reset_unknowns)
grep -q '\$finish called' "$build/run.log" || fail "simulation did not reach its end"

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
