vddd_off: logic supply switched off and back in power-down, SHORT driven by the kit's flops, whole modulator
.param vid=0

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
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vddd=1.8
.option klu method=gear

* trtol=1 and reltol=1e-4: the power-down current is mostly the clock receiver's edges, and at the
* defaults its integration moved with the logic's own edges, by 2 % at tt between vddd on and off
* (0.7 % at ss_cold with trtol=1 alone), which is the size of the effect this bench looks for
.option trtol=1 reltol=1e-4

.include supplies.inc

* input, 1 kohm per side
vinp inp_source 0 {0.9 + vid / 2}
rinp inp_source vinp 1k
vinn inn_source 0 {0.9 - vid / 2}
rinn inn_source vinn 1k

* clock 2 MHz, 1 ns edges, 50 ohm, running throughout
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 249n 500n)
rclk clk_source clk 50

* vddd off from 3.6 to 7.5 us, pd falls at 8.5 us
vddd vddd 0 pwl(0 {vddd} 3.5u {vddd} 3.6u 0 7.5u 0 7.6u {vddd})
vpd pd_source 0 pwl(0 {vdd} 8.5u {vdd} 8.501u 0)
rpd pd_source pd 50
vtest test 0 0

xdut vdda vssa vinp vinn vrefp vrefn vcm clk pd short bit rstn modulator

* logic on vddd: short is the or of the self-test's and the calibration's flops, as in the logic's top;
* the first has d high, so short rises at the first clock after rstn. Then the request synchroniser's set
* flop, and the flop that samples bit
xtestshort clk vddd rstn 0 0 vddd vddd test_short sky130_fd_sc_hd__dfrtp_1
xcalshort clk 0 rstn 0 0 vddd vddd cal_short sky130_fd_sc_hd__dfrtp_1
xshortor test_short cal_short 0 0 vddd vddd short sky130_fd_sc_hd__or2_1
xtestflop clk test rstn 0 0 vddd vddd test_sync sky130_fd_sc_hd__dfstp_1
xbitflop clk bit rstn 0 0 vddd vddd bit_sync sky130_fd_sc_hd__dfrtp_1
cshort short 0 20f

* 10 nA into short while vddd is off, for the leakage of whatever else reaches the port (a test system's
* pad, a neighbouring wire): with vddd at 0 V the dead flop alone holds short only by its own leakage
ishort 0 short pwl(0 0 4u 0 4.01u 10n 7u 10n 7.01u 0)

* a second clockgen in pd with its short driven high by a flop out of reset, on its own supply: the
* pull-down against a powered driver
vddafight vddafight 0 {vdd}
xfight vddafight vssa clk vddafight shortfight fp1 fp1d fp2 fp2d fp1v fp1s fc1 fc2 frst frstn clockgen
xfightflop clk vddd vddd 0 0 vddd vddd shortfight sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(vddd) v(pd) v(short) v(rstn) v(test_sync) v(bit_sync) v(shortfight) vdda#branch vddd#branch
+ vddafight#branch
tran 0.1n 11.5u 0 20n

* power-down current over whole clock periods, vddd on and off
meas tran supply_on avg vdda#branch from=1.5u to=3.5u
meas tran supply_off avg vdda#branch from=5u to=7u
let i_pd_vddd_on_ua = -supply_on * 1e6
let i_pd_vddd_off_ua = -supply_off * 1e6
let i_pd_change_pct = 100 * abs(supply_off - supply_on) / abs(supply_on)
print i_pd_vddd_on_ua i_pd_vddd_off_ua i_pd_change_pct

* short with vddd falling, off and returning under reset
meas tran short_max max v(short) from=3.5u to=8.5u
let short_max_mv = short_max * 1e3
print short_max_mv

* current into the dead vddd rail
meas tran logic_off avg vddd#branch from=5u to=7u
let i_vddd_off_na = abs(logic_off) * 1e9
print i_vddd_off_na

* states after vddd returns with rstn low, and short after rstn rises
meas tran rstn_back max v(rstn) from=7.6u to=8.5u
meas tran short_back find v(short) at=8.4u
meas tran set_back find v(test_sync) at=8.4u
meas tran bit_back find v(bit_sync) at=8.4u
meas tran short_run find v(short) at=11.4u
meas tran vddd_back find v(vddd) at=8.4u
let half = vddd_back / 2
let sequence_errors = (rstn_back gt half) + (short_back gt half) + (set_back lt half) + (bit_back gt half) + (short_run lt half)
print sequence_errors

* fight between the pull-down and a powered flop
meas tran fight_level find v(shortfight) at=3.4u
meas tran vddd_on find v(vddd) at=3.4u
let short_fight_drop_mv = (vddd_on - fight_level) * 1e3
print short_fight_drop_mv

rusage trantime
.endc
.end
