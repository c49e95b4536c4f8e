#!/usr/bin/env bash
# ==============================================================================
# run.sh                             Trim search through the stock flow
# ==============================================================================
# Usage: flow/run.sh [WORK]   (WORK defaults to build/flow, from the root)
set -euo pipefail

cd "$(dirname "$0")/.."
work=${1:-build/flow}

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

orfs=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2)

# ------------------------------------------------------------------------------
# Clean start
# ------------------------------------------------------------------------------
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Synthesis to the final GDS
# ------------------------------------------------------------------------------
"${orfs[@]}" finish

# ------------------------------------------------------------------------------
# DRC of the routed block
# ------------------------------------------------------------------------------
# The platform's deck asks KLayout for four threads. A run-time copy with one
# thread is used, to stay within two cores and keep KLayout on one thread.
deck="$work/drc_one_thread.lydrc"
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)' "$deck"

"${orfs[@]}" KLAYOUT_DRC_FILE="$deck" drc
