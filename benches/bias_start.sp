* bias start-up from a supply ramp and from power-down, with both otas as gate loads
.include ../circuits/bias.sp
.include ../circuits/ota.sp
.include ../circuits/topdrive.sp

* supply ramp 0 to 100 us, pd pulse 110 to 120 us
vddb vddb 0 dc {vdd} pwl(0 0 100u {vdd})
vddo vddo 0 dc {vdd} pwl(0 0 100u {vdd})
vss vssa 0 0
vpd pdsource 0 dc 0 pwl(0 0 110u 0 110.001u {vdd} 120u {vdd} 120.001u 0)
rpd pdsource pd 50

xbias vddb vssa pd vbp vbpc vbnc vbn vbcm bias

* otas as in reset: inputs at vssa, cmfb node on vbcm, top drives refreshing (c1 high)
xota1 vddo vssa vssa vssa o1p o1n vbcm vbp vbpc vbnc vbn t1p t1n ota
xota2 vddo vssa vssa vssa o2p o2n vbcm vbp vbpc vbnc vbn t2p t2n ota
xdrive1 vddo vssa vssa vssa vbn vddo t1p t1n topdrive
xdrive2 vddo vssa vssa vssa vbn vddo t2p t2n topdrive
co1p o1p 0 1p
co1n o1n 0 1p
co2p o2p 0 1p
co2n o2n 0 1p

* mirror copies of an ota top source (on vbp and on a refreshed top gate) and sink part, drains held
* at their ota voltages
xprobep probep vbp vddo vddo sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
vprobep probep 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
xproben proben vbn vssa vssa sky130_fd_pr__nfet_01v8 w=14.4 l=8 nf=4 ad=2.088 as=2.088 pd=15.56 ps=15.56
vproben proben 0 dc 0.45
xprobet probet t1p vddo vddo sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
vprobet probet 0 dc {vdd/2} pwl(0 0 100u {vdd/2})

* gear: trapezoidal ringing on the probe source currents exceeds 1 %
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* powered operating point at full supply
save i(vddb) i(vprobep) i(vproben) i(vprobet) v(vbcm)
op
strcmp failed $curplot const
if $failed = 0
  echo "operating point failed"
  quit 1
end
let source_op = i(vprobep)
if source_op < 2u
  echo "operating point is the zero-current state"
  quit 1
end
set source_op = "$&source_op"

tran 5n 131u 0 5n
let source = i(vprobep)
let sink = -i(vproben)
let top = i(vprobet)
let supply = -i(vddb)
meas tran source_ramp find source at=110u
meas tran source_final find source at=130u
meas tran sink_final find sink at=130u
meas tran vbcm_final find v(vbcm) at=130u
meas tran top_final find top at=130u
meas tran supply_on avg supply from=129u to=130u
meas tran supply_pd avg supply from=118u to=120u
let error_source = abs(source/source_final - 1)
let error_sink = abs(sink/sink_final - 1)
let error_vbcm = abs(v(vbcm)/vbcm_final - 1)
let error_top = abs(top/top_final - 1)
meas tran settled_source when error_source=0.01 cross=last from=120u to=130u
meas tran settled_sink when error_sink=0.01 cross=last from=120u to=130u
meas tran settled_vbcm when error_vbcm=0.01 cross=last from=120u to=130u
meas tran settled_top when error_top=0.01 cross=last from=120u to=130u
let settled = settled_source
if settled_sink > settled
  let settled = settled_sink
end
if settled_vbcm > settled
  let settled = settled_vbcm
end
if settled_top > settled
  let settled = settled_top
end

let start_ramp_ratio = source_ramp/$source_op
let start_pd_ratio = source_final/$source_op
let i_bias_ua = supply_on*1e6
let i_bias_pd_ua = supply_pd*1e6
let bias_settle_us = (settled - 120u)*1e6
echo "start_ramp_ratio = $&start_ramp_ratio"
echo "start_pd_ratio = $&start_pd_ratio"
echo "bias_settle_us = $&bias_settle_us"
echo "i_bias_ua = $&i_bias_ua"
echo "i_bias_pd_ua = $&i_bias_pd_ua"
quit 0
.endc
.end
