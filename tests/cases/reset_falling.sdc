create_clock -name clk -period 500 [get_ports clk]
set_input_transition 0.6 [get_ports clk]

# reset released after the falling edge
set_input_delay -clock clk -clock_fall -max 1.3 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports rst_n]
set_input_transition -max 0.35 [get_ports rst_n]
set_input_transition -min 0.15 [get_ports rst_n]

set_input_delay -clock clk -min 2 [get_ports {dec[*] offset_in[*] offset_wr}]
