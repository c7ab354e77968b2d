offset: input-referred offset of integrator 1 with its switches, from its drift at zero input
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/bootsw.sp
.include ../circuits/bootref.sp
.include ../circuits/strongarm.sp
.include ../circuits/srlatch.sp
.include ../circuits/clockgen.sp
.include ../circuits/bias.sp
.include ../circuits/integrator.sp

.param vdd=1.8
.include supplies.inc

* gear, because trapezoidal integration rang the strongarm into false decisions; klu is faster here
.option klu method=gear

* zero differential input, 1 kohm per side
vinp inp_source 0 0.9
rinp inp_source vinp 1k
vinn inn_source 0 0.9
rinn inn_source vinn 1k

* clock 2 MHz, release at the rising edge of 2.625 us
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 249n 500n)
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpd pd_source pd 50
vshort short_source 0 0
rshort short_source short 50

* comparator inputs swap every two clocks in the middle of p2, so that the bits run 1 0 0 1 from
* the release: the dac charge cancels over every four clocks and both integrators stay centred.
* 0.4 V apart because the comparator's own offset reaches 100 mV in some mismatch samples
vcmpp cmpp_source 0 pulse(1.1 0.7 {2475n + 500n} 1n 1n 999n 2u)
rcmpp cmpp_source cmpp 1k
vcmpn cmpn_source 0 pulse(0.7 1.1 {2475n + 500n} 1n 1n 999n 2u)
rcmpn cmpn_source cmpn 1k

xbias vdda vssa pd vbp vbpc vbnc vbn vbcm bias
xclock vdda vssa clk pd short p1 p1d p2 p2d p1v p1s c1 c2 rst rstn clockgen
xint1 vdda vssa vinp vinn vrefp vrefn vcm vbcm p1 p2 p1v p1s hp hpb hn hnb c1 c2 rst y1p y1n
+ vbp vbpc vbnc vbn integrator1
xint2 vdda vssa y1p y1n vrefp vrefn vcm vbcm p1 p2 p1d p2d hp hpb hn hnb c1 c2 rst y2p y2n
+ vbp vbpc vbnc vbn integrator2
xcomp vdda vssa p1 cmpp cmpn s r strongarm
xlatch vdda vssa s r p2d bit hp hpb hn hnb srlatch
cinp y2p 0 10f
cinn y2n 0 10f
cbit bit 0 20f
crstn rstn 0 10f

.control
set num_threads=1
save v(y1p) v(y1n) v(y2p) v(y2n)
tran 1n 9.4u 0 5n
rusage trantime

* integrator 1 held in p1, 200 ns after each rise of clk; the pattern repeats every four clocks from 3.325 us
let y1d = v(y1p) - v(y1n)
meas tran start find y1d at=3.325u
meas tran peak find y1d at=4.325u
meas tran back find y1d at=5.325u
meas tran later find y1d at=7.325u
meas tran end find y1d at=9.325u
meas tran y2_high max v(y2p) from=3u to=9.4u
meas tran y2_low min v(y2p) from=3u to=9.4u

* drift over twelve clocks at zero input; the gain from the dac steps (0.6 V each way) refers it to the input
let integrator_gain = ((peak - start) - (back - peak)) / 2.4
let drift_uv_per_clock = 1e6 * (end - start) / 12
let vos_mv = 1e-3 * drift_uv_per_clock / integrator_gain
let y2_swing_v = y2_high - y2_low

* a wrong bit moves integrator 1 by 0.3 V, far off the straight drift line through every fourth clock
let line_error = abs(back - start - (end - start) / 3) + abs(later - start - 2 * (end - start) / 3)
if line_error > 10m
  echo "integrator 1 left its drift line by $&line_error V: the bit pattern broke"
  quit 1
end
echo "vos_mv = $&vos_mv"
echo "integrator_gain = $&integrator_gain"
echo "drift_uv_per_clock = $&drift_uv_per_clock"
echo "y2_swing_v = $&y2_swing_v"
.endc
.end
