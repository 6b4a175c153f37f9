# Timing constraints of msc_logic, in ps as the ASAP7 libraries are

create_clock -name clk_ref -period 2500 [get_ports clk_ref]
create_clock -name clk_div -period 500 [get_ports clk_div]

# clock crossings
# Both directions end in two-flop synchronisers, so we bound the data path alone by one CLK_DIV
# period, which keeps the Gray bus to one bit in flight at the CLK_REF sample. OpenSTA has no
# -datapath_only, and -ignore_clock_latency with the hold check dropped does the same.
set_max_delay 500 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_max_delay 500 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]

# EARLY from the latch
# It settles after the latch clock LCLK, whose delay behind the rising edge grows with SKEW, so at the
# slow corner later than 100 ps. It is captured on the falling edge, and 400 ps bounds that settling
# while leaving the path to the capture flop most of the half period.
set_input_delay -min 30 -clock clk_ref [get_ports early]
set_input_delay -max 400 -clock clk_ref [get_ports early]

# bus
set_input_delay 500 -clock clk_ref [get_ports {addr[*] wdata[*] we}]
set_input_transition 20 [all_inputs]

# codes and enables
# SKEW and INJ_EN leave on the falling edge but keep their output delay against the rising
# edge, which gives them the half period, while DAC and band codes get the whole period.
set_output_delay 0 -clock clk_ref [all_outputs]
set_load 2 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
