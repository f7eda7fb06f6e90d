#!/bin/sh
# ---------------------------------------------------------------------------
# run_counter_tb.sh   Compile and run the ones counter testbench
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/counter"
log="$build/ones_counter_tb.log"
mkdir -p "$build" || exit 1
rm -f "$build/ones_counter_tb.vvp" "$log"

# compile
"${IVERILOG:-iverilog}" -g2012 -Wall -o "$build/ones_counter_tb.vvp" \
    "$root/rtl/ones_counter.sv" "$root/tb/ones_counter_tb.sv" || exit 1

# run
"${VVP:-vvp}" -n "$build/ones_counter_tb.vvp" >"$log" 2>&1
status=$?
cat "$log"

# A crash or an early $fatal leaves the figures out, and that is a failed run.
if [ "$status" -ne 0 ]; then
    echo "ones_counter_tb: vvp exited with status $status" >&2
    exit 1
fi
for figure in failures unknown_outputs; do
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
        echo "ones_counter_tb: no single $figure line in $log" >&2
        exit 1
    fi
done
