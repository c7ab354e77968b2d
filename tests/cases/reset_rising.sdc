create_clock -name clk -period 500 [get_ports clk]
set_input_transition 0.3 [get_ports clk]

set_input_delay -clock clk -max 60 [get_ports bitstream]
set_input_delay -clock clk -min 2 [get_ports bitstream]

# reset released a few ns after CLK rises
set_input_delay -clock clk -max 10 [get_ports rst_n]
set_input_delay -clock clk -min 2 [get_ports rst_n]
set_input_transition 0.5 [get_ports rst_n]

set_input_delay -clock clk -max 100 [get_ports {dec[*] offset_in[*] offset_wr}]
