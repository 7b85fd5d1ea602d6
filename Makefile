# ALKIR build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/alkir.toml
ARRAY_CONFIG := signoff/alkir_array.toml
CORNER ?= tt
SIM_DIR = build/signoff/alkir.sim.$(1)/spec/$(1)/$(2)

.PHONY: all rtl array layout array-taps check test signoff pending converter plots tables blocks crossed flow clean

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

plots:
	$(PYTHON) tools/plot_codes.py $(call SIM_DIR,converter_dc,$(CORNER))/converter.dat build/converter_codes.png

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
