reset_release: RSTN against CLK at the pin, into the routed logic's reset input
.include ../circuits/clockgen.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vddd=1.8

* trtol=1 places the edges' time points within a few ps of a run at a 0.02 ns ceiling
.option trtol=1

vdd vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock 2 MHz, 1 ns edges, 50 ohm
vclk clksrc 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
rpd pdsrc pd 50
vshort shortsrc 0 0
rshort shortsrc short 1k

xclock vdda 0 clk pd short p1 p1d p2 p2d p1v p1s c1 c2 rst rstn clockgen

.include clock_loads.inc

* rst_n of the routed logic: its wire as the flow's parasitics give it, into the input buffer, whose
* output net carries 50 loads of the reset tree
rwire rstn rstn_pin 22.5
cwire rstn 0 0.55f
cwirepin rstn_pin 0 0.55f
xinput rstn_pin 0 0 vddd vddd reset_tree sky130_fd_sc_hd__buf_8
ctree reset_tree 0 240f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk pd rstn rst
tran 0.5n 3.3u
wrdata release.txt v(clk) v(pd) v(rstn) v(rst)
.endc
.end
