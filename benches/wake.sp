wake: whole modulator, 20 us in power-down, then release with the clock running
.param vid=0 wake=20u
.include modulator_rig.inc

* trtol=1 (default 7): at 7 the step crossed a cmfb drive edge in one 0.7 ns step at ss_cold and left the
* bootstrapped cmfb switches unstarted for part of the wake hold (note on the wake step control); the
* 256-clock benches run at 3, which decides as 1 does there (note on simulation time)
.option trtol=1

* start from a long sleep: boost capacitors of the cmfb switches empty, outputs and cmfb capacitors off target
.ic v(xdut.xint1.xcore.xcmfb.xs1.top)=0 v(xdut.xint1.xcore.xcmfb.xs1.bot)=0 v(xdut.xint1.xcore.xcmfb.xs1.gate)=0
.ic v(xdut.xint1.xcore.xcmfb.xs2.top)=0 v(xdut.xint1.xcore.xcmfb.xs2.bot)=0 v(xdut.xint1.xcore.xcmfb.xs2.gate)=0
.ic v(xdut.xint1.xcore.xcmfb.xs3p.top)=0 v(xdut.xint1.xcore.xcmfb.xs3p.bot)=0 v(xdut.xint1.xcore.xcmfb.xs3p.gate)=0
.ic v(xdut.xint1.xcore.xcmfb.xs3n.top)=0 v(xdut.xint1.xcore.xcmfb.xs3n.bot)=0 v(xdut.xint1.xcore.xcmfb.xs3n.gate)=0
.ic v(xdut.xint1.xcore.xcmfb.xs4.top)=0 v(xdut.xint1.xcore.xcmfb.xs4.bot)=0 v(xdut.xint1.xcore.xcmfb.xs4.gate)=0
.ic v(xdut.xint1.xcore.vcmfb)=0 v(xdut.xint1.xcore.xcmfb.ap)=0.5 v(xdut.xint1.xcore.xcmfb.an)=0.5 v(xdut.xint1.xcore.xcmfb.bp)=0 v(xdut.xint1.xcore.xcmfb.bn)=0
.ic v(xdut.xint2.xcore.xcmfb.xs1.top)=0 v(xdut.xint2.xcore.xcmfb.xs1.bot)=0 v(xdut.xint2.xcore.xcmfb.xs1.gate)=0
.ic v(xdut.xint2.xcore.xcmfb.xs2.top)=0 v(xdut.xint2.xcore.xcmfb.xs2.bot)=0 v(xdut.xint2.xcore.xcmfb.xs2.gate)=0
.ic v(xdut.xint2.xcore.xcmfb.xs3p.top)=0 v(xdut.xint2.xcore.xcmfb.xs3p.bot)=0 v(xdut.xint2.xcore.xcmfb.xs3p.gate)=0
.ic v(xdut.xint2.xcore.xcmfb.xs3n.top)=0 v(xdut.xint2.xcore.xcmfb.xs3n.bot)=0 v(xdut.xint2.xcore.xcmfb.xs3n.gate)=0
.ic v(xdut.xint2.xcore.xcmfb.xs4.top)=0 v(xdut.xint2.xcore.xcmfb.xs4.bot)=0 v(xdut.xint2.xcore.xcmfb.xs4.gate)=0
.ic v(xdut.xint2.xcore.vcmfb)=0 v(xdut.xint2.xcore.xcmfb.ap)=0.5 v(xdut.xint2.xcore.xcmfb.an)=0.5 v(xdut.xint2.xcore.xcmfb.bp)=0 v(xdut.xint2.xcore.xcmfb.bn)=0
.ic v(xdut.y1p)=0.5 v(xdut.y1n)=0.5 v(xdut.y2p)=0.5 v(xdut.y2n)=0.5

.control
set num_threads=1
save v(pd) v(vcm) v(xdut.p1) v(xdut.p2) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) vdda#branch
tran 0.1n 32u 0 20n
meas tran supply_pd avg vdda#branch from=10u to=19.5u
let i_pd_ua = -supply_pd * 1e6
print i_pd_ua
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(vcm) v(xdut.p1) v(xdut.p2) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
