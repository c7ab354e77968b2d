integ_step: both integrators with clockgen, bias and quantiser, two integrate phases held for 1 us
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
.option klu method=gear

* full scale into the first sample and its negative into the second, bit held at 0:
* integrator 1 steps by 0.3 V in the first long phase, integrator 2 by 0.3 V in the second
vinp inp_source 0 pwl(0 1.2 3.2u 1.2 3.21u 0.6)
rinp inp_source vinp 1k
vinn inn_source 0 pwl(0 0.6 3.2u 0.6 3.21u 1.2)
rinn inn_source vinn 1k
vcmpp cmpp_source 0 0.85
rcmpp cmpp_source cmpp 1k
vcmpn cmpn_source 0 0.95
rcmpn cmpn_source cmpn 1k

* 2 MHz until the release at 2.625 us, then low from 2.876 to 3.875 us and from 4.126 to 5.125 us
vclk clk_source 0 pwl(
+ 0n 0 125n 0 126n {vdd} 375n {vdd} 376n 0 625n 0 626n {vdd} 875n {vdd} 876n 0 1125n 0 1126n {vdd}
+ 1375n {vdd} 1376n 0 1625n 0 1626n {vdd} 1875n {vdd} 1876n 0 2125n 0 2126n {vdd} 2375n {vdd}
+ 2376n 0 2625n 0 2626n {vdd} 2875n {vdd} 2876n 0 3875n 0 3876n {vdd} 4125n {vdd} 4126n 0 5125n 0
+ 5126n {vdd} 5375n {vdd} 5376n 0 )
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpd pd_source pd 50
vshort short_source 0 0
rshort short_source short 50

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
save v(p2) v(y1p) v(y1n) v(y2p) v(y2n) v(xint1.sp) v(xint1.tp) v(xint2.sp) v(xint2.tp)
tran 0.1n 5.4u 0 1n
meas tran sum1 min v(xint1.sp) from=2.8u to=5.3u
meas tran sum2 min v(xint2.sp) from=2.8u to=5.3u
meas tran top1 min v(xint1.tp) from=2.8u to=5.3u
meas tran top2 min v(xint2.tp) from=2.8u to=5.3u
let sumnode_min_v = min(sum1, sum2)
let topplate_min_v = min(top1, top2)
print sumnode_min_v topplate_min_v
set wr_singlescale
set wr_vecnames
wrdata step.txt v(p2) v(y1p) v(y1n) v(y2p) v(y2n)
.endc
.end
