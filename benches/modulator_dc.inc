* conversion from reset at a DC input; the including deck sets vid
.param wake=200n
.include modulator_rig.inc

* at the default trtol of 7 the strongarm decided inputs of up to 89 mV wrongly at ss_cold, and device
* bypass at reltol 1e-3 left the output common mode up to 10.7 mV from vcm (note on the conversion common
* mode). reltol 1e-4 holds bypass to changes ten times smaller, and trtol 30 keeps the step control of
* trtol 3 at reltol 1e-3, because the truncation error bound scales with their product (note on simulation time)
.option trtol=30 reltol=1e-4 bypass=1

* the step ceiling is 20 ns: left at the print step, the run takes several times as long
.control
set num_threads=1
save v(bit) v(xdut.rst) v(xdut.p1) v(xdut.p2) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) vdda#branch
tran 0.1n 132u 0 20n
meas tran supply avg vdda#branch from=10u to=130u
let i_active_ua = -supply * 1e6
print i_active_ua
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bit) v(xdut.rst) v(xdut.p1) v(xdut.p2) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm)
rusage trantime
.endc
