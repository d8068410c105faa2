#!/bin/sh
# ---------------------------------------------------------------------------
# flow_run.sh -- sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Runs from the project's root, so that a copied project builds into its
# own build/flow.

set -u
root=$(pwd)
work="$root/build/flow"
log="$work/flow.log"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow_run: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi

# ------------------------------------------------------------ flow
# A fresh folder, so that no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work"
echo "flow: sequencer through OpenROAD on one core (a few minutes), log in build/flow/flow.log" >&2

# No job server passes down from a calling make: one core in all.
if ! MAKEFLAGS= MFLAGS= TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish > "$log" 2>&1; then
    tail -20 "$log" >&2
    echo "flow_run: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------ figures
exec python3 "$root/tools/flow_report.py" --work "$work"
