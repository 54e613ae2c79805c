# argpulsetrim

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/argpulsetrim.toml
CORNER ?= tt

.PHONY: all deps logic tx test signoff flow clean

all: tx

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

logic: build/tx_control.spice

build/tx_control.spice: rtl/tx_control.sv scripts/synth_logic.sh scripts/verilog_to_spice.py
	bash scripts/synth_logic.sh

# Run the macro at one corner and print its PSD peaks
tx: deps logic layout
	signoff sim $(CONFIG) tx --corner $(CORNER)

test: deps logic
	$(PYTHON) -m pytest -v tests
	bash tests/logic/run_tb.sh

signoff: deps logic layout
	signoff run $(CONFIG)

# Place and route the control logic with the kit's OpenROAD flow
flow:
	bash flow/run.sh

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
comma := ,
space := $(subst ,, )
CROSSING_JOBS ?= 4
CROSSINGS := hot_low slow_hot slow_fast_passives fast_slow_passives
CROSSING_BENCHES := pulse window window_bias filter_ac reference_loop reference_start restart
.PHONY: crossings
crossings: deps logic
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	    xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim signoff/crossings/crossings.toml $$0 --corner $$1 \
	        --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1 || echo "crossings: $$0 at $$1 failed"'
	tail -n 3 build/crossings/*.log

# Write the crossings table of the design notes from those runs
.PHONY: crossings-table
crossings-table:
	$(PYTHON) scripts/results_table.py $$(for values in build/crossings/*/spec/values.csv; do \
	    if [ "$$(wc -l < $$values)" -gt 1 ]; then echo $$values; fi; done) doc/design_notes.md --name crossings --missing failed \
	    --corners $(subst $(space),$(comma),$(CROSSINGS)) --run "make crossings (signoff sim of signoff/crossings/crossings.toml, one run per bench and crossing)" \
	    --note "The block benches run at fixed trim codes (code 8, and also 0 and 15 in the reference benches), without a trim run. A cell marked failed is one whose run gave no value, and its log in build/crossings says why." \
	    --row "start_after_one|Store start after a one, 1 Gpps|-1 to 1 mV" \
	    --row "start_after_zero|Store start after a zero, 1 Gpps|-1 to 1 mV" \
	    --row "precharge_time|Precharge of a store over I_P T_b, 1 Gpps|at least 0.9" \
	    --row "store_balance|V_C of C_A over C_B, 1 Gpps|0.98 to 1.02" \
	    --row "window_drift|Window move against the same die at 27 C and 1.2 V|at most 10 %" \
	    --row "window_overlap|DIS and DUMP both closed, 1 Gpps|at least 15 ps" \
	    --row "window_open_margin|DIS open before DUMP lets go, 40 % duty|at least 20 ps" \
	    --row "bias_drift|Window bias current over VDD against 27 C and 1.2 V|-3 to 3 %" \
	    --row "bias_startup|Window bias settling|at most 300 ns" \
	    --row "bias_phase_margin|Window bias phase margin|at least 45 deg" \
	    --row "gps_rejection|Ladder rejection at 1.61 GHz|at least 33 dB" \
	    --row "reference_phase_margin|Reference phase margin|at least 45 deg" \
	    --row "reference_output_margin|OTA output margin|at least 50 mV" \
	    --row "reference_startup|Reference settling|at most 300 ns" \
	    --row "reference_overshoot|Reference overshoot|at most 20 %" \
	    --row "restart_first_pulse|First pulse after a clock stop|at most 1 dB"

# Run the macro, trimmed, at the crossings of slow MOS with fast passives at 1.08 V
.PHONY: tx-crossings
tx-crossings: deps logic layout
	signoff run -j 2 signoff/crossings/tx_crossings.toml

# Write the design notes' table of those crossings from the run
TX_CROSSINGS_VALUES ?= build/signoff/tx_crossings/spec/values.csv
TX_CROSSINGS_RUN ?= make tx-crossings (signoff run of signoff/crossings/tx_crossings.toml)
.PHONY: tx-crossings-table
tx-crossings-table:
	$(PYTHON) scripts/results_table.py $(TX_CROSSINGS_VALUES) doc/design_notes.md --name tx_crossings \
	    --corners slow_fast_passives,slow_hot_fast_passives --run "$(TX_CROSSINGS_RUN)" \
	    --note "Each die is trimmed at 27 C and 1.2 V, and the core is extracted." \
	    --row "crossing_tx_sends|Symbol errors, 50 and 1000 Mpps|0|schematic, core extracted" \
	    --row "crossing_psd_peak_50|PSD peak in 3.1 to 10.6 GHz, 50 Mpps|-54 to -41.3 dBm/MHz|schematic, core extracted" \
	    --row "crossing_psd_peak_1000|PSD peak in 3.1 to 10.6 GHz, 1000 Mpps|-54 to -41.3 dBm/MHz|schematic, core extracted"

