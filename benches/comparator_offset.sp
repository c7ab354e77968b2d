comparator_offset: input-referred offset of the strongarm with its sr latch, slow ramps at 2 MHz
.include ../circuits/strongarm.sp
.include ../circuits/srlatch.sp
.param vdd=1.8

* reltol 1e-4: at the default 1e-3 the latch regenerated from numerical error, and inputs
* within about 20 mV of the threshold were decided at random. 1e-5 gave the same offsets within 6 uV
.option klu method=gear reltol=1e-4

vdd vdda 0 {vdd}

* p1 and p2d, 50 ohm and 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 238n 500n)
rclk clk_source clk 50
vp2d p2d_source 0 pulse(0 {vdd} 270n 1n 1n 238n 500n)
rp2d p2d_source p2d 50

* differential input about 0.9 V, 1 kohm per side as from integrator 2: from center - width up to
* center + width over one leg, and back down over the next
.param center=0 width=0.06 leg=15u
vinp inp_source 0 pwl(0 {0.9 + (center - width) / 2} 10n {0.9 + (center - width) / 2}
+ {10n + leg} {0.9 + (center + width) / 2} {10n + 2 * leg} {0.9 + (center - width) / 2})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {0.9 - (center - width) / 2} 10n {0.9 - (center - width) / 2}
+ {10n + leg} {0.9 - (center + width) / 2} {10n + 2 * leg} {0.9 - (center - width) / 2})
rinn inn_source inn 1k

xcompare vdda 0 clk inp inn outp outn strongarm
xselect vdda 0 outp outn p2d bit hp hpb hn hnb srlatch

* dac switch gates and wire
chp hp 0 20f
chn hn 0 20f
chpb hpb 0 35f
chnb hnb 0 35f
cbit bit 0 20f

.control
set num_threads=1
save vdda bit inp inn

* coarse: +-60 mV up in 30 clocks, 4 mV a clock, ten times the pair's sigma of about 6 mV; the clock
* edges meet the same input steps as on a wider ramp, so the threshold found is the same
tran 1n 15u 0 5n
let half = vecmax(v(vdda)) / 2
let vid = v(inp) - v(inn)
meas tran coarse_flip when v(bit)=$&half rise=1 td=1u
let coarse_edge = 20.5n + 500n * floor((coarse_flip - 20.5n) / 500n)
meas tran coarse_vid find vid at=$&coarse_edge
let vos_coarse_mv = 1e3 * coarse_vid - 2
set vos_coarse_mv = "$&vos_coarse_mv"
let fine_center = coarse_vid - 2m

* fine: +-4 mV about the coarse threshold, 0.5 mV a clock, up and back down; the coarse step of 4 mV
* puts the threshold within 2 mV of the centre, and the edges meet the same inputs as on a wider ramp
alterparam center = $&fine_center
alterparam width = 4m
alterparam leg = 8u
reset
tran 1n 16u 0 5n
rusage trantime
let half = vecmax(v(vdda)) / 2
let vid = v(inp) - v(inn)
meas tran up_flip when v(bit)=$&half rise=1 td=1u
meas tran down_flip when v(bit)=$&half fall=1 td=8u
let up_edge = 20.5n + 500n * floor((up_flip - 20.5n) / 500n)
let down_edge = 20.5n + 500n * floor((down_flip - 20.5n) / 500n)
meas tran up_vid find vid at=$&up_edge
meas tran down_vid find vid at=$&down_edge

* the threshold lies half a step before the input at the deciding edge
let vos_up_mv = 1e3 * up_vid - 0.25
let vos_down_mv = 1e3 * down_vid + 0.25
let vos_mv = (vos_up_mv + vos_down_mv) / 2
let hysteresis_mv = vos_up_mv - vos_down_mv
echo "vos_mv = $&vos_mv"
echo "vos_coarse_mv = $vos_coarse_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
