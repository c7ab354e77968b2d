* junctions: nf fingers give ceil((nf+1)/2) source and floor((nf+1)/2) drain strips, each (w/nf) x 0.29 um

* pfets are 0.18 um long: at 0.15 um they leak about 57 nA per um at ff_hot, which broke the power-down limit

.subckt strongarm vdda vssa clk inp inn outp outn

* tail and input pair
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the pair current for a fast start
xinp dp inp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, 13 times the 1 x 0.15 pair: mismatch sigma about 6 mV against 29 mV (note on the comparator offset)
xinn dn inn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xinp

* cross-coupled pair
xlatchnp lp ln dp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ regeneration under 1 ns
xlatchnn ln lp dn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xlatchnp
xlatchpp lp ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the nmos, small load on lp
xlatchpn ln lp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xlatchpp

* precharge while clk is low
xresetlp lp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 200 ns to reset
xresetln ln clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xresetdp dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the pair's memory
xresetdn dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* output buffers, low in reset
xbufpn outp lp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, equal load on both sides
xbufpp outp lp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos
xbufnn outn ln vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xbufpn
xbufnp outn ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xbufpp

.ends strongarm
