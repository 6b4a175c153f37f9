create_clock -name clk_ref -period 2500.0000 [get_ports {clk_ref}]
set_load -pin_load 2.0000 [get_ports {fail}]
