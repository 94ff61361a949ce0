* ---------------------------------------------------------------------------
* amp_dc.sp : amplifier DC gain at the output level vcm
* ---------------------------------------------------------------------------

* ---- supplies and bench references ----------------------------------------
.param vcm_level = 0.45
.param servo_gain = 1000
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       {vcm_level}
Rcm     vcm_src vcm     50
Ibias   0       ibias   10u
Rbias   ibias   0       1Meg

* ---- levels and two amplifiers ---------------------------------------------
Xlevels vcm ibias vcmi nbias pbias retbias vdd 0 levels
Xdut    vcmi inn  out  nbias pbias retbias vdd 0 amp
Xpeer   vcmi inn2 out2 nbias pbias retbias vdd 0 amp

* Each output drives its holding capacitor (31 units) as in the hold phase.
Xload   out  0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1 m=1
Xload2  out2 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1 m=1

* ---- servo -----------------------------------------------------------------
* A high-gain servo moves inn until out sits at vcm plus the offset source,
* so the slope of out against inn - inp is the open-loop gain. The servo is
* limited to 50 mV around vcmi to keep the operating point search away from
* the latched state with out at a rail.
Voffset target  vcm     0
Bservo  inn     vcmi    V = 0.05 * tanh({servo_gain} * (v(out) - v(target)) / 0.05)
Bservo2 inn2    vcmi    V = 0.05 * tanh({servo_gain} * (v(out2) - v(vcm)) / 0.05)

* The configuration's relative tolerance (2e-3 of about 0.9 V) is far larger
* than the tens of microvolts that inn moves by across the sweep, which read
* the gain as 25 at tt, so this deck sets its own.
.options reltol=1e-5 vntol=1e-7

* ---- slope at vcm -----------------------------------------------------------
.control
dc Voffset -2m 2m 2m
let vd = v(inn) - v(vcmi)
let gain = -(v(out)[2] - v(out)[0]) / (vd[2] - vd[0])
let idd_ma = -i(Vdd)[1] * 1000
let vcmi_v = v(vcmi)[1]
let offset_mv = vd[1] * 1000
print gain idd_ma vcmi_v offset_mv
.endc
.end
