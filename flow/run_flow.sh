#!/usr/bin/env bash
# Stock flow of dco_logic
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
work="$PWD/build/flow"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the kit's DRC deck from a copy on one thread
# The stock deck asks KLayout for four threads, more than the flow's share of CI's cores.
drc_deck="$work/sky130hd_one_thread.lydrc"
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
grep -q '^threads(1)$' "$drc_deck" || { echo "flow: the DRC deck sets no thread count to replace"; exit 1; }

# Run one make target of the flow with at most two threads, since CI runs it beside the ngspice benches
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=dco NUM_CORES=2 KLAYOUT_DRC_FILE="$drc_deck" "$1" > "$work/$1.log" 2>&1 \
        || { tail -n 40 "$work/$1.log"; echo "flow: make $1 failed, see build/flow/$1.log"; return 1; }
}

flow_steps() {
    echo "flow: synthesis to the routed, filled layout of dco_logic"
    flow_make finish
    echo "flow: KLayout DRC of the final GDS"
    flow_make drc
}

# Run the flow and report its time
TIMEFORMAT='flow: %R s wall, %U s user and %S s system CPU'
{ time flow_steps; } 2>&1

# Read the figures from the flow's reports
python3 -m measure.flow "$work"
