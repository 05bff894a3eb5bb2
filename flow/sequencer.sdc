# ----------------------------------------------------------------------------
# sequencer.sdc    constraints of the wake-up sequencer
# ----------------------------------------------------------------------------

current_design isoclocksigma_seq

# Bench clock, 12.8 MHz
set clk_period 78.125
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n enable mode_request}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {pd rst mode ready}]
set_load 0.02 [get_ports {pd rst mode ready}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
