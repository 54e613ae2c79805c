#!/usr/bin/env bash
# Run the control logic testbenches
set -euo pipefail

cd "$(dirname "$0")/../.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELL_MODELS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MODEL_PARAMS=${MODEL_PARAMS:-tests/cases/model_params_tt.txt}
WORK=build/logic_tb
TESTBENCH=tests/logic/tx_control_tb.sv
MODEL_TESTBENCH=tests/logic/tx_control_model_tb.sv
MODEL=model/argpulsetrim_model.sv
NETLIST=build/tx_control.v

# With --figures a failed check only counts, for signoff to judge the total
figures_only=0
case "${1:-}" in
    --figures) figures_only=1 ;;
    "") ;;
    *) echo "usage: $0 [--figures]" >&2; exit 2 ;;
esac

failures=0
reset_unknowns=0

error() {
    echo "run_tb: $*" >&2
    exit 1
}

# Check every input before running anything
for file in "$TESTBENCH" "$MODEL_TESTBENCH" rtl/tx_control.sv "$MODEL" "$MODEL_PARAMS" \
    "$CELL_MODELS/sg13g2_udp.v" "$CELL_MODELS/sg13g2_stdcell.v"; do
    [ -f "$file" ] || error "$file is missing"
done
[ -f "$NETLIST" ] || error "$NETLIST is missing, run scripts/synth_logic.sh first"

mkdir -p "$WORK"

# Compile and run one testbench, then add its failed checks to the total
run() {
    local label=$1 summary=$2
    shift 2
    local log=$WORK/$label.log line failed simulation=0
    echo "run_tb: $label"
    # Drop the notes on specify paths, the cell models are run without timing
    iverilog -g2012 -o "$WORK/$label.vvp" "$@" 2> "$WORK/$label.compile.log" || {
        cat "$WORK/$label.compile.log" >&2
        error "$label does not compile"
    }
    grep -v 'sorry: ifnone with an edge-sensitive path' "$WORK/$label.compile.log" || true
    # Leave the figure lines to the end, where the worst case is printed
    vvp -n "$WORK/$label.vvp" "${plusargs[@]}" 2>&1 | tee "$log" | sed -u '/^[a-z_]* = /d' || simulation=$?

    line=$(grep -E "^$summary: [0-9]+ passed, [0-9]+ failed\$" "$log" || true)
    [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || error "$label printed no single summary line"
    failed=${line##*passed, }
    failed=${failed% failed}
    if [ "$simulation" != 0 ] && [ "$failed" = 0 ]; then
        error "$label stopped with status $simulation"
    fi
    failures=$((failures + failed))
}

# Take the worst count of unknown outputs under reset
count_unknowns() {
    local label=$1 line count
    line=$(grep -E '^reset_unknowns = [0-9]+$' "$WORK/$label.log" || true)
    [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || error "$label printed no single reset_unknowns line"
    count=${line##* = }
    [ "$count" -gt "$reset_unknowns" ] && reset_unknowns=$count
    return 0
}

plusargs=()
run rtl tx_control "$TESTBENCH" rtl/tx_control.sv
count_unknowns rtl

run gates tx_control "$TESTBENCH" "$NETLIST" \
    "$CELL_MODELS/sg13g2_udp.v" "$CELL_MODELS/sg13g2_stdcell.v"
count_unknowns gates

plusargs=("+model_params=$MODEL_PARAMS")
run model tx_control_model_tb "$MODEL_TESTBENCH" rtl/tx_control.sv "$MODEL"

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
if [ "$figures_only" = 0 ] && { [ "$failures" != 0 ] || [ "$reset_unknowns" != 0 ]; }; then
    exit 1
fi
