# Taulis build and bench targets

SHELL := /bin/bash
BUILD := build
VENV := $(BUILD)/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= tt
VDD ?=
TEMP ?=
# one run a processor that this process may use
JOBS ?= $(shell nproc)
OUT ?= $(BUILD)/signoff/make
MODEL_OUT := $(BUILD)/signoff/model
RUN ?= $(BUILD)/signoff
RUN_NAME ?= sign-off run of commit $(shell git describe --always --dirty)
LOCKED_CORNERS := tt,ss_cold,ss_hot,ff_hot
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_low_passives,ff_hot_high_passives
CROSSING_BENCHES := wake buffer_dc stress tb
SKEWED_CORNERS := sf_cold_hv,sf_hot_hv,fs_cold_hv,fs_hot_hv,sf_cold_lv,sf_hot_lv,fs_cold_lv,fs_hot_lv
SKEWED_BENCHES := stress

# map a process name onto the locked corner of that process
corner_name = $(if $(filter ss,$(CORNER)),ss_hot,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))
at_args = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all venv rtl layout layout-png coupling views tb wake testmode model sweep logic flow datasheet crossings crossings-stress phase-mismatch zero-window stress-deck pytest check clean

all: venv rtl layout

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3.11 -m venv $(VENV) || /usr/bin/python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

rtl: $(BUILD)/rtl/taulis_logic.vvp

$(BUILD)/rtl/taulis_logic.vvp: rtl/taulis_sequencer.sv rtl/taulis_zero.sv rtl/taulis_logic.sv rtl/taulis_logic_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s taulis_logic_cosim $^

# drawn blocks, and the macro around them
CORE_SCRIPTS := layout/taulis_core.py layout/capacitors.py layout/switch.py layout/driver.py layout/devices.py layout/layers.py
BUFFER_SCRIPTS := layout/taulis_buffer.py layout/driver.py layout/devices.py layout/layers.py
MACRO_SCRIPTS := layout/taulis.py layout/taulis_core.py layout/devices.py layout/layers.py
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/taulis_logic/base
LOGIC_GDS := $(FLOW_RESULTS)/6_final.gds
LOGIC_NETLIST ?= $(BUILD)/flow/taulis_logic.spice

layout: $(BUILD)/layout/taulis_core.gds $(BUILD)/layout/taulis_buffer.gds $(BUILD)/layout/taulis.gds

$(BUILD)/layout/taulis_core.gds: $(VENV)/.done $(CORE_SCRIPTS)
	mkdir -p $(dir $@)
	python3 layout/taulis_core.py $@

$(BUILD)/layout/taulis_buffer.gds: $(VENV)/.done $(BUFFER_SCRIPTS)
	mkdir -p $(dir $@)
	python3 layout/taulis_buffer.py $@

$(BUILD)/layout/taulis.gds: $(VENV)/.done $(MACRO_SCRIPTS) $(BUILD)/layout/taulis_core.gds $(BUILD)/layout/taulis_buffer.gds $(LOGIC_GDS)
	python3 layout/taulis.py $(BUILD)/layout/taulis_core.gds $(BUILD)/layout/taulis_buffer.gds $(LOGIC_GDS) $@

# input-to-top-plate coupling of the core and of the macro, from Magic's extraction
coupling: layout flow
	signoff extract signoff/taulis_core.toml taulis_core
	signoff extract signoff/taulis_macro.toml taulis
	python3 -m tools.coupling $(BUILD)/extracted/taulis_core.spice --cell taulis_core
	python3 -m tools.coupling $(BUILD)/extracted/taulis.spice --cell taulis

layout-png: layout
	python3 layout/render.py $(BUILD)/layout/taulis_core.gds doc/taulis_core_layout.png
	python3 layout/render.py $(BUILD)/layout/taulis.gds doc/taulis_layout.png 800 860

# the logic block's routed layout and its netlist for the macro's LVS
flow: $(LOGIC_GDS) $(LOGIC_NETLIST)

