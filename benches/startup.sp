TRESQ start-up of the bias levels and output returns
* ---------------------------------------------------------------------------
* startup.sp : levels and two amplifiers from a supply ramp
* ---------------------------------------------------------------------------
* vcm and ibias are present from the start and vdd ramps from 0 in 1 us. Each
* amplifier holds its integrating-phase capacitors, with resistors across them
* that set the output at vcm, in place of the filter's switched feedback.
.include $ROOT/spice/arrays.spice
.include $ROOT/benches/include/filter_loads.spice

.param ramp=1u

* ---- supply, bias and reference ---------------------------------------------------
Vdd     vdd     0       pwl(0 0 {ramp} {vdd})
Vcm     vcm_src 0       pwl(0 0 1n 0.45)
Ibias   vdd     ibias   pwl(0 0 1n 10u)
Ribias  vdd     ibias   1meg
Xfeed   vcm_src vcm 0 vcm_feed

* ---- levels and both amplifiers as in the filter -----------------------------------
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels
Xlp     vcmi vcma 0 vcma_filter
Xplate  vcmi vcm_src vdd 0 plate_load on=1
Xa1     vcma inn1 out1 nbias pbias retbias vdd 0 amp
Xf1     out1 inn1 vcma vcm vcm_src amp_divider cf_w=121.3 cin_w=107.55 cl_w=83.2
Xa2     vcma inn2 out2 nbias pbias retbias vdd 0 amp
Xf2     out2 inn2 vcma vcm vcm_src amp_divider cf_w=135.3 cin_w=108.25 cl_w=29.0

* ---- ramp and record ----------------------------------------------------------------
.control
save v(vcmi) v(nbias) v(pbias) v(retbias) v(xa1.ret) v(xa2.ret) v(out1) v(out2) v(inn1) v(vcma)
tran 2n 15u 0 2n
wrdata startup.txt v(vcmi) v(nbias) v(pbias) v(retbias) v(xa1.ret) v(xa2.ret)
rusage
meas tran out1_final avg v(out1) from=14u to=15u
meas tran out2_final avg v(out2) from=14u to=15u
.endc
.end
