#!/usr/bin/env bash
# Synthesise the transmitter control logic
set -euo pipefail

cd "$(dirname "$0")/.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY=$CELLS/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE=$CELLS/spice/sg13g2_stdcell.spice
TOP=tx_control
BUILD=build

# Keep abc away from long temporary paths and dumb terminals
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

mkdir -p "$BUILD"

echo "synth_logic: synthesising rtl/$TOP.sv with $(basename "$LIBERTY")"
yosys -q -l "$BUILD/$TOP.synth.log" -p "
    read_liberty -lib $LIBERTY
    read_verilog -sv rtl/$TOP.sv
    synth -top $TOP -flatten
    dfflibmap -liberty $LIBERTY
    abc -liberty $LIBERTY
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge
    rename -enumerate -pattern U% t:*
    rename -enumerate -pattern n% w:*
    check -assert
    tee -o $BUILD/$TOP.stat.txt stat -liberty $LIBERTY
    write_verilog -noattr -noexpr $BUILD/$TOP.v
    write_json $BUILD/$TOP.json
"
echo "synth_logic: wrote $BUILD/$TOP.v"
sed -n '/Chip area/p' "$BUILD/$TOP.stat.txt"
grep -E '^ +[0-9]+ +[0-9.E+-]* *sg13g2_' "$BUILD/$TOP.stat.txt" || true

# Convert to a SPICE netlist in the kit's pin order
python3 scripts/verilog_to_spice.py --top "$TOP" \
    "$BUILD/$TOP.json" "$CELL_SPICE" "$BUILD/$TOP.spice"

echo "synth_logic: done"
