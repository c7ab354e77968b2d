ota alone: open-loop differential gain, unity-gain frequency and phase margin with 1 pF on each output
.include ../circuits/ota.sp
.include ../circuits/bias.sp
.param vdd=1.8

vdd vdda 0 {vdd}
vss vssa 0 0
vpd pd 0 0
xbias vdda vssa pd vbp vbpc vbnc vbn vbcm bias
xdut vdda vssa inp inn outp outn cf vbp vbpc vbnc vbn vbp vbp ota

* 1 pF mim load on each output
xloadp outp vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xloadn outn vssa sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* differential drive at the vssa input common mode
vacp inp holdp dc 0 ac 0.5
vacn inn holdn dc 0 ac -0.5

* dc servos through 1 gohm and 1 f, which ac above 1 hz does not see: the differential output is held
* at zero and the common mode at 0.9 V, as in the integrator
rholdp holdp servop 1g
choldp holdp 0 1
eservop servop 0 vol='-0.5*(v(outp)-v(outn))'
rholdn holdn servon 1g
choldn holdn 0 1
eservon servon 0 vol='0.5*(v(outp)-v(outn))'
rcm cf servocm 1g
ccm cf 0 1
eservocm servocm 0 vol='v(vbcm)+10*((v(outp)+v(outn))/2-0.9)'

.control
set num_threads=1
save v(outp) v(outn)
ac dec 40 1 1g
let gain = db(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
let shift = phase - phase[0]
meas ac gain_db find gain at=10
meas ac unity_hz when gain=0 fall=1
meas ac shift_deg find shift when gain=0 fall=1
let unity_mhz = unity_hz / 1e6
let pm_deg = 180 + shift_deg
print gain_db unity_mhz pm_deg
quit 0
.endc
.end
