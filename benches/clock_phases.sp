clock_phases: clockgen phases, wake release and supply current
.include ../circuits/clockgen.sp
.param vdd=1.8

vdd vdda 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vdd} 2.1u {vdd} 2.101u 0)
rpd pdsrc pd 1k
vshort shortsrc 0 0
rshort shortsrc short 1k

xclock vdda 0 clk pd short p1 p1d p2 p2d p1v p1s c1 c2 rst rstn clockgen

.include clock_loads.inc
crstn rstn 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda clk pd p1 p2 p1d p2d c1 c2 rst i(vdd)
tran 0.2n 7u
wrdata phases.txt v(vdda) v(clk) v(pd) v(p1) v(p2) v(p1d) v(p2d) v(c1) v(c2) v(rst) i(vdd)
.endc
.end
