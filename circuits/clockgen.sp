* every device has one finger, so ad = as = 0.29 um * w and pd = ps = 2 * (w + 0.29 um)
* every pfet is 0.25 um long because at 0.15 um it leaks about 57 nA per um at ff_hot

.subckt clockgen_inv a y vdd vss wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.25
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clockgen_inv

.subckt clockgen_nand2 a b y vdd vss wn=0.64 wp=0.84
xna y a x vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb x b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clockgen_nand2

.subckt clockgen_nand3 a b c y vdd vss wn=0.84 wp=0.84
xna y a x1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc x2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clockgen_nand3

.subckt clockgen_nor2 a b y vdd vss wn=0.42 wp=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b x vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clockgen_nor2

.subckt clockgen_tg a b n p vdd vss
xn a n b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load in pd
xp a p b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load in pd
.ends clockgen_tg

* rising-edge flop, q forced high while set is high
.subckt clockgen_dff d ck ckb set setb q vdd vss
xtgd d m ckb ck vdd vss clockgen_tg
xnorm m set mb vdd vss clockgen_nor2 wn=0.42 wp=0.84 $ minimum, drives one tg
xinvm mb mf vdd vss clockgen_inv $ minimum keeper
xtgm mf m ck ckb vdd vss clockgen_tg
xtgs mb s ck ckb vdd vss clockgen_tg
xnands s setb q vdd vss clockgen_nand2 wn=0.42 wp=0.42 $ minimum, q drives one gate
xinvs q sf vdd vss clockgen_inv $ minimum keeper
xtgf sf s ckb ck vdd vss clockgen_tg
.ends clockgen_dff

.subckt clockgen vdda vssa clk pd short p1 p1d p2 p2d p1v p1s c1 c2 rst rstn

* receiver
xrx1 clk ckb vdda vssa clockgen_inv wn=0.42 wp=0.84 $ minimum, toggles in pd
xrx2 ckb ck vdda vssa clockgen_inv wn=0.42 wp=0.84 $ minimum, toggles in pd
cwireckb ckb vssa 3.6f $ wire to six flops
cwireck ck vssa 3.6f $ wire to six flops

* pd synchroniser and wake counter
xpdb pd pdb vdda vssa clockgen_inv $ minimum, static
xpdf pdb pdset vdda vssa clockgen_inv $ minimum, static
xs1 vssa ck ckb pdset pdb s1 vdda vssa clockgen_dff
xs2 s1 ck ckb pdset pdb pds vdda vssa clockgen_dff
xs3 pds ck ckb pdset pdb s3 vdda vssa clockgen_dff
xs4 s3 ck ckb pdset pdb s4 vdda vssa clockgen_dff
xs5 s4 ck ckb pdset pdb hold vdda vssa clockgen_dff
xpdsb pds pdsb vdda vssa clockgen_inv $ minimum, static after wake
xholdb hold holdb vdda vssa clockgen_inv $ minimum, two gates
xrst holdb rst vdda vssa clockgen_inv wn=0.42 wp=0.84 $ 50 fF within 2 ns at ss_cold

* logic reset
* the logic's flops capture on the rising CLK edge, so rstn is released on the falling edge, half a period
* after rst, to keep the release out of their removal window. hold sets the flop, so rstn is low whenever
* rst is high, also after a pd pulse too short to set every flop
xs6 hold ckb ck hold holdb late vdda vssa clockgen_dff
xrstn late rstn vdda vssa clockgen_inv wn=0.42 wp=0.84 $ 10 fF within 2 ns at ss_cold

* clock gating
xg1 ck pdsb a1 vdda vssa clockgen_nand2 $ near minimum, drives one nor
xg2 ckb pdsb a2 vdda vssa clockgen_nand2 $ near minimum, drives one nor

