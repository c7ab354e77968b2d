* ota loop gain in the integrator networks by Tian's method, and dc gain over the output swing
.include ../circuits/ota.sp
.include ../circuits/bias.sp
.include ../circuits/topdrive.sp
.param cl2=0.125

vdd vdda 0 {vdd}
vss vssa 0 0
vpd pd 0 0
xbias vdda vssa pd vbp vbpc vbnc vbn vbcm bias

* network a: integrator 1, integrate phase, top drive open
xota_a vdda vssa ia_p ia_n oa_p oa_n cf_a vbp vbpc vbnc vbn gp_a gn_a ota
xdrive_a vdda vssa ia_p ia_n vbn vssa gp_a gn_a topdrive
vpa_p na_p oa_p dc 0 ac 0
vpa_n na_n oa_n dc 0 ac 0
ipa_p 0 oa_p dc 0 ac 0
ipa_n 0 oa_n dc 0 ac 0
xcia_p na_p ia_n sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
xcia_n na_n ia_p sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
xcsa_p ia_p ta_p sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcsa_n ia_n ta_n sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xswa_p ta_p vdda vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswa_n ta_n vdda vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcca_p na_p cf_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcca_n na_n cf_a sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcma_p na_p cf_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcma_n na_n cf_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cwa1 ia_p 0 15f
cwa2 ia_n 0 15f
cwa3 na_p 0 15f
cwa4 na_n 0 15f
cwa5 cf_a 0 15f

* network b: integrator 1, sample phase, top gates refreshed
* copy of network a's tail, drain held at its common source: the extracted ota renumbers its
* devices, so the tail's own vdsat can't be probed
xtailcopy cscopy vbp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
vtailcopy cscopy csheld 0
ecs csheld 0 vol='v(xota_a.cs)'

xota_b vdda vssa ib_p ib_n ob_p ob_n cf_b vbp vbpc vbnc vbn gp_b gn_b ota
xdrive_b vdda vssa ib_p ib_n vbn vdda gp_b gn_b topdrive
vpb_p nb_p ob_p dc 0 ac 0
vpb_n nb_n ob_n dc 0 ac 0
ipb_p 0 ob_p dc 0 ac 0
ipb_n 0 ob_n dc 0 ac 0
xcib_p nb_p ib_n sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
xcib_n nb_n ib_p sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72
xcsb_p nb_p tb_p sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsb_n nb_n tb_n sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xswb_p tb_p vdda vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswb_n tb_n vdda vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccb_p nb_p cf_b sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccb_n nb_n cf_b sky130_fd_pr__cap_mim_m3_1 w=14 l=14
cwb1 ib_p 0 15f
cwb2 ib_n 0 15f
cwb3 nb_p 0 15f
cwb4 nb_n 0 15f
cwb5 cf_b 0 15f

* network c: integrator 2, integrate phase, top drive open
xota_c vdda vssa ic_p ic_n oc_p oc_n cf_c vbp vbpc vbnc vbn gp_c gn_c ota
xdrive_c vdda vssa ic_p ic_n vbn vssa gp_c gn_c topdrive
vpc_p nc_p oc_p dc 0 ac 0
vpc_n nc_n oc_n dc 0 ac 0
ipc_p 0 oc_p dc 0 ac 0
ipc_n 0 oc_n dc 0 ac 0
xcic_p nc_p ic_n sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcic_n nc_n ic_p sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcsc_p ic_p tc_p sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcsc_n ic_n tc_n sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcdc_p ic_p tc_p sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xcdc_n ic_n tc_n sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xswc_p tc_p vdda vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswc_n tc_n vdda vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccc_p nc_p cf_c sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccc_n nc_n cf_c sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcmc_p nc_p cf_c sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcmc_n nc_n cf_c sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xclc_p nc_p vssa sky130_fd_pr__cap_mim_m3_1 w={sqrt(cl2*500)} l={sqrt(cl2*500)}
xclc_n nc_n vssa sky130_fd_pr__cap_mim_m3_1 w={sqrt(cl2*500)} l={sqrt(cl2*500)}
ccompc_p nc_p 0 10f
ccompc_n nc_n 0 10f
cwc1 ic_p 0 15f
cwc2 ic_n 0 15f
cwc3 nc_p 0 15f
cwc4 nc_n 0 15f
cwc5 cf_c 0 15f

* network d: integrator 2, sample phase, top gates refreshed
xota_d vdda vssa id_p id_n od_p od_n cf_d vbp vbpc vbnc vbn gp_d gn_d ota
xdrive_d vdda vssa id_p id_n vbn vdda gp_d gn_d topdrive
vpd_p nd_p od_p dc 0 ac 0
vpd_n nd_n od_n dc 0 ac 0
ipd_p 0 od_p dc 0 ac 0
ipd_n 0 od_n dc 0 ac 0
xcid_p nd_p id_n sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xcid_n nd_n id_p sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xccd_p nd_p cf_d sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccd_n nd_n cf_d sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcld_p nd_p vssa sky130_fd_pr__cap_mim_m3_1 w={sqrt(cl2*500)} l={sqrt(cl2*500)}
xcld_n nd_n vssa sky130_fd_pr__cap_mim_m3_1 w={sqrt(cl2*500)} l={sqrt(cl2*500)}
ccompd_p nd_p 0 10f
ccompd_n nd_n 0 10f
cwd1 id_p 0 15f
cwd2 id_n 0 15f
cwd3 nd_p 0 15f
cwd4 nd_n 0 15f
cwd5 cf_d 0 15f

