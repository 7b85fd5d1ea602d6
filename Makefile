# ALKIR build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/alkir.toml
ARRAY_CONFIG := signoff/alkir_array.toml
CORNER ?= tt
SIM_DIR = build/signoff/alkir.sim.$(1)/spec/$(1)/$(2)

.PHONY: all setup rtl array layout array-taps check test signoff pending converter model model-build agreement top-plate calibration-corners plots datasheet tables blocks crossed flow cpu-table clean

all: setup rtl array layout converter plots

include rtl/sequencer.mk

# Install the Python packages that the scripts import, once a machine
PIP_PACKAGES := numpy pytest matplotlib gdstk
SETUP_STAMP := build/setup.done

setup: $(SETUP_STAMP)

$(SETUP_STAMP):
	@mkdir -p $(dir $@)
	$(PYTHON) -c "import numpy, pytest, matplotlib, gdstk" 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore $(PIP_PACKAGES)
	@touch $@

rtl: build/rtl/alkir_sequencer.vvp

# Model bench binary: the clocked model and the draw loop in one Verilator
# build. The flags file changes only when the flags or the Verilator version
# do, so either one rebuilds the binary. Verilator unrolls the model's loops
# over nets and columns unless told not to, which gives hundreds of megabytes
# of C++.
MODEL_BUILD_DIR := build/model_bench
MODEL_BINARY := $(MODEL_BUILD_DIR)/obj/model_bench
MODEL_SOURCES := rtl/alkir_sequencer.sv model/alkir_adc.sv model/alkir_model_tb.sv
MODEL_INCLUDES := model/alkir_converter.svh
VERILATOR_FLAGS := --binary --timing -Wno-fatal -Wno-lint -Wno-style --unroll-count 1 --unroll-stmts 1 \
	-CFLAGS -O2 -MAKEFLAGS OPT_FAST=-O2 -j 1
MODEL_FLAGS_FILE := $(MODEL_BUILD_DIR)/flags.txt

model-build: $(MODEL_BINARY)

$(MODEL_FLAGS_FILE): FORCE
	@mkdir -p $(dir $@)
	@printf '%s\n%s\n' '$(VERILATOR_FLAGS)' "$$(verilator --version)" > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_INCLUDES) $(MODEL_FLAGS_FILE)
	rm -rf $(MODEL_BUILD_DIR)/obj
	verilator $(VERILATOR_FLAGS) --top-module alkir_model_tb -Imodel -Mdir $(MODEL_BUILD_DIR)/obj \
	    -o model_bench $(MODEL_SOURCES) > $(MODEL_BUILD_DIR)/verilator.log 2>&1 || \
	    { tail -20 $(MODEL_BUILD_DIR)/verilator.log; exit 1; }
	test -x $@

.PHONY: FORCE
FORCE:

# Rebuild the generated array netlist and fail if the committed copy differs
array:
	@mkdir -p build
	$(PYTHON) tools/gen_cdac_array.py build/alkir_cdac_array.sp
	cmp build/alkir_cdac_array.sp spice/alkir_cdac_array.sp

# Draw the unit array of one half (GDS under build/layout, plot under doc)
layout: setup
	$(PYTHON) layout/alkir_cdac_array.py

# The drawn array's filter on its extraction at every corner, one corner a run
array-taps: setup layout
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(ARRAY_CONFIG) array_taps --corner $$corner --out build/array_taps_$$corner || exit 1; \
	done

converter: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) converter_dc --corner $(CORNER)

# Real-number model at one corner: parameters from block simulations, the
# draw loop over 1000 mismatch draws, the full-scale tone and the noisy trim
# search
model: setup layout model-build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model_$(CORNER)

# Transistors against the model on one 1.25 MHz tone
agreement: rtl layout
	$(SIGNOFF) sim $(CONFIG) agreement --corner $(CORNER) --out build/agreement_$(CORNER)

# The top plates at the first decision on a 20.3 MHz tone, transistors against
# the model, at tt
top-plate: rtl layout
	$(SIGNOFF) sim $(CONFIG) top_plate --corner tt --out build/top_plate_tt

plots:
	$(PYTHON) tools/plot_codes.py $(call SIM_DIR,converter_dc,$(CORNER))/converter.dat build/converter_codes.png

# Datasheet: the runs behind its plots and power table, then the plots and
# the generated sections of doc/datasheet.md. The model and agreement runs go
# two at a time. converter_dc runs alone because it simulates 80 and 120 MHz
# side by side. The array's own row comes from array-taps. DATASHEET_VALUES
# adds run folders (those of a sign-off run, say) to the table of rows.
DATASHEET_DIR := build/datasheet
DATASHEET_RUNS := model:tt agreement:tt agreement:ss_cold agreement:ff_hot
DATASHEET_VALUES ?=

