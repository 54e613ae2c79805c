#!/usr/bin/env bash
# Run the control logic testbench on the RTL and the gate netlist
set -euo pipefail

cd "$(dirname "$0")/../.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELL_MODELS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
WORK=build/logic_tb
TESTBENCH=tests/logic/tx_control_tb.sv
status=0

mkdir -p "$WORK"

run() {
    local label=$1
    shift
    echo "run_tb: $label"
    # Drop the notes on specify paths, the cell models are run without timing
    iverilog -g2012 -o "$WORK/$label.vvp" "$@" 2> "$WORK/$label.compile.log" || {
        cat "$WORK/$label.compile.log"
        exit 1
    }
    grep -v 'sorry: ifnone with an edge-sensitive path' "$WORK/$label.compile.log" || true
    if ! vvp -n "$WORK/$label.vvp" | tee "$WORK/$label.log"; then
        status=1
    fi
    if ! grep -q '^tx_control: [0-9]* passed, 0 failed$' "$WORK/$label.log"; then
        echo "run_tb: $label failed"
        status=1
    fi
}

# Check the RTL
run rtl "$TESTBENCH" rtl/tx_control.sv

# Check the gate netlist with the kit's cell models
if [ ! -f build/tx_control.v ]; then
    echo "run_tb: build/tx_control.v is missing, run scripts/synth_logic.sh first"
    exit 1
fi
run gates "$TESTBENCH" build/tx_control.v \
    "$CELL_MODELS/sg13g2_udp.v" "$CELL_MODELS/sg13g2_stdcell.v"

exit $status
