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
