charge_transfer: integrator 1 charge per integrate phase over input and bit, at 2 MHz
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

* gear, as in integ_step
* tolerances tight because the figure is a 1e-4 charge error; at reltol 1e-6 and vntol 1e-9 the step ratios at ff_hot moved
* by only 2e-6. reltol 2e-4 with abstol, vntol and chgtol each a decade looser than before moved the spread by 5e-6 %
* and the fit by 0.08 ppm at tt and ss_hot in 0.6 of the time (note on simulation time)
* klu takes a third off the run and moves the figures only in their fifth significant digit
.option klu method=gear reltol=2e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16

* from the release the input steps through 0, 0, 1, -1, -0.5, 0.5, -1 of full scale with the bit alternating
* 0, 1, so the output stays between 0 and +0.3 V differential
vinp inp_source 0 pwl(0 0.9 3501n 0.9 3502n 1.2 4001n 1.2 4002n 0.6 4501n 0.6 4502n 0.75 5001n 0.75 5002n 1.05
+ 5501n 1.05 5502n 0.6)
rinp inp_source vinp 1k
vinn inn_source 0 pwl(0 0.9 3501n 0.9 3502n 0.6 4001n 0.6 4002n 1.2 4501n 1.2 4502n 1.05 5001n 1.05 5002n 0.75
+ 5501n 0.75 5502n 1.2)
rinn inn_source vinn 1k

* comparator inputs set the bit for the next integrate phase, changed in the middle of p2
* the last phase of the wake hold takes bit 1, because the first step after a hold at bit 0 moved 3 to 6 uV
* less than the same step after a bit-1 phase
vcmpp cmpp_source 0 pwl(0 0.85 2001n 0.85 2002n 0.95 2501n 0.95 2502n 0.85 3001n 0.85 3002n 0.95 3501n 0.95
+ 3502n 0.85 4001n 0.85 4002n 0.95 4501n 0.95 4502n 0.85 5001n 0.85 5002n 0.95 5501n 0.95 5502n 0.85)
rcmpp cmpp_source cmpp 1k
vcmpn cmpn_source 0 pwl(0 0.95 2001n 0.95 2002n 0.85 2501n 0.85 2502n 0.95 3001n 0.95 3002n 0.85 3501n 0.85
+ 3502n 0.95 4001n 0.95 4002n 0.85 4501n 0.85 4502n 0.95 5001n 0.95 5002n 0.85 5501n 0.85 5502n 0.95)
rcmpn cmpn_source cmpn 1k

vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 249n 500n)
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
save v(rst) v(p1) v(p2) v(bit) v(vinp) v(vinn) v(vrefp) v(vrefn) v(y1p) v(y1n)
* stop after the last p2 has fallen and before p1 rises again
tran 0.1n 6.14u 0 1n
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(rst) v(p1) v(p2) v(bit) v(vinp) v(vinn) v(vrefp) v(vrefn) v(y1p) v(y1n)
.endc
.end
