selftest_tran: whole modulator on transistors, its short port driven by the self-test controller in Icarus
.param vid=0.27 wake=200n test_rise=4.03u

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
.option klu method=gear

.include supplies.inc

* input, 1 kohm per side, converted until the short
vinp inp_source 0 {0.9 + vid / 2}
rinp inp_source vinp 1k
vinn inn_source 0 {0.9 - vid / 2}
rinn inn_source vinn 1k

* clock 2 MHz, 1 ns edges, 50 ohm
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 249n 500n)
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} {wake} {vdd} {wake + 1n} 0)
rpd pd_source pd 50

xdut vdda vssa vinp vinn vrefp vrefn vcm clk pd short bit rstn modulator
cbit bit 0 20f
crstn rstn 0 10f

* self-test request, mid-cycle some clocks after the release
vtest test 0 pwl(0 0 {test_rise} 0 {test_rise + 1n} {vdd})

* controller
abridge [clk rstn test bit] [clk_d rstn_d test_d bit_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
acontrol [clk_d rstn_d test_d bit_d] [short_d done_d pass_d ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0]
+ selftest_logic
.model selftest_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/selftest_cosim.vvp"]

* short through a driver with real edges and 50 ohm
ashort [short_d done_d pass_d] [short_drive done pass] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
rshort short_drive short 50

* the controller's count of ones as a voltage, 1 V for each
acount [ones8 ones7 ones6 ones5 ones4 ones3 ones2 ones1 ones0] [count8 count7 count6 count5 count4 count3 count2 count1 count0]
+ to_unit
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5
bcount count 0 v=256 * v(count8) + 128 * v(count7) + 64 * v(count6) + 32 * v(count5) + 16 * v(count4)
+ + 8 * v(count3) + 4 * v(count2) + 2 * v(count1) + v(count0)

* the short starts near 5.1 us and lasts 288 clocks
* xtrtol keeps ngspice's own trtol of 7, which the bridges would otherwise lower to 1 for the whole circuit
.control
set num_threads=1
set xtrtol=7
save v(bit) v(rstn) v(test) v(short) v(done) v(pass) v(count) v(vdda)
tran 0.1n 150u 0 20n
meas tran release when v(rstn)=0.9 rise=1
meas tran short_rise when v(short)=0.9 rise=1
meas tran short_fall when v(short)=0.9 fall=1
meas tran done_rise when v(done)=0.9 rise=1
meas tran done_end find v(done) at=149.9u
meas tran pass_end find v(pass) at=149.9u
meas tran count_end find v(count) at=149.9u
meas tran supply_end find v(vdda) at=149.9u
let release_us = release * 1e6
let short_clocks = (short_fall - short_rise) / 500n
let done_lag_ns = (done_rise - short_fall) * 1e9
let selftest_done = done_end gt supply_end / 2
let selftest_pass = pass_end gt supply_end / 2
let selftest_ones = count_end
print release_us short_clocks done_lag_ns selftest_done selftest_pass selftest_ones
set wr_singlescale
set wr_vecnames
wrdata selftest.txt v(bit) v(rstn) v(test) v(short) v(done) v(pass) v(count)
rusage trantime
.endc
.end
