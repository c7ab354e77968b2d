offset: input-referred offset of integrator 1 with its switches, from its drift at zero input
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/bootsw.sp
.include ../circuits/bootref.sp
.include ../circuits/strongarm.sp
.include ../circuits/srlatch.sp
.include ../circuits/clockgen.sp
.include ../circuits/bias.sp
.include ../circuits/topdrive.sp
.include ../circuits/integrator.sp

.param vdd=1.8
.include supplies.inc

* gear, because trapezoidal integration rang the strongarm into false decisions; klu is faster here
* trtol 1: at the default of 7 one mismatch sample at 85 C and 1.62 V moved integrator 1 by half a dac
* step on two clocks (note on the offset bench's step control)
.option klu method=gear trtol=1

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
tran 1n 5.4u 0 5n
rusage trantime

* integrator 1 held in p1, 200 ns after each rise of clk; the bits run + + - - over the four clocks from 3.325 us
let y1d = v(y1p) - v(y1n)
meas tran start find y1d at=3.325u
meas tran rise find y1d at=3.825u
meas tran peak find y1d at=4.325u
meas tran fall find y1d at=4.825u
meas tran back find y1d at=5.325u
meas tran y2_high max v(y2p) from=3u to=5.4u
meas tran y2_low min v(y2p) from=3u to=5.4u

* drift over four clocks at zero input; the gain from the dac steps (0.6 V each way) refers it to the input.
* the drift runs straight from 3.325 us, so longer runs add time and no accuracy
let integrator_gain = ((peak - start) - (back - peak)) / 2.4
let drift_uv_per_clock = 1e6 * (back - start) / 4
let vos_mv = 1e-3 * drift_uv_per_clock / integrator_gain
let y2_swing_v = y2_high - y2_low

* a wrong bit moves integrator 1 by 0.3 V. one wrong bit leaves rise or fall 0.15 V off halfway, and
* two or more that keep both halfway points flatten or invert the gain
let line_error = abs(rise - (start + peak) / 2) + abs(fall - (peak + back) / 2)
if line_error > 10m
  echo "integrator 1 left its drift line by $&line_error V: the bit pattern broke"
  quit 1
end
if integrator_gain < 0.125
  echo "integrator 1 moved $&integrator_gain of the dac step: the bit pattern broke"
  quit 1
end
echo "vos_mv = $&vos_mv"
echo "integrator_gain = $&integrator_gain"
echo "drift_uv_per_clock = $&drift_uv_per_clock"
echo "y2_swing_v = $&y2_swing_v"
.endc
.end
