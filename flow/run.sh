#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   test controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Yosys's abc can hang when TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# The flow's own make rules miss a change of the configuration, so every run
# starts afresh.
for folder in logs objects reports results; do
    rm -rf "$work/$folder/sky130hd/test_controller"
done

# finish, then the flow's own SPICE (CDL) netlist of the routed design, which
# the power bench simulates
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish "$work/results/sky130hd/test_controller/base/6_final.cdl"
