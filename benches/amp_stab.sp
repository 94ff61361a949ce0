* ---------------------------------------------------------------------------
* amp_stab.sp : loop gain of the amplifier in its four phase loads
* ---------------------------------------------------------------------------

* ---- supplies and bench references ----------------------------------------
.param vcm_level = 0.45
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       {vcm_level}
Rcm     vcm_src vcm     50
Vtest   drive   vcm_src dc 0 ac 1

* ---- one loop per phase ------------------------------------------------------
* Each loop has its own levels block and a second amplifier held at vcm by a
* DC servo that is open for AC, so every levels block carries two amplifiers
* as in the filter and the four loops do not couple through the bias lines.
*
* The loop is broken at the amplifier input. A 1 GH choke carries the DC
* servo into inn and ties the summing node to it, and a 1 F capacitor drives
* inn with the AC test signal, so -v(sum) / v(inn) is the loop gain. The
* summing node misses the amplifier input capacitance, which raises beta
* slightly and makes the margin a little pessimistic.
.subckt phase_loop drive vcm acgnd vdd out sum inn cf_w=1 cin_w=1 cl_w=1
Ibias   0       ibias   10u
Rbias   ibias   0       1Meg
Xlevels vcm ibias vcmi nbias pbias retbias vdd 0 levels
Xamp    vcmi inn out nbias pbias retbias vdd 0 amp
Xcf     out  sum sky130_fd_pr__cap_mim_m3_1 W={cf_w}  L={cf_w}  MF=1 m=1
Xcin    sum  acgnd sky130_fd_pr__cap_mim_m3_1 W={cin_w} L={cin_w} MF=1 m=1
Xcl     out  acgnd sky130_fd_pr__cap_mim_m3_1 W={cl_w}  L={cl_w}  MF=1 m=1
Lsum    sum     inn     1G
Lservo  servo   inn     1G
Cdrive  drive   inn     1
Bservo  servo   vcmi    V = 0.05 * tanh(1000 * (v(out) - v(vcm)) / 0.05)
Xpeer   vcmi inn_peer out_peer nbias pbias retbias vdd 0 amp
Xpeerl  out_peer acgnd sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1 m=1
Bpeer   servo_peer vcmi V = 0.05 * tanh(1000 * (v(out_peer) - v(vcm)) / 0.05)
Lpeer   servo_peer inn_peer 1G
Cpeer   inn_peer vcmi 1
.ends

* Load and input capacitors return to the stiff side of the vcm source, because
* vcm is decoupled inside the IP. Capacitors are kit MiM squares with
* C = 2 fF/um2 * (W + 0.15)^2.
* loop  phase                 beta   Cf      Cin     Cload
* 1     amp1 integrating      0.56   29.5p   23.2p   13.9p
* 2     amp1 hold             0.47    2.2p    2.48p   0.83p
* 3     amp2 integrating      0.61   36.7p   23.5p    1.7p
* 4     amp2 hold             0.47    2.2p    2.48p  20.8p
X1 drive vcm vcm_src vdd out1 sum1 inn1 phase_loop cf_w=121.3 cin_w=107.55 cl_w=83.2
X2 drive vcm vcm_src vdd out2 sum2 inn2 phase_loop cf_w=33.0  cin_w=35.1   cl_w=20.2
X3 drive vcm vcm_src vdd out3 sum3 inn3 phase_loop cf_w=135.3 cin_w=108.25 cl_w=29.0
X4 drive vcm vcm_src vdd out4 sum4 inn4 phase_loop cf_w=33.0  cin_w=35.1   cl_w=101.8

* ---- margin, GBW and gain of each loop --------------------------------------
.control
let beta = vector(4)
let beta[0] = 0.56
let beta[1] = 0.47
let beta[2] = 0.61
let beta[3] = 0.47
ac dec 40 100 1G
let pm = vector(4)
let gbw = vector(4)
let adc = vector(4)
foreach n 1 2 3 4
  let loop = -v(sum$n) / v(inn$n)
  let mag = abs(loop)
  meas ac crossing_hz when mag = 1 fall = 1
  let ph = 180 + ph(loop) * 180 / pi
  meas ac margin_at_crossing find ph at = crossing_hz
  meas ac loop_gain_1khz find mag at = 1k
  let idx = $n - 1
  let pm[idx] = margin_at_crossing
  let gbw[idx] = crossing_hz / beta[idx] / 1e6
  let adc[idx] = loop_gain_1khz / beta[idx]
  let gbw_now = gbw[idx]
  let gain_now = adc[idx]
  echo "pm_deg_$n = $&margin_at_crossing"
  echo "gbw_mhz_$n = $&gbw_now"
  echo "gain_$n = $&gain_now"
end
let pm_deg = vecmin(pm)
let gbw_mhz = vecmin(gbw)
let gain = vecmin(adc)
print pm_deg gbw_mhz gain
.endc
.end
