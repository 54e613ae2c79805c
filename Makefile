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

clean:
	rm -rf build
