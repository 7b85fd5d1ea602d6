# ALKIR sequencer build and test

SEQUENCER_SOURCES := rtl/alkir_sequencer_cosim.sv rtl/alkir_sequencer.sv
SEQUENCER_VVP     := build/rtl/alkir_sequencer.vvp
SEQUENCER_TB_VVP  := build/rtl/alkir_sequencer_tb.vvp

.PHONY: sequencer sequencer-test sequencer-synth

sequencer: $(SEQUENCER_VVP)

# Compile the wrapper first so that its timescale reaches the sequencer
$(SEQUENCER_VVP): $(SEQUENCER_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s alkir_sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

$(SEQUENCER_TB_VVP): rtl/tb/alkir_sequencer_tb.sv rtl/alkir_sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s alkir_sequencer_tb -o $@ $^

sequencer-test: $(SEQUENCER_TB_VVP)
	vvp -n $(SEQUENCER_TB_VVP)

sequencer-synth:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/alkir_sequencer_synth.log \
		-p "read_slang rtl/alkir_sequencer.sv; synth -top alkir_sequencer; check -assert; stat"

# Reset test of the logic_reset row
SEQUENCER_RESET_VVP := build/rtl/alkir_sequencer_reset_tb.vvp

.PHONY: logic-reset

$(SEQUENCER_RESET_VVP): rtl/tb/alkir_sequencer_reset_tb.sv rtl/alkir_sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s alkir_sequencer_reset_tb -o $@ $^

logic-reset: $(SEQUENCER_RESET_VVP)
	vvp -n $(SEQUENCER_RESET_VVP)

# Logic bench of the logic_bench row: the sequencer around the model of an
# ideal part, failed checks printed as 'failures = N'
LOGIC_BENCH_DIR        := build/logic_bench
LOGIC_BENCH_TB         := rtl/tb/alkir_logic_tb.sv
LOGIC_BENCH_PARAMETERS := $(LOGIC_BENCH_DIR)/ideal_parameters.txt
LOGIC_BENCH_VVP        := $(LOGIC_BENCH_DIR)/alkir_logic_tb.vvp
LOGIC_BENCH_LOG        := $(LOGIC_BENCH_DIR)/logic_bench.log
LOGIC_BENCH_FLAGS      :=

.PHONY: logic-bench

# Write the parameters and compile on every run, so a patched copy never
# reuses an older image. Fail on a crash, a fatal error or a missing figure
# line. The row judges the figure itself.
logic-bench:
	@mkdir -p $(LOGIC_BENCH_DIR)
	@rm -f $(LOGIC_BENCH_DIR)/status $(LOGIC_BENCH_VVP)
	@python3 model/ideal_parameters.py $(LOGIC_BENCH_PARAMETERS)
	@iverilog -g2012 -I model -s alkir_logic_tb -o $(LOGIC_BENCH_VVP) $(LOGIC_BENCH_TB) model/alkir_adc.sv \
	    rtl/alkir_sequencer.sv
	@{ vvp -n $(LOGIC_BENCH_VVP) +parameters=$(LOGIC_BENCH_PARAMETERS) $(LOGIC_BENCH_FLAGS); \
	   echo $$? > $(LOGIC_BENCH_DIR)/status; } 2>&1 | tee $(LOGIC_BENCH_LOG)
	@status=$$(cat $(LOGIC_BENCH_DIR)/status 2>/dev/null); \
	if [ "$$status" != 0 ]; then \
	    echo "logic bench: the simulation stopped with status '$$status'"; exit 1; fi; \
	if [ "$$(grep -c -E '^failures = [0-9]+$$' $(LOGIC_BENCH_LOG))" != 1 ]; then \
	    echo "logic bench: the simulation printed no single 'failures = N' line"; exit 1; fi
