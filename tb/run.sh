#!/usr/bin/env bash
# BIST testbench run
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/bist}"
mkdir -p "$out"
log="$out/bist_tb.log"

fail() {
    echo "bist: $*" >&2
    exit 1
}

command -v iverilog >/dev/null || fail "iverilog is missing"
command -v vvp >/dev/null || fail "vvp is missing"

# compile
echo "bist: compiling rtl/bist.sv, rtl/bidrow.sv and tb/bist_tb.sv into $out" >&2
iverilog -g2012 -Wall -o "$out/bist_tb.vvp" -s bist_tb rtl/bist.sv rtl/bidrow.sv tb/bist_tb.sv \
    || fail "compilation failed"

# simulate
echo "bist: simulating, log in $log" >&2
started=$(date +%s%N)
status=0
vvp -n "$out/bist_tb.vvp" > "$log" 2>&1 || status=$?
elapsed_ms=$(( ($(date +%s%N) - started) / 1000000 ))
cat "$log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

# The bench prints each figure once and a closing line, or it did not finish.
grep -q '^bist_tb: finished$' "$log" || fail "the simulation did not finish"
for figure in failures unknown_outputs; do
    count=$(grep -c "^$figure = [0-9][0-9]*$" "$log" || true)
    [ "$count" -eq 1 ] || fail "$figure printed $count times, expected once"
done
echo "bist: simulation took $elapsed_ms ms" >&2
