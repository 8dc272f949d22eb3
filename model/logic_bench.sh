#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
params=$root/tests/cases/model_tt.params
mkdir -p "$work" || exit 1

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# COMPILE
iverilog -g2012 -o "$work/logic_tb.vvp" "$root/rtl/segnull_sar.sv" "$root/model/segnull_channel.sv" \
    "$root/tests/logic/logic_tb.sv" >&2 || fail "logic testbench does not compile"
iverilog -g2012 -o "$work/reset_tb.vvp" "$root/rtl/segnull_sar.sv" "$root/tests/logic/reset_tb.sv" >&2 \
    || fail "reset test does not compile"

# RUN
vvp -n "$work/logic_tb.vvp" "+params=$params" > "$work/logic_tb.log" 2>&1
status=$?
cat "$work/logic_tb.log" >&2
[ $status -eq 0 ] || fail "logic testbench exited with $status"

vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1
status=$?
cat "$work/reset_tb.log" >&2
[ $status -eq 0 ] || fail "reset test exited with $status"

# FIGURES
failures=$(grep -E '^failures = [0-9]+$' "$work/logic_tb.log")
unknowns=$(grep -E '^unknowns = [0-9]+$' "$work/reset_tb.log")
[ "$(printf '%s\n' "$failures" | grep -c .)" -eq 1 ] || fail "no single failures figure in $work/logic_tb.log"
[ "$(printf '%s\n' "$unknowns" | grep -c .)" -eq 1 ] || fail "no single unknowns figure in $work/reset_tb.log"
echo "$failures"
echo "$unknowns"
