# Timing constraints of msc_logic, in ps as the ASAP7 libraries are

create_clock -name clk_ref -period 2500 [get_ports clk_ref]
create_clock -name clk_div -period 500 [get_ports clk_div]

# The CLK_DIV domain only meets CLK_REF through two-flop synchronisers.
set_clock_groups -asynchronous -group {clk_ref} -group {clk_div}

# EARLY settles 30 to 100 ps after a CLK_REF edge and holds until the next one.
set_input_delay 100 -clock clk_ref [get_ports early]
set_input_delay 500 -clock clk_ref [get_ports {addr[*] wdata[*] we}]
set_input_transition 20 [all_inputs]

# Codes and enables reach the analog blocks within the period, and INJ_EN, launched
# on the falling edge, before the rising edge that fires the pulse.
set_output_delay 0 -clock clk_ref [all_outputs]
set_load 2 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
