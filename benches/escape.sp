* ---------------------------------------------------------------------------
* escape.sp : recovery of both amplifiers from the top rail
* ---------------------------------------------------------------------------

* ---- supplies and bench references ----------------------------------------
.param vcm_level = 0.45
.param start     = 1.45
.param reset     = 0
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       {vcm_level}
Rcm     vcm_src vcm     50
Ibias   0       ibias   10u
Rbias   ibias   0       1Meg

* ---- levels and both amplifiers ---------------------------------------------
* One levels block feeds both amplifiers as in the filter, so each escape
* also sees the other's kick on the shared bias lines.
Xlevels vcm ibias vcmi nbias pbias retbias vdd 0 levels
Xamp1   vcmi inn1 out1 nbias pbias retbias vdd 0 amp
Xamp2   vcmi inn2 out2 nbias pbias retbias vdd 0 amp

* ---- integrating loops -------------------------------------------------------
* Kit MiM squares with C = 2 fF/um2 * (W + 0.15)^2, returned to the stiff side
* of the vcm source. With reset = 1 each loop takes the feedback factor of its
* integrator in reset (CC or CA moved to the output side, same total).
* loop  phase                 beta   Cf      Cin     Cload
* 1     amp1 integrating      0.56   29.5p   23.2p   13.9p
* 2     amp2 integrating      0.61   36.7p   23.5p    1.7p
* 1     amp1 reset            0.76   40.05p  12.65p  13.9p
* 2     amp2 reset            0.90   54.18p   6.02p   1.7p
.param cf1_w  = {reset ? 141.36 : 121.3}
.param cin1_w = {reset ? 79.38  : 107.55}
.param cf2_w  = {reset ? 164.44 : 135.3}
.param cin2_w = {reset ? 54.71  : 108.25}
Xcf1    out1 inn1    sky130_fd_pr__cap_mim_m3_1 W={cf1_w}  L={cf1_w}  MF=1 m=1
Xcin1   inn1 vcm_src sky130_fd_pr__cap_mim_m3_1 W={cin1_w} L={cin1_w} MF=1 m=1
Xcl1    out1 vcm_src sky130_fd_pr__cap_mim_m3_1 W=83.2     L=83.2     MF=1 m=1
Xcf2    out2 inn2    sky130_fd_pr__cap_mim_m3_1 W={cf2_w}  L={cf2_w}  MF=1 m=1
Xcin2   inn2 vcm_src sky130_fd_pr__cap_mim_m3_1 W={cin2_w} L={cin2_w} MF=1 m=1
Xcl2    out2 vcm_src sky130_fd_pr__cap_mim_m3_1 W=29.0     L=29.0     MF=1 m=1

* ---- railed start -----------------------------------------------------------
* The operating point holds both outputs at vdd and both summing nodes at
* vcmi + 0.5 V, and the transient releases them at t = 0. vcmi is not
* known before the operating point, so a first 1 ps run reads it and the
* start level is set from it before the real run.
.ic v(out1)={vdd} v(out2)={vdd} v(inn1)={start} v(inn2)={start}

* ---- release and record -----------------------------------------------------
.control
save v(out1) v(inn1) v(out2) v(inn2) v(vcmi)
tran 1p 1p
let overdrive = 0.5
let level = v(vcmi)[0] + overdrive
alterparam start = $&level
reset
save v(out1) v(inn1) v(out2) v(inn2) v(vcmi)
tran 0.1n 1500n
wrdata escape.txt v(out1) v(inn1) v(out2) v(inn2) v(vcmi)
rusage
let start_overdrive_mv = (v(inn1)[0] - v(vcmi)[0]) * 1000
print start_overdrive_mv
.endc
.end