$(LOGIC_GDS) $(LOGIC_NETLIST) &: $(VENV)/.done rtl/taulis_sequencer.sv rtl/taulis_zero.sv rtl/taulis_logic.sv $(wildcard flow/*)
	python3 flow/run.py $(BUILD)/flow --strict
	python3 flow/lvs_netlist.py $(BUILD)/flow

# views of the macro for an integrator
MACRO_GDS ?= $(BUILD)/layout/taulis.gds
VIEWS := $(BUILD)/views

views: layout $(VIEWS)/taulis.gds $(VIEWS)/taulis.lef $(VIEWS)/taulis.spice $(VIEWS)/taulis.v
	python3 -m tools.views check $(VIEWS)

$(VIEWS)/taulis.gds: $(MACRO_GDS)
	mkdir -p $(dir $@)
	cp $< $@

$(VIEWS)/taulis.lef: $(VIEWS)/taulis.gds layout/lef.py layout/lef.tcl ip/taulis.spice tools/views.py $(VENV)/.done
	python3 layout/lef.py $< $@ --log $(BUILD)/views_lef.log

$(VIEWS)/taulis.spice: ip/taulis.spice $(wildcard ip/taulis_*.spice) $(LOGIC_NETLIST) tools/views.py $(VENV)/.done
	mkdir -p $(dir $@)
	python3 -m tools.views netlist ip/taulis.spice $(LOGIC_NETLIST) $@

# Compile the view with both readers an integrator may use before it is kept
$(VIEWS)/taulis.v: rtl/taulis.sv rtl/taulis_sequencer.sv rtl/taulis_zero.sv rtl/taulis_logic.sv
	mkdir -p $(dir $@)
	cat $^ > $@.new
	iverilog -g2012 -o /dev/null -s taulis $@.new
	yosys -q -p "read_slang $@.new --top taulis; hierarchy -check -top taulis"
	mv $@.new $@

tb: all
	signoff sim signoff/taulis.toml tb --corner $(corner_name) $(at_args) -j $(JOBS) --out $(OUT)

wake: all
	signoff sim signoff/taulis.toml wake -j $(JOBS) --out $(OUT)
	@for log in $(OUT)/spec/wake/*/run.log; do echo "$$log"; grep -E "^wake: edge|^first_settled_edge" $$log; done

testmode: all
	signoff sim signoff/taulis.toml testmode -j $(JOBS) --out $(OUT)
	@for log in $(OUT)/spec/testmode/*/command.log; do echo "$$log"; grep -E "^(read_|side |residual_mv|first_read)" $$log; done

model: all
	signoff sim signoff/taulis.toml model tb --corner $(corner_name) $(at_args) -j $(JOBS) --out $(MODEL_OUT)
	@echo "Model beside the transistors:"
	@grep -h -E "^(model: side|[a-z_]+_(db|ohm|ff|mv|ps|uv|pct)|bottom_share|spur_bin) " $(MODEL_OUT)/spec/model/*/command.log
	@grep -h -E "^sfdr_db" $(MODEL_OUT)/spec/tb/*/post.log | sed 's/^/transistors, extracted core: /'

sweep: all
	signoff sim signoff/taulis.toml model --corner $(corner_name) -j $(JOBS) --out $(MODEL_OUT)
	python3 -m model.sweep $(MODEL_OUT)/spec/model/$(corner_name)/model_parameters.json --out doc/model_sweep.csv \
		--run-name "the model bench at $(corner_name) on commit $(shell git describe --always --dirty)"

# Rewrite the logic block's netlist after the flow, which shares build/flow with `make flow`
logic: venv
	python3 tb/logic.py $(BUILD)/logic --strict
	python3 flow/run.py $(BUILD)/flow --strict
	python3 flow/lvs_netlist.py $(BUILD)/flow

datasheet: venv
	python3 -m tools.datasheet_table $(RUN) --run-name "$(RUN_NAME)"
	python3 -m tools.datasheet_plots $(RUN) --run-name "$(RUN_NAME)"

crossings: all
	signoff sim tb/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.log
	signoff sim tb/crossings.toml $(SKEWED_BENCHES) --corner $(SKEWED_CORNERS) -j $(JOBS) --out $(BUILD)/crossings_skewed | tee $(BUILD)/crossings_skewed.log

# the stress bench alone at every locked corner and every crossing, skewed ones included
# It needs the core and the buffer alone, not the macro's routed block.
crossings-stress: venv rtl $(BUILD)/layout/taulis_core.gds $(BUILD)/layout/taulis_buffer.gds
	signoff sim tb/crossings.toml stress --corner $(LOCKED_CORNERS),$(CROSSING_CORNERS),$(SKEWED_CORNERS) -j $(JOBS) --out $(BUILD)/crossings_stress | tee $(BUILD)/crossings_stress.log

# zero-input requests stepped across cal's window on the whole extracted macro
zero-window: all views
	signoff sim tb/zero_window.toml zero_window --corner ss_cold,ff_hot -j $(JOBS) --out $(BUILD)/zero_window | tee $(BUILD)/zero_window.log

# on's rise after off's over mismatch, where its margin is least
# SCHEMATIC=1 simulates the core's schematic in place of its extraction.
PHASE_CORNER := ff_hot_high_passives
PHASE_SAMPLES := 30
PHASE_RUN_NAME ?= make phase-mismatch on commit $(shell git describe --always --dirty)
phase-mismatch: venv rtl $(BUILD)/layout/taulis_core.gds $(BUILD)/layout/taulis_buffer.gds
	signoff sim tb/phase_mismatch.toml stress --corner $(PHASE_CORNER) --samples $(PHASE_SAMPLES) $(if $(SCHEMATIC),--schematic) -j $(JOBS) --out $(BUILD)/phase_mismatch | tee $(BUILD)/phase_mismatch.log
	python3 -m tools.phase_mismatch $(BUILD)/phase_mismatch --corner $(PHASE_CORNER) --samples $(PHASE_SAMPLES) --out doc/phase_mismatch.csv \
		--run-name "$(PHASE_RUN_NAME)"

stress-deck:
	python3 tools/stress_deck.py

pytest: venv
	python3 -m pytest -q tests

check: all views pytest
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	set -o pipefail; status=0; \
	signoff run signoff/taulis_core.toml -j $(JOBS) | tee $(BUILD)/signoff_core.log || status=$$?; \
	signoff run signoff/taulis_buffer.toml -j $(JOBS) | tee $(BUILD)/signoff_buffer.log || status=$$?; \
	signoff run signoff/taulis.toml -j $(JOBS) | tee $(BUILD)/signoff.log || status=$$?; \
	signoff run signoff/taulis_macro.toml -j $(JOBS) | tee $(BUILD)/signoff_macro.log || status=$$?; \
	echo "Run time of each bench:"; \
	python3 tools/bench_times.py $(BUILD)/signoff/taulis_core/spec || status=1; \
	python3 tools/bench_times.py $(BUILD)/signoff/taulis_buffer/spec || status=1; \
	python3 tools/bench_times.py $(BUILD)/signoff/taulis/spec || status=1; \
	python3 tools/bench_times.py $(BUILD)/signoff/taulis_macro/spec || status=1; \
	tail -n 1 $(BUILD)/signoff_core.log; \
	tail -n 1 $(BUILD)/signoff_buffer.log; \
	tail -n 1 $(BUILD)/signoff.log; \
	tail -n 1 $(BUILD)/signoff_macro.log; \
	exit $$status

clean:
	rm -rf $(BUILD)
