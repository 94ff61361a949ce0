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
* A high-gain servo moves inn until out sits at vcm, limited to 50 mV around
* vcmi to keep the operating point search away from the latched state with out
* at a rail. It reaches inn through a 1 GH choke, so at 10 Hz inn follows only
* the drive through 1 F and the .ac reads the open-loop gain at that point.
* The slope is read by .ac and not from a DC sweep, because inn moves by only
* tens of microvolts: the configuration's reltol 2e-3 read a sweep of +-2 mV
* at the output as a gain of 25 at tt, and a tighter tolerance leaves the
* operating point without convergence at some corners.
Bservo  srv     vcmi    V = 0.05 * tanh({servo_gain} * (v(out) - v(vcm)) / 0.05)
Lsrv    srv     inn     1G
Cdrive  inn     drive   1
Vdrive  drive   0       dc 0 ac 1
Bservo2 inn2    vcmi    V = 0.05 * tanh({servo_gain} * (v(out2) - v(vcm)) / 0.05)

* ---- gain at vcm -----------------------------------------------------------
.control
op
let idd_ma = -i(Vdd) * 1000
let vcmi_v = v(vcmi)
let offset_mv = (v(inn) - v(vcmi)) * 1000
let out_v = v(out)
print idd_ma vcmi_v offset_mv out_v
ac lin 1 10 10
let gain = abs(v(out) / (v(inn) - v(vcmi)))
print gain
.endc
.end
