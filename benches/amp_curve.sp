TRESQ amplifier DC transfer curve over the output swing
* ---------------------------------------------------------------------------
* amp_curve.sp : amplifier input against output over vcm +-0.3 V
* ---------------------------------------------------------------------------

* ---- supplies and bench references ----------------------------------------
.param vcm_level=0.45 servo_gain=1000 servo_span=0.15
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       {vcm_level}
Rcm     vcm_src vcm     50
Ibias   0       ibias   10u
Rbias   ibias   0       1Meg

* ---- levels and two amplifiers ---------------------------------------------
Xlevels vcm ibias vcmi nbias pbias retbias vdd 0 levels
Xdut    vcmi inn  out  nbias pbias retbias vdd 0 amp
Xpeer   vcmi inn2 out2 nbias pbias retbias vdd 0 amp

* Each output drives its holding capacitor (31 units).
Xload   out  0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1
Xload2  out2 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1

* ---- servo -----------------------------------------------------------------
* The servo moves inn until out sits at vcm plus the swept source. Its span
* is wider than in the gain bench because the gain falls toward the ends of
* the swing and the offset adds to the input that they need.
Vswing  target  vcm     0
Bservo  srv     vcmi    V = {servo_span} * tanh({servo_gain} * (v(out) - v(target)) / {servo_span})

* The servo reaches inn through a 1 GH choke, so an .ac at 10 Hz drives inn
* through 1 F alone and reads the gain at vcm, which no DC tolerance limits.
Lsrv    srv     inn     1G
Cdrive  inn     drive   1
Vdrive  drive   0       dc 0 ac 1
Bservo2 inn2    vcmi    V = {servo_span} * tanh({servo_gain} * (v(out2) - v(vcm)) / {servo_span})

* The configuration's relative tolerance (2e-3 of about 0.9 V) is far larger
* than the input's move between points of the curve, so this deck sets its own.
.options reltol=1e-5 vntol=1e-7

.control
* ---- curve over the swing ---------------------------------------------------
dc Vswing -0.3 0.3 0.01
let swing = v(out) - v(vcm)
let input = v(inn) - v(vcmi)
wrdata amp_curve.txt swing input
let points = length(swing)
print points

* ---- gain and offset at vcm ---------------------------------------------
op
let offset_mv = (v(inn) - v(vcmi)) * 1000
print offset_mv
ac lin 1 10 10
let gain = abs(v(out) / (v(inn) - v(vcmi)))
print gain
rusage
.endc
.end
