TRESQ vcmi response to the plates' charge kicks
* ---------------------------------------------------------------------------
* vcmi_kick.sp : levels alone, kicked by a charge step and a charge train
* ---------------------------------------------------------------------------
.include $ROOT/spice/arrays.spice
.include $ROOT/benches/include/filter_loads.spice

.param period     = 100n
.param charge     = 2.5p
.param width      = 2n
.param edge       = 0.2n
.param stepat     = 1u
.param trainat    = 2u
.param modulation = 500k

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45

* ---- levels with both amplifiers on vcma and the phase-2 plates ------------------
.subckt kick_load vdd vcm_src vcmi
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Xfeed   vcm_src vcm 0 vcm_feed
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels
Xlp     vcmi vcma 0 vcma_filter
Xplate  vcmi vcm_src vdd 0 plate_load on=1
Xa1     vcma inn1 out1 nbias pbias retbias vdd 0 amp
Xf1     out1 inn1 vcma vcm vcm_src amp_divider cf_w=121.3 cin_w=107.55 cl_w=83.2
Xa2     vcma inn2 out2 nbias pbias retbias vdd 0 amp
Xf2     out2 inn2 vcma vcm vcm_src amp_divider cf_w=135.3 cin_w=108.25 cl_w=29.0
.ends

Xstep   vdd vcm_src vcmi_step  kick_load
Xtrain  vdd vcm_src vcmi_train kick_load

* ---- kicks --------------------------------------------------------------------
* One pulse of the given charge into vcmi_step. vcmi_train takes one pulse a
* period from trainat on, its charge scaled by a 500 kHz sine sampled at the
* pulse, as the CA plate returns it with a 500 kHz V1.
Istep   0       vcmi_step  pulse(0 {charge / width} {stepat} {edge} {edge} {width - edge} 1)
Vtick   tick    0          pulse(0 1 {trainat} {edge} {edge} {width - edge} {period})
Btrain  0       vcmi_train I = {charge / width} * v(tick)
+       * sin(2 * pi * {modulation * period} * floor((time - {trainat}) / {period} + 0.01))

* ---- run and record --------------------------------------------------------------
.control
save v(vcmi_step) v(vcmi_train)
tran 0.25n 12u 0 0.25n
wrdata kick.txt v(vcmi_step) v(vcmi_train)
rusage
.endc
.end
