model_comparator: input-referred noise density of the strongarm and its decision time at 1 mV
.include ../circuits/strongarm.sp
.param vdd=1.8

vdd vdda 0 {vdd}

* clock held high for .noise: the balanced inputs leave the latch at its metastable point
vclkdc clkdc 0 {vdd}
vnoise inp_dc inp_mid dc 0 ac 1
vmid inp_mid 0 0.9
vother inn_dc 0 0.9
xnoise vdda 0 clkdc inp_dc inn_dc outp_dc outn_dc strongarm

* 1 mV at 2 MHz, 1 kohm per side
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 238n 500n)
rclk clk_source clk 50
vinp inp_source 0 0.9005
vinn inn_source 0 0.8995
rinp inp_source inp 1k
rinn inn_source inn 1k
xdecide vdda 0 clk inp inn outp outn strongarm
coutp outp 0 20f
coutn outn 0 20f

.option method=gear reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let imbalance = abs(v(xnoise.lp) - v(xnoise.ln))
if imbalance > 1m
  echo "the noise operating point is not balanced"
  quit 1
end
noise v(xnoise.lp,xnoise.ln) vnoise dec 20 1k 10g
setplot noise1
let density_in = inoise_spectrum
wrdata comparator_noise.txt density_in

tran 0.05n 800n 0 1n
let half = vecmax(v(vdda)) / 2
let split = v(outp) - v(outn)
meas tran clock_rise when v(clk)=$&half rise=2
meas tran decided when split=$&half rise=1 td=520n
let decide_ns = 1e9 * (decided - clock_rise)
echo "decide_ns = $&decide_ns"
quit 0
.endc
.end
