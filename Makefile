# bluvane build and test
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

BUILD := build
RESULTS := $(BUILD)/test/results
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG := iverilog -g2012 -Wall
RTL := rtl/bluvane_trim_pkg.sv rtl/bluvane_cal.sv
THICK := g5v0|03v3|05v0|10v5|16v0|20v0

.PHONY: all netlist rtl cosim thin layout test unit logic signoff cal pending plots stress-table crossings crossings-blocks crossings-overload crossings-cal flow clean

all: thin netlist rtl cosim layout

# THIN-OXIDE RULE
thin:
	@if grep -n -E '$(THICK)' spice/*.spice xschem/*.sch xschem/*.sym; then \
	  echo "thick-oxide device names in spice/ or xschem/"; exit 1; fi

# TOP NETLIST
netlist: $(BUILD)/xschem/bluvane_top.spice

$(BUILD)/xschem/bluvane_top.spice: xschem/bluvane_top.sch $(wildcard xschem/*.sym) xschem/xschemrc
	mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../$(BUILD)/xschem bluvane_top.sch
	grep -q '^\.subckt bluvane_top ' $@ && grep -q 'bluvane_comp' $@

# CALIBRATION LOGIC AND ITS TABLE
rtl: $(BUILD)/rtl/trim_table.txt

$(BUILD)/rtl/trim_table.txt: rtl/bluvane_trim_pkg.sv rtl/bluvane_trim_dump.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -o $(BUILD)/rtl/bluvane_trim_dump.vvp rtl/bluvane_trim_pkg.sv rtl/bluvane_trim_dump.sv
	vvp -n $(BUILD)/rtl/bluvane_trim_dump.vvp +out=$(BUILD)/rtl > $(BUILD)/rtl/trim_dump.log
	! grep -q ERROR $(BUILD)/rtl/trim_dump.log
	test $$(grep -c '^[0-9]' $(BUILD)/rtl/trim_table.txt) -eq 16
	test $$(grep -c '^\.param' $(BUILD)/rtl/trim_table.spice) -eq 230

cosim: $(BUILD)/cosim/bluvane_cal.vvp

$(BUILD)/cosim/bluvane_cal.vvp: $(RTL) bench/cosim/bluvane_cal_cosim.sv bench/cosim/bluvane_cal_cosim.spice tools/cosim_build.sh
	bash tools/cosim_build.sh

# STANDARD-CELL FLOW OF THE CALIBRATION LOGIC
flow:
	bash flow/run.sh $(BUILD)/flow
	python3 tools/flow_report.py --work $(BUILD)/flow

# ATTENUATOR LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/bluvane_atten.gds doc/plots/atten_layout.png

# The drawn level shifter is compared with its schematic less the wire-load estimates, which
# its extraction replaces. The schematic keeps them for the shifters that are not drawn.
$(BUILD)/layout/bluvane_atten.gds: layout/bluvane_atten.tcl spice/bluvane_lvlshift.spice
	mkdir -p $(BUILD)
	$(MAGIC) layout/bluvane_atten.tcl > $(BUILD)/layout.log 2>&1 || { tail -n 20 $(BUILD)/layout.log; exit 1; }
	test -s $@ && test -s $(BUILD)/layout/bluvane_lvlshift.gds
	grep -v '^Cw' spice/bluvane_lvlshift.spice > $(BUILD)/layout/bluvane_lvlshift.spice
	grep -q '^XMN6B ' $(BUILD)/layout/bluvane_lvlshift.spice

doc/plots/atten_layout.png: $(BUILD)/layout/bluvane_atten.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# TESTS
# Each step records one result line; the summary is the README's closing line.
define record
	mkdir -p $(dir $(RESULTS)); if $(2); then echo "pass $(1)" >> $(RESULTS); else echo "FAIL $(1)" >> $(RESULTS); fi
endef

test: all
	rm -f $(RESULTS)
	$(MAKE) --no-print-directory unit logic signoff pending
	@echo "logic and measurement results:"; cat $(RESULTS)
	@python3 tools/summary.py $(RESULTS) $(BUILD)/test/unit.log

unit:
	mkdir -p $(BUILD)/test
	$(call record,measurement tests,bash tests/run_tests.sh 2>&1 | tee $(BUILD)/test/unit.log)

logic: rtl cosim
	$(call record,directed logic test,$(IVERILOG) -o $(BUILD)/rtl/bluvane_cal_directed_tb.vvp $(RTL) tb/bluvane_cal_directed_tb.sv && vvp -n $(BUILD)/rtl/bluvane_cal_directed_tb.vvp > $(BUILD)/rtl/directed.log && grep -q '^failures = 0$$' $(BUILD)/rtl/directed.log)
	$(call record,reset test,$(IVERILOG) -o $(BUILD)/rtl/bluvane_cal_reset_tb.vvp $(RTL) tb/bluvane_cal_reset_tb.sv && vvp -n $(BUILD)/rtl/bluvane_cal_reset_tb.vvp > $(BUILD)/rtl/reset.log && grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/reset.log)
	$(call record,verilator lint,verilator --lint-only -Wall --top-module bluvane_cal $(RTL))
	$(call record,yosys synthesis,yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $(RTL); synth -top bluvane_cal; stat")
	$(call record,co-simulation smoke test,ngspice -b tests/cases/cosim_smoke.sp > $(BUILD)/cosim/smoke.log 2>&1 && grep -q '^trim = 10$$' $(BUILD)/cosim/smoke.log && grep -q '^cycles = 46$$' $(BUILD)/cosim/smoke.log)

# The configurations run side by side: the attenuator's DRC, LVS and extraction are short and
# single-threaded beside the whole circuit's benches.
signoff:
	mkdir -p $(BUILD)/test && rm -f $(BUILD)/test/signoff_*.status
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { if signoff run $$config > $(BUILD)/test/signoff_$$name.log 2>&1; then echo pass; else echo FAIL; fi \
	    > $(BUILD)/test/signoff_$$name.status; } & \
	done; wait
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  tail -n 60 $(BUILD)/test/signoff_$$name.log; \
	  status=$$(cat $(BUILD)/test/signoff_$$name.status 2>/dev/null || echo FAIL); \
	  echo "$$status signoff run $$config: $$(tail -n 1 $(BUILD)/test/signoff_$$name.log)" >> $(RESULTS); \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# WHOLE CIRCUIT CALIBRATING AT TYPICAL
cal: all
	signoff sim signoff/bluvane.toml cal --corner tt

# DATASHEET PLOTS
# tools/plots.py writes the PNG files in doc/plots from the last signoff run.
plots:
	cd tools && python3 plots.py ../$(BUILD)/signoff/bluvane ../doc/plots

# DEVICE STRESS BY BLOCK
# tools/stress_table.py writes the datasheet's stress table from the logs of the last signoff run.
stress-table:
	python3 tools/stress_table.py $(BUILD)/signoff/bluvane/spec > $(BUILD)/stress_table.rst
	{ echo ".. generated by make stress-table (tools/stress_table.py) from the last signoff run"; echo; \
	  cat $(BUILD)/stress_table.rst; } > doc/stress_table.rst

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Run once outside CI with make -k, so that a missed row in one part leaves the other to run;
# doc/crossings.rst records the results.
CROSSINGS := signoff/crossings/bluvane_crossings.toml
CROSSING_CORNERS := ss_hot,ss_cold_high_supply,ff_cold,ff_hot_low_supply,ss_low_rc,ff_high_rc
CROSSING_BENCHES := trim s11 atten startup envdet comp lvlshift offset nf iip3 reference
CROSSING_JOBS ?= 8
# The calibration runs at every crossing of supply and temperature that no row of
# signoff/bluvane.toml covers.
CROSSING_CAL_CORNERS := ss_hot_high_supply,ss_cold_high_supply,ff_hot_low_supply,tt_cold_low_supply,tt_cold_high_supply,tt_hot_low_supply,tt_hot_high_supply

crossings: crossings-blocks crossings-overload crossings-cal

crossings-blocks: all
	mkdir -p $(BUILD)/crossings
	signoff sim -j $(CROSSING_JOBS) --out $(BUILD)/crossings/blocks $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 | tee $(BUILD)/crossings/blocks.log

crossings-overload: all
	mkdir -p $(BUILD)/crossings
	signoff sim -j $(CROSSING_JOBS) --out $(BUILD)/crossings/overload $(CROSSINGS) overload --corner ss_cold_high_supply \
	  | tee $(BUILD)/crossings/overload.log

crossings-cal: all
	mkdir -p $(BUILD)/crossings
	signoff sim -j $(CROSSING_JOBS) --out $(BUILD)/crossings/cal $(CROSSINGS) cal --corner $(CROSSING_CAL_CORNERS) \
	  --samples 0 | tee $(BUILD)/crossings/cal.log

clean:
	rm -rf $(BUILD)

# REAL-NUMBER MODEL
# model-params refreshes the committed parameters from the model bench at tt; model-sweep and
# model-calibration run outside CI, and doc/model.rst records them. The offset spread is the
# offset bench's 3-sigma figure at tt (0.322 dB) over three.
MODEL_PARAMS ?= model/params_tt.txt
MODEL_SIGMA_DB ?= 0.1073
MODEL_RUNS ?= 1000
MODEL_SV := model/bluvane_model.sv

.PHONY: model-params model-sweep model-calibration

model-params: all
	mkdir -p $(BUILD)/model
	signoff sim signoff/bluvane.toml model --corner tt --out $(BUILD)/model/tt
	{ echo "# generated by make model-params from the model bench at tt (bench/model.py)"; \
	  grep -v '^#' $(BUILD)/model/tt/spec/model/tt/model_params.txt; } > model/params_tt.txt

$(BUILD)/model/sweep.vvp: $(MODEL_SV) model/bluvane_model_sweep.sv
	mkdir -p $(BUILD)/model
	$(IVERILOG) -o $@ $^

$(BUILD)/model/cal.vvp: $(RTL) $(MODEL_SV) model/bluvane_model_cal.sv
	mkdir -p $(BUILD)/model
	$(IVERILOG) -o $@ $^

model-sweep: rtl $(BUILD)/model/sweep.vvp
	python3 tools/model_sweep.py --vvp $(BUILD)/model/sweep.vvp --params $(MODEL_PARAMS) --out $(BUILD)/model/sweep.txt

model-calibration: $(BUILD)/model/cal.vvp
	vvp -n $< +model_params=$(MODEL_PARAMS) +sigma_db=$(MODEL_SIGMA_DB) +runs=$(MODEL_RUNS) +seed=1 \
	  | tee $(BUILD)/model/calibration.txt
	grep -q '^inside_fraction = ' $(BUILD)/model/calibration.txt
