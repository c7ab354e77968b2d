* constant-gm bias with start-up, power-down and cm replica
*
* diffusion rule: nf fingers of w/nf share strips 0.29 um long; the drain takes
* floor((nf+1)/2) strips and the source ceil((nf+1)/2); ad/as = strips * w/nf * 0.29,
* pd/ps = strips * 2 * (w/nf + 0.29)

.subckt bias vdda vssa pd vbp vbpc vbnc vbn vbcm

* mirror devices carry no sa or sb, as the extracted ota that every bench simulates

* constant-gm core in weak inversion, so the current follows n ut ln(4) / r and moves
* less over corners than 1 / (mu cox r^2); 4 uA a branch at tt
xcorepa vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota top source density
xcorepb vbncore vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota top source density
xcorena vbncore vbncore vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ weak inversion
xcorenb vbp vbncore rs vssa sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.9 as=14.8 pd=100 ps=107 $ four times xcorena
xcorer rs vssa vssa sky130_fd_pr__res_high_po w=1 l=36 $ sets 4 uA at tt

* vbn, its own branch: the sink gates of both otas (about 8 pF) kept on the core's diode
* gave the core loop a slow mode, 2.2 us to 1 % at ss_hot
xvbnsource vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcorepb
xvbndiode vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3.6 l=8 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ one ota sink finger

* start-up: sn rises with vdda or is set in pd, pulls vbp down, and is discharged once the core runs
xstartcap vdda sn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF, holds sn up through a supply ramp
xstartrearm sn pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets sn in pd
xstartsink sn vbncore vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears sn as the core comes up, ends the kick early
xstartinject vbp sn si vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kick length and strength set for settling at ss_cold
xstartenable si pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ blocks the start-up path in pd

* vbcm, replica of one ota half at half its current, same finger widths
xcmtail cr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ quarter of the tail
xcmpair fr vssa cr cr sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ half an input device, puts cr at the ota common source
xcmtop tr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ half a top source
xcmpcasc vbcm vbpc tr vdda sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ half a pmos cascode, one finger
xcmncasc vbcm vbnc fr vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half an nmos cascode, one finger
xcmfixed fr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=8 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6 $ half a fixed sink
xcmcontrol fr vbcm vssa vssa sky130_fd_pr__nfet_01v8 w=7.2 l=8 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6 $ half a cm sink

* vbnc, sets the folding node
xvbncsource vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a top-source finger
xvbncdiode vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.45 l=8 nf=1 ad=0.131 as=0.131 pd=1.48 ps=1.48

* vbpc, top-source vsd of about one vdsat at the high end of the output swing
xvbpcsink vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.8 l=8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ half a sink finger
xvbpcdiode vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1.4 l=4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 0.5 um wide left the cascodes in triode at 1.13 V output and ss_hot, 56 dB

* power-down
xpdinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xpdinvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
xpdvbp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos lines to vdda
xpdvbpc vbpc pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos lines to vdda
xpdvbncore vbncore pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nmos lines to vssa
xpdvbn vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nmos lines to vssa
xpdvbnc vbnc pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nmos lines to vssa
xpdvbcm vbcm pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nmos lines to vssa

.ends bias