* dc operating point of the networks: 1 Gohm paths that ac does not see
* the virtual grounds sit at vssa and the cmfb node settles the output cm at 0.9 V
rda_p ia_p da_p 1g
rda_n ia_n da_n 1g
eda_p da_p 0 vol='-0.5*(v(na_p)-v(na_n))'
eda_n da_n 0 vol='0.5*(v(na_p)-v(na_n))'
rfa cf_a fa 1g
* the floating top gates' dc point: vbp, which the drive's refresh line copies
rga_p gp_a vbp 1g
rga_n gn_a vbp 1g
efa fa 0 vol='v(vbcm)+10*((v(na_p)+v(na_n))/2-0.9)'
rdb_p ib_p db_p 1g
rdb_n ib_n db_n 1g
edb_p db_p 0 vol='-0.5*(v(nb_p)-v(nb_n))'
edb_n db_n 0 vol='0.5*(v(nb_p)-v(nb_n))'
rfb cf_b fb 1g
efb fb 0 vol='v(vbcm)+10*((v(nb_p)+v(nb_n))/2-0.9)'
rdc_p ic_p dc_p 1g
rdc_n ic_n dc_n 1g
edc_p dc_p 0 vol='-0.5*(v(nc_p)-v(nc_n))'
edc_n dc_n 0 vol='0.5*(v(nc_p)-v(nc_n))'
rfc cf_c fc 1g
* the floating top gates' dc point: vbp, which the drive's refresh line copies
rgc_p gp_c vbp 1g
rgc_n gn_c vbp 1g
efc fc 0 vol='v(vbcm)+10*((v(nc_p)+v(nc_n))/2-0.9)'
rdd_p id_p dd_p 1g
rdd_n id_n dd_n 1g
edd_p dd_p 0 vol='-0.5*(v(nd_p)-v(nd_n))'
edd_n dd_n 0 vol='0.5*(v(nd_p)-v(nd_n))'
rfd cf_d fd 1g
efd fd 0 vol='v(vbcm)+10*((v(nd_p)+v(nd_n))/2-0.9)'

* gain over the output swing: an ideal servo forces the differential output to vset, top gates on vbp
xota_g vdda vssa ig_p ig_n og_p og_n cf_g vbp vbpc vbnc vbn vbp vbp ota
vset set 0 dc 0
eig_p ig_p 0 vol='50*(v(set)-(v(og_p)-v(og_n)))'
eig_n ig_n 0 vol='-50*(v(set)-(v(og_p)-v(og_n)))'
efg cf_g 0 vol='v(vbcm)+10*((v(og_p)+v(og_n))/2-0.9)'
cgp og_p 0 1p
cgn og_n 0 1p

* the gain comes from input steps of a few microvolts, so the dc solution is held tight
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save @m.xtailcopy.msky130_fd_pr__pfet_01v8[vds] @m.xtailcopy.msky130_fd_pr__pfet_01v8[vdsat] v(cf_a) v(vbcm)
op
strcmp failed $curplot const
if $failed = 0
  echo "operating point failed"
  quit 1
end
let headroom = 1000*(abs(@m.xtailcopy.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtailcopy.msky130_fd_pr__pfet_01v8[vdsat]))
let cm_error = 1000*(v(cf_a) - v(vbcm))
wrdata headroom.txt headroom cm_error

save v(og_p) v(og_n) v(ig_p) v(ig_n)
dc vset -0.5 0.5 0.01
wrdata gain.txt v(og_p) v(og_n) v(ig_p) v(ig_n)

save v(oa_p) v(oa_n) i(vpa_p) i(vpa_n) v(ob_p) v(ob_n) i(vpb_p) i(vpb_n) v(oc_p) v(oc_n) i(vpc_p) i(vpc_n) v(od_p) v(od_n) i(vpd_p) i(vpd_n)
* the sweeps start at 100 khz: below about 10 khz the extracted ota showed a second pole in
* integrator 2's networks, where this bench holds the dc point and the cmfb node only through 1 gohm
foreach mode dm cm
  strcmp differ $mode dm
  if $differ = 0
    set sign = -1
  else
    set sign = 1
  end
  foreach net a b c d
    alter @vp{$net}_p[acmag] = 1
    alter @vp{$net}_n[acmag] = $sign
    alter @ip{$net}_p[acmag] = 0
    alter @ip{$net}_n[acmag] = 0
  end
  ac dec 20 100k 10g
  wrdata loop_{$mode}_v.txt v(oa_p) v(oa_n) i(vpa_p) i(vpa_n) v(ob_p) v(ob_n) i(vpb_p) i(vpb_n) v(oc_p) v(oc_n) i(vpc_p) i(vpc_n) v(od_p) v(od_n) i(vpd_p) i(vpd_n)
  foreach net a b c d
    alter @vp{$net}_p[acmag] = 0
    alter @vp{$net}_n[acmag] = 0
    alter @ip{$net}_p[acmag] = 1
    alter @ip{$net}_n[acmag] = $sign
  end
  ac dec 20 100k 10g
  wrdata loop_{$mode}_i.txt v(oa_p) v(oa_n) i(vpa_p) i(vpa_n) v(ob_p) v(ob_n) i(vpb_p) i(vpb_n) v(oc_p) v(oc_n) i(vpc_p) i(vpc_n) v(od_p) v(od_n) i(vpd_p) i(vpd_n)
end
quit 0
.endc
.end
