# ALKIR build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/alkir.toml
ARRAY_CONFIG := signoff/alkir_array.toml
CORNER ?= tt
SIM_DIR = build/signoff/alkir.sim.$(1)/spec/$(1)/$(2)

.PHONY: all rtl array layout array-taps check test signoff pending converter model agreement top-plate plots datasheet tables blocks crossed flow clean

all: rtl array layout converter plots

include rtl/sequencer.mk

rtl: build/rtl/alkir_sequencer.vvp

# Rebuild the generated array netlist and fail if the committed copy differs
array:
	@mkdir -p build
	$(PYTHON) tools/gen_cdac_array.py build/alkir_cdac_array.sp
	cmp build/alkir_cdac_array.sp spice/alkir_cdac_array.sp

# Draw the unit array of one half (GDS under build/layout, plot under doc)
layout:
	$(PYTHON) layout/alkir_cdac_array.py

# The drawn array's filter on its extraction at every corner. It stands in for
# the array_rejection row of signoff run, which refuses a deck with no supply.
# One corner a run: over several corners signoff sim refuses the deck as
# signoff run does.
ARRAY_TAPS = for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(ARRAY_CONFIG) array_taps --corner $$corner --out build/array_taps_$$corner || exit 1; \
	done

array-taps: layout
	$(ARRAY_TAPS)

converter: rtl layout
	$(SIGNOFF) sim $(CONFIG) converter_dc --corner $(CORNER)

# Real-number model at one corner: parameters from block simulations, the
# draw loop over 1000 mismatch draws, the full-scale tone and the noisy trim
# search
model: layout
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

datasheet: rtl layout array-taps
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

test: rtl array
	$(PYTHON) -m pytest -q tests
	$(MAKE) sequencer-test

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run both configurations and the array's filter bench side by side, print
# their reports and the open items whatever the verdicts, then fail if any
# of them failed
signoff: rtl layout
	@mkdir -p build
	@($(ARRAY_TAPS)) > build/array_taps.log 2>&1 & taps=$$!; \
	$(SIGNOFF) run $(ARRAY_CONFIG) > build/signoff_array.log 2>&1 & array=$$!; \
	$(SIGNOFF) run $(CONFIG) > build/signoff_converter.log 2>&1; converter=$$?; \
	wait $$array; array_status=$$?; wait $$taps; taps_status=$$?; \
	cat build/array_taps.log build/signoff_array.log build/signoff_converter.log; \
	$(MAKE) --no-print-directory pending; \
	echo "exit codes: array-taps $$taps_status, $(ARRAY_CONFIG) $$array_status, $(CONFIG) $$converter"; \
	test $$taps_status -eq 0 && test $$array_status -eq 0 && test $$converter -eq 0

check: test signoff

clean:
	rm -rf build
