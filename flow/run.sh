#!/usr/bin/env bash
# Place and route the transmitter control logic
set -euo pipefail

cd "$(dirname "$0")/.."

ROOT=$PWD
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
NUM_CORES=${NUM_CORES:-2}
WORK=$ROOT/build/flow

# Start from an empty work folder, since make does not track the settings
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"

echo "run: OpenROAD flow for tx_control in build/flow with $NUM_CORES cores"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$WORK" \
    NUM_CORES="$NUM_CORES" \
    OR_SEED=42
echo "run: done, reports in build/flow/reports"
