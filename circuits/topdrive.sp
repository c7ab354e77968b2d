* class-ab drive of the ota's top sources
* each top-source gate follows the opposite-going input through cb in the integrate phase and is put
* back on the drive's own copy of vbp while c1 is high: in the hold phase, in the wake's reset hold and
* in power-down. the copy takes the coupling capacitors' charge at wake and each refresh's kick, which
* on the bias core's vbp slowed its settling after power-down to 2 us.

.subckt topdrive vdda vssa inp inn vbn c1 vbtp vbtn

* coupling, inn to the outp top source and inp to the outn top source
xcbp inn vbtp sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2    $ 0.6 pf, 3.7 top-source gates (size_ota.py): three quarters of the input step reaches the gate
xcbn inp vbtn sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* refresh line at top-source density
xlinediode vbt vbt vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2    $ half a top source
xlinesink vbt vbn vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=8 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6    $ two sink fingers, half a top source's current; moves both gates at wake within 0.3 us

* refresh switches; vbt lies at 0.31 to 0.77 v while converting, and the cascodes hold the top sources off in power-down
xrnp vbtp c1 vbt vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ about 2 kohm, 2 ns with the gate
xrnn vbtn c1 vbt vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cwt vbt vssa 5f
cwtp vbtp vssa 5f
cwtn vbtn vssa 5f
.ends topdrive
