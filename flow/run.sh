#!/usr/bin/env bash
# rcref_ctrl through ORFS on sky130hd, every file it writes under build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT=$PWD
export WORK_HOME=$PWD/build/flow
export NUM_CORES=1

rm -rf "$WORK_HOME" && mkdir -p "$WORK_HOME"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$WORK_HOME" finish \
    > "$WORK_HOME/flow.log" 2>&1 || { tail -n 40 "$WORK_HOME/flow.log"; exit 1; }
