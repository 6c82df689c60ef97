#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# ORFS remakes no step when flow/config.mk changes, so every run starts afresh.
rm -rf build/flow
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/build/flow" \
  NUM_CORES="${FLOW_THREADS:-2}"
