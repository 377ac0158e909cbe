#!/bin/sh
# ==============================================================================
# run.sh: balsa_logic through the stock OpenROAD flow, to routed GDS
# ==============================================================================
# usage: flow/run.sh [WORK]   WORK (default build/flow) emptied first; logs/ reports/ results/
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-$ROOT/build/flow}
: "${FLOW_HOME:?FLOW_HOME names the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT names the kit}"
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
WORK=$(pwd)
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" BALSA_ROOT="$ROOT" \
    WORK_HOME="$WORK" finish