# Run the trimmed mismatch samples at 1 Gpps once and list each sample's code and figures
MISMATCH_JOBS ?= 2
.PHONY: mismatch
mismatch: deps logic layout
	signoff sim signoff/mismatch/mismatch_1000.toml tx1000 -j $(MISMATCH_JOBS) --out build/mismatch
	grep -H "trim_code =\|psd_peak_1000_dbm =\|store_imbalance_1000_db =\|pulse_energy_1000_fj =" build/mismatch/spec/tx1000/*/command.log

# Write the results tables of the README and the datasheet from a run's values
VALUES ?= build/signoff/argpulsetrim/spec/values.csv
RUN ?= signoff run signoff/argpulsetrim.toml in .ci/run on a clean clone
RESULT_ROWS := \
	--row "psd_tt_200|PSD peak in 3.1 to 10.6 GHz, 200 Mpps (typical corner only)|-54 to -41.3 dBm/MHz|schematic, core extracted" \
	--row "psd_tt_500|PSD peak in 3.1 to 10.6 GHz, 500 Mpps (typical corner only)|-54 to -41.3 dBm/MHz|schematic, core extracted" \
	--row "psd_peak_50|PSD peak in 3.1 to 10.6 GHz, 50 Mpps|-54 to -41.3 dBm/MHz|schematic, core extracted" \
	--row "psd_peak_1000|PSD peak in 3.1 to 10.6 GHz, 1000 Mpps|-54 to -41.3 dBm/MHz|schematic, core extracted" \
	--row "gps_psd_50|Highest PSD in 0.96 to 1.61 GHz, 50 Mpps|at most -75.3 dBm/MHz|schematic, core extracted" \
	--row "gps_psd_1000|Highest PSD in 0.96 to 1.61 GHz, 1000 Mpps|at most -75.3 dBm/MHz|schematic, core extracted" \
	--row "tx_sends|Symbol errors|0|schematic, core extracted" \
	--row "power_1000|Supply power, 1000 Mpps|at most 2 mW|schematic, core extracted" \
	--row "power_50|Supply power, 50 Mpps (stretch)|at most 0.3 mW|schematic, core extracted" \
	--row "psd_mismatch_200|PSD peak sigma over 10 trimmed mismatch samples, 200 Mpps|at most 0.5 dB|schematic, core extracted" \
	--row "reference_phase_margin|Reference loop phase margin|at least 45 deg|schematic" \
	--row "reference_startup|Reference settling to 1 %|at most 300 ns|schematic" \
	--row "trim_span|Trim span|at least 9 dB|schematic" \
	--row "trim_step|Largest trim step|at most 1 dB|schematic" \
	--row "precharge_time|Precharge of a store over I_P T_b, 1000 Mpps|at least 0.9|schematic, core extracted" \
	--row "store_balance|V_C of C_A over C_B, 1000 Mpps|0.98 to 1.02|schematic, core extracted" \
	--row "switch_overdrive|Discharge switch V_GS - V_th at the OUT peak, code 15, 50 Mpps|at least 0.3 V|schematic, core extracted" \
	--row "switch_compression|Energy per V_C^2, code 1 over code 15, 50 Mpps|at most 1 dB|schematic, core extracted" \
	--row "feedthrough_margin|Signal over switch charge alone, 1000 Mpps|at least 15 dB|schematic, core extracted" \
	--row "switch_gate_stress|Gate to channel of the store switches and dummies, codes 15 and 1, 50 Mpps|at most 1.32 V|schematic, core extracted" \
	--row "store_energy_balance|Pulse energy of store A against store B, 50 Mpps|at most 0.3 dB|schematic, core extracted" \
	--row "window_width|DIS width at 27 C and 1.2 V, 1 Gpps|154 to 256 ps|schematic, core extracted" \
	--row "window_delay|DIS to DUMP at 27 C and 1.2 V, 1 Gpps|122 to 204 ps|schematic, core extracted" \
	--row "window_drift|Window move against the same die at 27 C and 1.2 V|at most 10 %|schematic, core extracted" \
	--row "window_overlap|DIS and DUMP both closed, 1 Gpps|at least 15 ps|schematic, core extracted" \
	--row "window_open_margin|DIS open before DUMP lets go, 1 Gpps, 40 % duty|at least 20 ps|schematic, core extracted" \
	--row "bias_phase_margin|Window bias loop phase margin|at least 45 deg|schematic" \
	--row "bias_startup|Window bias settling to 1 %|at most 300 ns|schematic" \
	--row "bias_drift|Window bias current over VDD against 27 C and 1.2 V|-3 to 3 %|schematic"
NOTE := PSD, power and symbol figures are taken after trim, the others at fixed trim codes. n/a marks a row that is taken at fewer corners (the specification sets it at the typical corner only, or the row is set at the ss corners only).
MODEL_ROWS := \
	--row "model_agreement|Model against transistors, PSD peak at 200 Mpps|at most 1.5 dB|model against schematic with extracted core" \
	--row "prr_flatness|PSD peak variation, 50 Mpps to 1 Gpps (stretch, typical corner only)|at most 3 dB|model" \
	--row "swing_per_volt_spread|Antenna swing per volt of V_C, 1000 over 50 Mpps, single pulses|at most 1.5 dB|schematic, core extracted"
MODEL_NOTE := All are taken after trim, with the model's parameters from block runs at the same corner.
LOGIC_ROWS := \
	--row "logic_bench|Failed checks of the testbench around the model|0|RTL and model in Icarus" \
	--row "logic_reset|Outputs unknown after reset|0|RTL and gate netlist in Icarus" \
	--row "flow_routed|Routing violations|0|OpenROAD flow" \
	--row "flow_setup|Worst setup slack, slow and fast corners, 5 % derate|at least 0 ns|OpenROAD flow" \
	--row "flow_hold|Worst hold slack, slow and fast corners, 5 % derate|at least 0 ns|OpenROAD flow"
LOGIC_NOTE := The logic runs once, without a process corner, and the flow times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners.
CORE_VALUES ?= build/signoff/lmpc_core/spec/values.csv
CORE_RUN ?= signoff run signoff/lmpc_core.toml in .ci/run on a clean clone
.PHONY: docs
CORNER_COLUMNS := tt,slow,slow_hot,fast
docs:
	$(PYTHON) scripts/results_table.py $(VALUES) README.md --name transmitter --run "$(RUN)" --corners $(CORNER_COLUMNS) --note "$(NOTE)" $(RESULT_ROWS)
	$(PYTHON) scripts/results_table.py $(VALUES) doc/datasheet.md --name transmitter --run "$(RUN)" --corners $(CORNER_COLUMNS) --note "$(NOTE)" $(RESULT_ROWS)
	$(PYTHON) scripts/results_table.py $(VALUES) doc/datasheet.md --name model --run "$(RUN)" --corners $(CORNER_COLUMNS) --note "$(MODEL_NOTE)" $(MODEL_ROWS)
	$(PYTHON) scripts/results_table.py $(VALUES) doc/datasheet.md --name logic --run "$(RUN)" --corners tt --note "$(LOGIC_NOTE)" $(LOGIC_ROWS)
	$(PYTHON) scripts/results_table.py $(CORE_VALUES) doc/datasheet.md --name core --run "$(CORE_RUN)" --corners $(CORNER_COLUMNS) --note "The core runs at fixed trim codes 8, 0 and 15." \
	    --row "core_startup|Core start-up to 1 %, extracted|at most 300 ns"

# Draw the datasheet plots from a run's folder
RUN_DIR ?= build/signoff/argpulsetrim/spec
PLOT_LABEL ?= run $(RUN_DIR)
.PHONY: plots
plots: deps
	$(PYTHON) scripts/plot_datasheet.py $(RUN_DIR) --label "$(PLOT_LABEL)"

clean:
	rm -rf build

# Refresh the logic bench's model parameters from a model run at tt
MODEL_RUN ?= build/signoff/argpulsetrim/spec/model/tt
.PHONY: model-params
model-params:
	cp $(MODEL_RUN)/model_params.txt tests/cases/model_params_tt.txt
