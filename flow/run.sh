#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# run.sh  The stock asap7 flow on hurdle_ctrl, synthesis to DRC
# ------------------------------------------------------------------------------------------
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
WORK="${FLOW_WORK:-$ROOT/build/flow}"
: "${FLOW_HOME:?FLOW_HOME names the OpenROAD-flow-scripts flow folder}"

# threads
# A quarter of the cores that this run may use, one or two: signoff keeps a bench run a core
# going beside the flow, so more threads would only crowd the others on a small machine.
THREADS=$(( $(nproc) / 4 ))
[ "$THREADS" -ge 1 ] || THREADS=1
[ "$THREADS" -le 2 ] || THREADS=2

# Run from the work folder: some steps write into the current folder, never into FLOW_HOME.
mkdir -p "$WORK"
cd "$WORK"

flow() {
  make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$THREADS" "$@"
}

# A fresh run: the flow's make would keep stale steps after an RTL or SDC change.
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results" "$WORK/deck"

# Synthesis to the final report and GDS
flow finish

# The platform's KLayout deck asks for 8 threads: a run-time copy takes the flow's own.
deck="$FLOW_HOME/platforms/asap7/drc/asap7.lydrc"
mkdir -p "$WORK/deck"
sed "s/^threads([0-9]*)/threads($THREADS)/" "$deck" > "$WORK/deck/asap7.lydrc"
grep -q "^threads($THREADS)" "$WORK/deck/asap7.lydrc" || { echo "run.sh: no threads() line in $deck"; exit 1; }

flow drc KLAYOUT_DRC_FILE="$WORK/deck/asap7.lydrc"
