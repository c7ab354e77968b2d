* fully differential folded-cascode ota, pmos input at vssa common mode
*
* geometry as drawn by layout/ota.py, whose --devices option prints these instance lines: shared
* diffusion strips 0.29 um long, each strip split between the fingers beside it; ad/as = strip share *
* w/nf * 0.29, pd/ps = strip share * 2 * (w/nf + 0.29). A fingered device's sa and sb give the model
* the same mean 1/(sa + l/2) as its drawn fingers. Dummies are shorted devices on the array's common node.

.subckt ota vdda vssa inp inn outp outn vcmfb vbp vbpc vbnc vbn vbtp vbtn

* tail and top sources, one array: dummies 3, tpnttnpt, dummies 3 (w/nf 4 um)
xtail cs vbp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 sa=11.2 sb=11.2 sd=0.29 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ one device for headroom at ss_cold, gm/id 11, vdsat 155 mV
xtopp tp vbtp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 sa=15.9 sb=15.9 sd=0.29 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ half the tail; gate on the top drive, a copy of vbp in the hold phase
xtopn tn vbtn vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 sa=19.2 sb=19.2 sd=0.29 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ half the tail; gate on the top drive, a copy of vbp in the hold phase
xsourcedummyl vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 sa=0.29 sb=43.8 sd=0.29 ad=1.74 as=2.32 pd=12.87 ps=17.16 $ end dummies
xsourcedummyr vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 sa=43.8 sb=0.29 sd=0.29 ad=1.74 as=2.32 pd=12.87 ps=17.16 $ end dummies

* pmos cascodes
xpcascp outp vbpc tp vdda sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2 sa=0.29 sb=0.29 sd=0.29 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ gm/id 14
xpcascn outn vbpc tn vdda sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=2 sa=0.29 sb=0.29 sd=0.29 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ gm/id 14

* input pair in its own well on cs: dummies 4, abbaabba, dummies 4 (w/nf 6 um)
xinp fn inp cs cs sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 sa=8.07 sb=8.07 sd=0.29 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 48 um2 flicker budget
xinn fp inn cs cs sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 sa=9.33 sb=9.33 sd=0.29 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ 48 um2 flicker budget
xpairdummyl cs cs cs cs sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 sa=0.29 sb=26.1 sd=0.29 ad=3.48 as=4.35 pd=25.16 ps=31.45 $ end dummies, 5.45 um to the first matched gate
xpairdummyr cs cs cs cs sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 sa=26.1 sb=0.29 sd=0.29 ad=3.48 as=4.35 pd=25.16 ps=31.45 $ end dummies, 5.45 um to the first matched gate

* nmos cascodes
xncascp outp vbnc fp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 sa=0.29 sb=0.29 sd=0.29 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 16, width rounded up to 4 um
xncascn outn vbnc fn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 sa=0.29 sb=0.29 sd=0.29 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 16, width rounded up to 4 um

* sinks, 10 uA fixed and 10 uA from the cmfb per side
* fixed array: dummy 1, abba, dummy 1 (w/nf 3.6 um)
xsinkp fp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=14.4 l=8 nf=4 sa=12.2 sb=12.2 sd=0.29 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ 115 um2, half of the 230 um2 sink
xsinkn fn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=14.4 l=8 nf=4 sa=25.2 sb=25.2 sd=0.29 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ 115 um2, half of the 230 um2 sink
xsinkdummyl vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=8 nf=1 sa=0.29 sb=74.9 sd=0.29 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ end dummy, 8.58 um to the first matched gate
xsinkdummyr vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=8 nf=1 sa=74.9 sb=0.29 sd=0.29 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ end dummy, 8.58 um to the first matched gate

* common-mode array: dummy 1, baab, dummy 1 (w/nf 3.6 um), mirrored against the fixed array
xcmp fp vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=14.4 l=8 nf=4 sa=25.2 sb=25.2 sd=0.29 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ 115 um2, other half of the sink
xcmn fn vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=14.4 l=8 nf=4 sa=12.2 sb=12.2 sd=0.29 ad=2.088 as=2.088 pd=15.56 ps=15.56 $ 115 um2, other half of the sink
xcmdummyl vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=8 nf=1 sa=0.29 sb=74.9 sd=0.29 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ end dummy
xcmdummyr vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=8 nf=1 sa=74.9 sb=0.29 sd=0.29 ad=0.522 as=1.044 pd=3.89 ps=7.78 $ end dummy

.ends ota
