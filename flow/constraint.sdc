current_design adc

# clock from the CLK pin, 1 ns edges
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_input_transition 0.6 [get_ports clk]

# bit from the SR latch, valid after the comparator decides on p1
set_input_delay -clock clk -max 60 [get_ports bitstream]
set_input_delay -clock clk -min 2 [get_ports bitstream]
set_input_transition 1.0 [get_ports bitstream]

# reset released by the clock generator after CLK falls, half a period from the capturing edge
# arrival and 20 to 80 % edge at the port span the reset_release testbench's corners and ff, -40 C, 1.98 V
set_input_delay -clock clk -clock_fall -max 1.8 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.8 [get_ports rst_n]
set_input_transition -max 0.3 [get_ports rst_n]
set_input_transition -min 0.1 [get_ports rst_n]

# asynchronous test and calibration requests
# only the first synchroniser flop sees each, so a bound from the port covers that path alone
set_input_delay -clock clk 0 [get_ports {test cal}]
set_input_transition 0.5 [get_ports {test cal}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {test cal}]
set_false_path -hold -from [get_ports {test cal}]

# ratio and offset register writes from the host, launched by the same CLK
set_input_delay -clock clk -max 100 [get_ports {dec[*] offset_in[*] offset_wr}]
set_input_delay -clock clk -min 2 [get_ports {dec[*] offset_in[*] offset_wr}]
set_input_transition 1.0 [get_ports {dec[*] offset_in[*] offset_wr}]

# outputs into the analog switch logic
set_output_delay -clock clk -max 50 [get_ports {short done pass}]
set_output_delay -clock clk -min 0 [get_ports {short done pass}]
set_load 0.010 [get_ports {short done pass}]

# words, flags and the offset register to the host
set_output_delay -clock clk -max 100 [get_ports {dout[*] drdy cal_done offset_out[*]}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] drdy cal_done offset_out[*]}]
set_load 0.010 [get_ports {dout[*] drdy cal_done offset_out[*]}]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