datasheet: setup rtl layout model-build array-taps
	@mkdir -p $(DATASHEET_DIR)
	@printf '%s\n' $(subst :, ,$(DATASHEET_RUNS)) | paste -d ' ' - - | xargs -P 2 -L 1 sh -c \
	    '$(SIGNOFF) sim $(CONFIG) $$0 --corner $$1 --out $(DATASHEET_DIR)/$${0}_$$1 \
	    > $(DATASHEET_DIR)/$${0}_$$1.log 2>&1; status=$$?; echo "$$0 $$1 exit $$status"; exit $$status'
	$(SIGNOFF) sim $(CONFIG) converter_dc --corner tt --out $(DATASHEET_DIR)/converter_dc_tt \
	    > $(DATASHEET_DIR)/converter_dc_tt.log 2>&1
	$(PYTHON) tools/datasheet.py --model $(DATASHEET_DIR)/model_tt \
	    --agreement $(DATASHEET_DIR)/agreement_tt $(DATASHEET_DIR)/agreement_ss_cold $(DATASHEET_DIR)/agreement_ff_hot \
	    --converter $(DATASHEET_DIR)/converter_dc_tt \
	    --values build/array_taps_tt build/array_taps_ss_cold build/array_taps_ff_hot $(DATASHEET_VALUES)

tables:
	$(PYTHON) tools/gmid_sweep.py

# Trim search through calibration frames on the whole converter at ss_cold
# and ff_hot (design-review case R7), outside CI. signoff sim draws at least
# two mismatch samples, so each corner runs seeds 1 and 2 one after the other,
# and the two corners run side by side.
CALIBRATION_VVP := build/rtl/alkir_calibration_cosim.vvp
CALIBRATION_DIR := build/calibration_corners

$(CALIBRATION_VVP): rtl/tb/alkir_calibration_cosim.sv rtl/tb/alkir_calibration_host.sv rtl/alkir_sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s alkir_calibration_cosim -o $@ $^

calibration-corners: setup rtl layout $(CALIBRATION_VVP)
	@mkdir -p $(CALIBRATION_DIR)
	@printf '%s\n' ss_cold ff_hot | xargs -P 2 -I CORNER sh -c \
	    '$(SIGNOFF) sim $(CONFIG) converter_calibration_search --corner CORNER --samples 2 -j 1 \
	    --out $(CALIBRATION_DIR)/CORNER > $(CALIBRATION_DIR)/CORNER.log 2>&1; status=$$?; \
	    cat $(CALIBRATION_DIR)/CORNER.log; echo "calibration search at CORNER exit $$status"; exit $$status'
	@grep -H "^frame \|^sign \|^CALH-high\|^comparator offset\|^code = \|^frames = \|^ngspice_cpu_s" \
	    $(CALIBRATION_DIR)/*/spec/converter_calibration_search/*/run.log $(CALIBRATION_DIR)/*/spec/converter_calibration_search/*/post.log

# Stock OpenROAD flow of the sequencer, figures for the flow rows
flow:
	$(PYTHON) flow/run_flow.py

# Block decks that cover design-review cases, run one after another because
# runs of one bench share a build folder
blocks: rtl layout
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) switch_share --corner $$corner || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) bootstrap_stress --corner $$corner || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) tap_balance --corner $$corner || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) sequencer_cosim --corner $$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) converter_dc_negative --corner ff_hot

# Each block's shortest bench at the crossed corners, three runs at a time
CROSSED_CORNERS := ss_hot ff_cold fs_cold fs_hot sf_cold sf_hot ss_cold_passive_low ff_hot_passive_high
CROSSED_BENCHES := comparator_delay trim_range switch_share bootstrap_stress tap_balance noise

crossed: rtl layout
	@mkdir -p build/crossed
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	    echo $$corner $$bench; done; done | xargs -P 3 -n 2 sh -c \
	    '$(SIGNOFF) sim benches/crossed_corners.toml $$1 --corner $$0 --out build/crossed/$$0.$$1 \
	    > build/crossed/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@grep -h "^row\|^[a-z_]* [a-z_]*: " build/crossed/*.log

test: setup rtl array
	$(PYTHON) -m pytest -q tests
	$(MAKE) sequencer-test

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run both configurations side by side, print their reports, the open items
# and the CPU table whatever the verdicts, then fail if either failed
signoff: setup rtl layout model-build
	@mkdir -p build
	@$(SIGNOFF) run $(ARRAY_CONFIG) > build/signoff_array.log 2>&1 & array=$$!; \
	$(SIGNOFF) run $(CONFIG) > build/signoff_converter.log 2>&1; converter=$$?; \
	wait $$array; array_status=$$?; \
	cat build/signoff_array.log build/signoff_converter.log; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory cpu-table; table=$$?; \
	echo "exit codes: $(ARRAY_CONFIG) $$array_status, $(CONFIG) $$converter, cpu-table $$table"; \
	test $$array_status -eq 0 && test $$converter -eq 0 && test $$table -eq 0

# Process CPU of every bench run of the last sign-off runs, by corner and
# planted fault
cpu-table:
	$(PYTHON) tools/cpu_table.py build/signoff

check: test signoff

clean:
	rm -rf build
