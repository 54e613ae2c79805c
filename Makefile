# argpulsetrim

PYTHON ?= python3
CONFIG := signoff/argpulsetrim.toml
CORNER ?= tt

.PHONY: all deps logic tx test signoff clean

all: tx

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

logic: build/tx_control.spice

build/tx_control.spice: rtl/tx_control.sv scripts/synth_logic.sh scripts/verilog_to_spice.py
	bash scripts/synth_logic.sh

# Run the macro at one corner and print its PSD peaks
tx: deps logic
	signoff sim $(CONFIG) tx --corner $(CORNER)

test: deps logic
	$(PYTHON) -m pytest -v tests
	bash tests/logic/run_tb.sh

signoff: deps logic
	signoff run $(CONFIG)

# Regenerate the trim ratios from the tt code sweep
.PHONY: trim-table
trim-table: logic
	$(PYTHON) scripts/trim_table.py

# Draw the LMPC core with the kit's PCells
.PHONY: layout
layout:
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lmpc_core.py

# Run each block's shortest bench once at the crossings of the ranges
CROSSINGS := hot_low slow_hot slow_fast_passives fast_slow_passives
CROSSING_BENCHES := pulse filter_ac reference_loop reference_start restart
.PHONY: crossings
crossings: deps logic
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	    xargs -P 4 -L 1 sh -c 'signoff sim signoff/crossings/crossings.toml $$0 --corner $$1 \
	        --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1 || echo "crossings: $$0 at $$1 failed"'
	tail -n 3 build/crossings/*.log

clean:
	rm -rf build
