* integrators of the loop: ota with cmfb, feedback capacitors and the switched-capacitor networks
* diffusion: ad = as = w * 0.29, pd = ps = 2 * (w + 0.29), one finger
* mim: 2 fF/um^2 on (w + 0.15) * (l + 0.15); top plate (c0) on the high-impedance node

.subckt integrator_core vdda vssa sp sn outp outn vcm vbcm c1 c2 rst vbp vbpc vbnc vbn
xota vdda vssa sn sp outp outn vcmfb vbp vbpc vbnc vbn vbtp vbtn ota
xtopdrive vdda vssa sn sp vbn c1 vbtp vbtn topdrive
xcmfb vdda vssa outp outn vcm vbcm vcmfb c1 c2 cmfb

* summing nodes to vssa in reset
xrsp sp rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn sn rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cwsp sp vssa 10f
cwsn sn vssa 10f
cwop outp vssa 10f
cwon outn vssa 10f
.ends integrator_core

.subckt integrator1 vdda vssa vinp vinn vrefp vrefn vcm vbcm p1 p2 p1v p1s hp hpb hn hnb c1 c2 rst outp outn
+ vbp vbpc vbnc vbn
xcore vdda vssa sp sn outp outn vcm vbcm c1 c2 rst vbp vbpc vbnc vbn integrator_core

* input sampling on the bottom plate
xsip vdda vssa p1v vinp bp bootsw
xsin vdda vssa p1v vinn bn bootsw
xshort vdda vssa p1s bp bn bootsw

* dac: each plate reaches its reference through a current limiter and a select switch, so that it
* moves no faster than the ota output can follow. the limiters sit next to the plates, so that the
* bootsw's boost charge and the pmos switch's gate swing land on the limiter's source instead.
xnmirror gn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ eighth of the tail
xndiode gn gn vrefn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlimitp1 bp gn xp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ five units of 1.25 diodes: 1.56 times the top-source current, which the top drive lets the ota follow; more drove the summing node below -0.15 v at ff_hot
xnlimitp2 bp gn xp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitp3 bp gn xp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitp4 bp gn xp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitp5 bp gn xp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitn1 bn gn xn vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitn2 bn gn xn vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitn3 bn gn xn vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitn4 bn gn xn vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnlimitn5 bn gn xn vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdpn vdda vssa hn vrefn xp bootsw
xdnn vdda vssa hp vrefn xn bootsw

xpmirror gp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.04 as=1.04 pd=7.78 ps=7.78    $ quarter of a fixed sink
xpdiode gp gp vrefp vrefp sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ own well on vrefp: with its body at vdda a pfet has no headroom under 1.2 V at ss_cold
xplimitp1 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ eight units of 2.5 diodes: five times the top-source current, for the side that was slower at ss_cold; its kick is positive and harmless
xplimitp2 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitp3 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitp4 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitp5 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitp6 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitp7 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitp8 bp gp yp vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn1 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn2 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn3 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn4 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn5 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn6 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn7 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplimitn8 bn gp yn vrefp sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdpp yp hpb vrefp vdda sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.6 ps=20.6    $ 1.4 kohm at ss_cold; 0.18 um against leakage in power-down
xdnp yn hnb vrefp vdda sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cs 1 pF, also the dac capacitor (a1 = b1 = 0.25)
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* top plate: vssa in p1, summing node in p2
xtgp tp p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ 2 kohm, tau 2 ns; narrow, because its turn-off charge splits between vssa and the input path by an input-dependent share (note on the sampled charge)
xtgn tn p1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtsp tp p2 sp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsn tn p2 sn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ci 4 pF as four units of cs
xcip1 sp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcip2 sp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcip3 sp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcip4 sp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin1 sn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin2 sn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin3 sn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin4 sn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* bottom plates and wire, about 2 % of the mim
cwbp bp vssa 25f
cwbn bn vssa 25f
cwtp tp vssa 5f
cwtn tn vssa 5f
cwop outp vssa 80f
cwon outn vssa 80f
.ends integrator1

.subckt integrator2 vdda vssa inp inn vrefp vrefn vcm vbcm p1 p2 p1d p2d hp hpb hn hnb c1 c2 rst outp outn
+ vbp vbpc vbnc vbn
xcore vdda vssa sp sn outp outn vcm vbcm c1 c2 rst vbp vbpc vbnc vbn integrator_core

* sampling of integrator 1, plates joined in p2 (a2 = 0.5)
xsip vdda vssa p1d inp bp bootsw
xsin vdda vssa p1d inn bn bootsw
xjoin vdda vssa p2d bp bn bootsw

* dac plates joined in p1 (b2 = 0.25)
xdjoin vdda vssa p1d dp dn bootsw
xdpp dp hpb vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ cd is 1/8 of cs1
xdpn vdda vssa hn vrefn dp bootsw
xdnp dn hnb vrefp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnn vdda vssa hp vrefn dn bootsw

* cs 0.25 pF and cd 0.125 pF share the top plate
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcdp tp dp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcdn tn dn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* top plate: vssa in p1, summing node in p2
xtgp tp p1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgn tn p1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsp tp p2 sp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn tn p2 sn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ci 0.5 pF as two units of cs
xcip1 sp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 sn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* output load
xclp outp vssa sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91    $ 0.125 pF, sample-phase crossover below integrator 1's
xcln outn vssa sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91

* bottom-plate loads: the turn-off charge of the sampling and join switches lands on plates that
* float with their top plate in the non-overlap gaps, and pulled the top plates to -0.22 V at ff_hot.
* a joined pair carries equal loads, so they add no differential charge.
xclbp bp vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ 100 fF
xclbn bn vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcldp dp vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcldn dn vssa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bottom plates and wire
cwbp bp vssa 8f
cwbn bn vssa 8f
cwdp dp vssa 5f
cwdn dn vssa 5f
cwtp tp vssa 5f
cwtn tn vssa 5f
cwop outp vssa 20f
cwon outn vssa 20f
.ends integrator2
