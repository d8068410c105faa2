#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh -- build and run the sequencer testbench in Icarus
# ---------------------------------------------------------------------------
# Exits non-zero unless the bench ran to its closing line with no failure.

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
log="$build/sequencer_test.log"
mkdir -p "$build"

# ------------------------------------------------------------ build
if ! iverilog -g2012 -Wall -o "$build/sequencer_test.vvp" \
        "$root/rtl/mbaquad_sequencer.sv" "$root/tests/rtl/sequencer_test.sv"; then
    echo "failures = 1"
    echo "unknown_outputs = 1"
    echo "0 passed, 1 failed"
    exit 1
fi

# ------------------------------------------------------------ run
vvp -n "$build/sequencer_test.vvp" > "$log" 2>&1
status=$?
cat "$log"

# ------------------------------------------------------------ verdict
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
if [ "$status" -ne 0 ] || [ -z "$summary" ]; then
    echo "testbench did not finish (status $status)"
    exit 1
fi
failed=$(echo "$summary" | sed 's/.*passed, \([0-9]*\) failed/\1/')
passed=$(echo "$summary" | sed 's/ passed.*//')
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ] || exit 1
exit 0
