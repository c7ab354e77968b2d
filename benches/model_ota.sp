model_ota: ota gain over the output swing and input-referred noise in both integrators' integrate phase
.include ../circuits/ota.sp
.include ../circuits/bias.sp
.include ../circuits/topdrive.sp

vdd vdda 0 {vdd}
vss vssa 0 0
vpd pd 0 0
xbias vdda vssa pd vbp vbpc vbnc vbn vbcm bias

* integrator 1, integrate phase with the top drive open; vnoise1 in series with the ota's positive input
xota_a vdda vssa ga_p ia_n na_p na_n cf_a vbp vbpc vbnc vbn gp_a gn_a ota
xdrive_a vdda vssa ga_p ia_n vbn vssa gp_a gn_a topdrive
* charge on a top gate, which the refresh samples as c1 falls
igate1 0 gp_a dc 0 ac 0
vnoise1 ga_p ia_p dc 0 ac 1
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

* integrator 2, integrate phase with the top drive open
xota_c vdda vssa gc_p ic_n nc_p nc_n cf_c vbp vbpc vbnc vbn gp_c gn_c ota
xdrive_c vdda vssa gc_p ic_n vbn vssa gp_c gn_c topdrive
igate2 0 gp_c dc 0 ac 0
vnoise2 gc_p ic_p dc 0 ac 1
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
xclc_p nc_p vssa sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
xclc_n nc_n vssa sky130_fd_pr__cap_mim_m3_1 w=7.91 l=7.91
ccompc_p nc_p 0 10f
ccompc_n nc_n 0 10f
cwc1 ic_p 0 15f
cwc2 ic_n 0 15f
cwc3 nc_p 0 15f
cwc4 nc_n 0 15f
cwc5 cf_c 0 15f

* dc paths that ac does not see; noiseless, because at 1 gohm they would swamp the band
rda_p ia_p da_p 1g noisy=0
rda_n ia_n da_n 1g noisy=0
eda_p da_p 0 vol='-0.5*(v(na_p)-v(na_n))'
eda_n da_n 0 vol='0.5*(v(na_p)-v(na_n))'
rfa cf_a fa 1g noisy=0
* the floating top gates' dc point: vbp, which the drive's refresh line copies
rga_p gp_a vbp 1g noisy=0
rga_n gn_a vbp 1g noisy=0
efa fa 0 vol='v(vbcm)+10*((v(na_p)+v(na_n))/2-0.9)'
rdc_p ic_p dc_p 1g noisy=0
rdc_n ic_n dc_n 1g noisy=0
edc_p dc_p 0 vol='-0.5*(v(nc_p)-v(nc_n))'
edc_n dc_n 0 vol='0.5*(v(nc_p)-v(nc_n))'
rfc cf_c fc 1g noisy=0
* the floating top gates' dc point: vbp, which the drive's refresh line copies
rgc_p gp_c vbp 1g noisy=0
rgc_n gn_c vbp 1g noisy=0
efc fc 0 vol='v(vbcm)+10*((v(nc_p)+v(nc_n))/2-0.9)'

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

* no klu here: it breaks .noise
noise v(na_p,na_n) vnoise1 dec 20 1 1g
setplot noise1
let density_in = inoise_spectrum
let density_out = onoise_spectrum
wrdata noise_int1.txt density_in density_out

noise v(nc_p,nc_n) vnoise2 dec 20 1 1g
setplot noise3
let density_in = inoise_spectrum
let density_out = onoise_spectrum
wrdata noise_int2.txt density_in density_out

* the output for a unit input and for a unit current into a top gate, at 100 khz, where the gates
* float above their 1 gohm paths and the loops are closed
ac lin 1 100k 100k
let input_out1 = mag(v(na_p)-v(na_n))
let input_out2 = mag(v(nc_p)-v(nc_n))
print input_out1 input_out2
alter @vnoise1[acmag] = 0
alter @vnoise2[acmag] = 0
alter @igate1[acmag] = 1
alter @igate2[acmag] = 1
ac lin 1 100k 100k
let gate_out1 = mag(v(na_p)-v(na_n))
let gate_out2 = mag(v(nc_p)-v(nc_n))
let gate_v1 = mag(v(gp_a))
let gate_v2 = mag(v(gp_c))
print gate_out1 gate_out2 gate_v1 gate_v2

* the noise analyses come first, because a save list leaves them nothing to write
save v(og_p) v(og_n) v(ig_p) v(ig_n)
dc vset -0.6 0.6 0.01
let vout = v(og_p) - v(og_n)
let vin = v(ig_p) - v(ig_n)
wrdata gain.txt vout vin

quit 0
.endc
.end
