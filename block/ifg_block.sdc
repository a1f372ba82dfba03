# ifguard wave 1 block: one clock
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports din]
set_output_delay 0.2 -clock clk [get_ports {count[*] dout}]
set_load 0.005 [all_outputs]