* phase 1
xn1 a1 f2 n1 vdda vssa clockgen_nor2 wn=0.42 wp=2.5 $ series pfet, fast rise after f2
xp1b n1 p1b vdda vssa clockgen_inv wn=1 wp=2.5 $ fanout 4 into the p1 driver
xp1 p1b p1 vdda vssa clockgen_inv wn=2 wp=4 $ 300 fF within 2 ns at ss_cold
xd1 p1b d1 vdda vssa clockgen_inv wn=1 wp=2 $ drives the lag stage harder than its resistor
xrlag1 d1 lag1 vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ p1d lag 3 ns at tt
xclag1 lag1 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xp1db lag1 p1db vdda vssa clockgen_inv wn=0.84 wp=1.68 $ drives the gap stage and p1d
xp1d p1db p1d vdda vssa clockgen_inv wn=1 wp=2 $ 150 fF within 2 ns at ss_cold
xrgap1 p1db gap1 vssa sky130_fd_pr__res_high_po w=0.35 l=83 $ non-overlap 4 to 10 ns, centred over corners
xcgap1 gap1 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xf1 gap1 f1 vdda vssa clockgen_inv wn=0.84 wp=1.68 $ sharpens the rc edge

* phase 2
xn2 a2 f1 n2 vdda vssa clockgen_nor2 wn=0.42 wp=2.5 $ series pfet, fast rise after f1
xp2b n2 p2b vdda vssa clockgen_inv wn=1 wp=2.5 $ fanout 4 into the p2 driver
xp2 p2b p2 vdda vssa clockgen_inv wn=2 wp=4 $ 300 fF within 2 ns at ss_cold
xd2 p2b d2 vdda vssa clockgen_inv wn=1 wp=2 $ drives the lag stage harder than its resistor
xrlag2 d2 lag2 vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ p2d lag 3 ns at tt
xclag2 lag2 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xp2db lag2 p2db vdda vssa clockgen_inv wn=0.84 wp=1.68 $ drives the gap stage and p2d
xp2d p2db p2d vdda vssa clockgen_inv wn=1 wp=2 $ 150 fF within 2 ns at ss_cold
xrgap2 p2db gap2 vssa sky130_fd_pr__res_high_po w=0.35 l=83 $ non-overlap 4 to 10 ns, centred over corners
xcgap2 gap2 vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xf2 gap2 f2 vdda vssa clockgen_inv wn=0.84 wp=1.68 $ sharpens the rc edge

* sampling and short switches
xshortb short shortb vdda vssa clockgen_inv $ minimum, static
xp1v p1db short p1v vdda vssa clockgen_nor2 wn=0.42 wp=1.68 $ 60 fF within 2 ns at ss_cold
xp1s p1db shortb p1s vdda vssa clockgen_nor2 wn=0.42 wp=1.68 $ 30 fF within 2 ns at ss_cold

* short hold in pd
* vddd may be off in pd, which leaves the logic's flop unable to drive short, so pdset holds it at vssa to
* keep xshortb out of crowbar. l=4 keeps it weak: a powered dfrtp_1 driving short high loses 44 to 68 mV
xshortpd short pdset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cmfb drives
* in the hold both drives are p1 | p2, so the cmfb loop stays closed through every phase while rst holds the integrator inputs
* pdcb is slowed so that it rises after the first p1, to avoid a dip on c1 and c2 when pds falls
xpdc pds pdcb vdda vssa clockgen_inv wn=0.42 wp=0.42 lengthn=2 lengthp=1 $ pd term outlasts the p1 rise
xh1 p1 rst h1 vdda vssa clockgen_nand2 $ near minimum, drives one nand3 input
xh2 p2 rst h2 vdda vssa clockgen_nand2 $ near minimum, drives one nand3 input
xc1g p1b pdcb h2 c1 vdda vssa clockgen_nand3 wn=3 wp=2.6 $ 150 fF, 10-90 % rise within 2 ns at ss_cold
xc2g pdcb h1 p2b c2 vdda vssa clockgen_nand3 wn=3 wp=2.6 $ 150 fF, 10-90 % rise within 2 ns at ss_cold

.ends clockgen
