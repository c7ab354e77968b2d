* whole modulator with its sources; the including deck sets vid (differential input) and wake (PD fall)

.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/bootsw.sp
.include ../circuits/bootref.sp
.include ../circuits/strongarm.sp
.include ../circuits/srlatch.sp
.include ../circuits/clockgen.sp
.include ../circuits/bias.sp
.include ../circuits/topdrive.sp
.include ../circuits/modulator.sp

.param vdd=1.8
* gear at the default tolerances: trapezoidal integration, or gear with looser ones, made the strongarm
* decide wrongly and the bootstrapped switches miss a short turn-on; klu is faster on this matrix.
* the wake bench tightens trtol to 1 on top of this (wake.sp, note on the wake step control)
.option klu method=gear

.include supplies.inc

* input, 1 kohm per side
vinp inp_source 0 {0.9 + vid / 2}
rinp inp_source vinp 1k
vinn inn_source 0 {0.9 - vid / 2}
rinn inn_source vinn 1k

* clock 2 MHz, 1 ns edges, 50 ohm
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 249n 500n)
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} {wake} {vdd} {wake + 1n} 0)
rpd pd_source pd 50
vshort short_source 0 0
rshort short_source short 50

xdut vdda vssa vinp vinn vrefp vrefn vcm clk pd short bit rstn modulator
cbit bit 0 20f
crstn rstn 0 10f

