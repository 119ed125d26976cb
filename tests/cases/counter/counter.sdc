# Clock, drive and load of the isolated counter, in ns and pF
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# INPUTS
set_input_transition 0.1 [get_ports {en clr sleep sleep_b}]
set_input_delay 0.5 -clock clk [get_ports {en clr sleep sleep_b}]

# OUTPUTS
set_output_delay 0.5 -clock clk [get_ports {count[*] tc}]
set_load 0.005 [get_ports {count[*] tc}]
