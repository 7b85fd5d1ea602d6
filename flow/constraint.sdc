# ALKIR sequencer constraints

current_design alkir_sequencer

# Define the 80 MHz clock
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Model the drivers and loads at the ports
set data_inputs [get_ports {rst_n cal dec trim}]
set control_outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 $control_outputs

# Budget the comparator decision
# DEC comes from the StrongARM latch, which fires at the rising edge and
# decides within 2.5 ns at the slow corner. A further 1 ns covers the clock
# buffer between CLK and the comparator clock.
set_input_delay -clock clk -max 3.5 [get_ports dec]
set_input_delay -clock clk -min 0.2 [get_ports dec]

# Budget the inputs from the chip's own logic
set_input_delay -clock clk -max 2.5 [get_ports {rst_n cal trim}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n cal trim}]

# Drop the removal check on rst_n
# The release of rst_n is asynchronous to CLK and goes through a two-flop
# synchroniser, so only its recovery against the next edge is timed.
set_false_path -hold -from [get_ports rst_n]

# Budget the outputs against both edges
# Every output can change at either clock edge, and the driver cells must see
# it settled 2 ns ahead of the following edge, so each output path gets a
# half cycle less 2 ns.
set_output_delay -clock clk -max 2.0 $control_outputs
set_output_delay -clock clk -min 0.0 $control_outputs
set_output_delay -clock clk -clock_fall -max 2.0 -add_delay $control_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $control_outputs
