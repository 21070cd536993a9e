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

# Run one make target of the flow with four threads
# Its detailed routing took 21 of its 35 minutes on two threads, and in CI the
# flow is submitted about 34 minutes in and is among the last runs to end.
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=dco NUM_CORES=4 KLAYOUT_DRC_FILE="$drc_deck" "$1" > "$work/$1.log" 2>&1 \
        || { tail -n 40 "$work/$1.log"; echo "flow: make $1 failed, see build/flow/$1.log"; return 1; }
}

flow_steps() {
    echo "flow: synthesis to the routed, filled layout of dco_logic"
    flow_make finish
    echo "flow: KLayout DRC of the final GDS"
    flow_make drc
}

# Simulate the routed netlist and read its power with that activity
# Flops get a 0.1 ns clock-to-output delay, so the zero-delay gates after them
# cannot race the clock tree.
power_steps() {
    local results="$work/results/sky130hd/dco_logic/dco"
    local reports="$work/reports/sky130hd/dco_logic/dco"
    local cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
    local power="$work/power"
    mkdir -p "$power"
    echo "flow: compiling the routed netlist with the power bench"
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$power/tb_logic_power.vvp" -s tb_logic_power \
        benches/tb_logic_power.sv "$results/6_final.v" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
        > "$power/compile.log" 2>&1 || { tail -n 20 "$power/compile.log"; echo "flow: the power bench did not compile"; return 1; }
    for scenario in estimation modulation; do
        echo "flow: gate-level $scenario for its switching activity"
        vvp -n "$power/tb_logic_power.vvp" +scenario=$scenario +vcd="$power/$scenario.vcd" > "$power/$scenario.log" 2>&1
        grep -q '^power bench: recorded$' "$power/$scenario.log" \
            || { tail -n 20 "$power/$scenario.log"; echo "flow: the $scenario run recorded nothing"; return 1; }
        echo "flow: power of the routed logic through $scenario at typical"
        TYPICAL_LIB_FILES="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" POWER_DB="$results/6_final.odb" \
            POWER_SDC="$results/6_final.sdc" POWER_SPEF="$results/6_final.spef" POWER_SCOPE=tb_logic_power/dut \
            POWER_VCD="$power/$scenario.vcd" POWER_REPORT="$reports/6_power_$scenario.rpt" \
            openroad -no_init -threads 1 -exit flow/logic_power.tcl > "$power/${scenario}_sta.log" 2>&1 \
            || { tail -n 20 "$power/${scenario}_sta.log"; echo "flow: OpenSTA's power run failed"; return 1; }
    done
}

# Run the flow and report its time
TIMEFORMAT='flow: %R s wall, %U s user and %S s system CPU'
{ time flow_steps; } 2>&1
power_steps

# Read the figures from the flow's reports
python3 -m measure.flow "$work"
