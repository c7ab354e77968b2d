* conversion from reset at a DC input; the including deck sets vid
.param wake=200n
.include modulator_rig.inc

* device bypass cuts a third of the run and leaves the count of ones within a bit at every corner, while the
* sequence parts after some tens of clocks (note on simulation time); the wake bench runs without it, because
* with it the static common-mode error at ff_hot doubled
.option bypass=1

* the step ceiling is 20 ns: left at the print step, the run takes several times as long
.control
set num_threads=1
save v(bit) v(rstn) v(xdut.p1) vdda#branch
tran 0.1n 132u 0 20n
meas tran supply avg vdda#branch from=10u to=130u
let i_active_ua = -supply * 1e6
print i_active_ua
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(bit) v(rstn) v(xdut.p1)
rusage trantime
.endc
