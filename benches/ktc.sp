TRESQ sampled noise of each switch kind onto each capacitor
* ---------------------------------------------------------------------------
* ktc.sp : .noise of sw and swb closed onto the project's capacitors
* ---------------------------------------------------------------------------

* The configuration selects KLU, which refuses .noise in this ngspice, so this
* deck alone goes back to the SPARSE 1.3 solver. The run log must say "Using
* SPARSE 1.3 as Direct Linear Solver".
.options sparse

* ---- unit counts ------------------------------------------------------------
* CE at code 16. The model bench sets them from the netlist that it simulates.
.param n_ca=169 n_cb=516 n_cc=151 n_cd=511 n_ce=104 n_cj=32
.param n_cs1=31 n_ch1=31 n_cs2=31 n_ch2=168
.param top_load=1f bottom_load=2.967f fringe=4f

* ---- supplies and levels ------------------------------------------------------
* sw works at the signal level (vcm) and swb at the summing-node level (vcmi).
Vdd     vdd     0       {vdd}
Vvcm    vcm     0       dc 0.45 ac 1
Vvcmi   vcmi    0       dc 0.93 ac 1

* ---- clock of the switches under test ------------------------------------------
* swb closes only once its bootstrap capacitor has been charged, so the
* transient stops in the middle of the second closed phase.
* The .op that follows takes the dc values, which hold every switch closed.
Von     on      0       dc {vdd} pulse(0 {vdd} 5n 1n 1n 48n 100n)
Vonb    onb     0       dc 0     pulse({vdd} 0 5n 1n 1n 48n 100n)

* ---- capacitor of n units --------------------------------------------------
* One MiM device with the area of n units, so that the capacitance follows the
* kit's corner exactly, and the arrays' plate, wiring and fringe estimates.
.subckt units top bottom vss n=1
.param dw={sw_cap_mim_dw*1e6}
.param side={sqrt(n)*(5.83+dw)-dw}
Xc      top     bottom  sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1
Ctop    top     vss     {n*top_load}
Cbottom bottom  vss     {n*bottom_load}
Cfringe top     bottom  {n*fringe}
.ends

* ---- sw onto the bottom plate, top plate on vcmi ------------------------------------
Xsw_ca   vcm  b_ca   on onb vdd 0 sw
Xsw_cb   vcm  b_cb   on onb vdd 0 sw
Xsw_cc   vcm  b_cc   on onb vdd 0 sw
Xsw_cd   vcm  b_cd   on onb vdd 0 sw
Xsw_ce   vcm  b_ce   on onb vdd 0 sw
Xsw_cj   vcm  b_cj   on onb vdd 0 sw
Xsw_cs1  vcm  b_cs1  on onb vdd 0 sw
Xsw_ch1  vcm  b_ch1  on onb vdd 0 sw
Xsw_cs2  vcm  b_cs2  on onb vdd 0 sw
Xsw_ch2  vcm  b_ch2  on onb vdd 0 sw
Xcb_ca   vcmi b_ca   0 units n={n_ca}
Xcb_cb   vcmi b_cb   0 units n={n_cb}
Xcb_cc   vcmi b_cc   0 units n={n_cc}
Xcb_cd   vcmi b_cd   0 units n={n_cd}
Xcb_ce   vcmi b_ce   0 units n={n_ce}
Xcb_cj   vcmi b_cj   0 units n={n_cj}
Xcb_cs1  vcmi b_cs1  0 units n={n_cs1}
Xcb_ch1  vcmi b_ch1  0 units n={n_ch1}
Xcb_cs2  vcmi b_cs2  0 units n={n_cs2}
Xcb_ch2  vcmi b_ch2  0 units n={n_ch2}

* ---- swb onto the top plate, bottom plate on vcm ---------------------------------------
Xswb_ca   vcmi t_ca   on onb vdd 0 swb
Xswb_cb   vcmi t_cb   on onb vdd 0 swb
Xswb_cc   vcmi t_cc   on onb vdd 0 swb
Xswb_cd   vcmi t_cd   on onb vdd 0 swb
Xswb_ce   vcmi t_ce   on onb vdd 0 swb
Xswb_cj   vcmi t_cj   on onb vdd 0 swb
Xswb_cs1  vcmi t_cs1  on onb vdd 0 swb
Xswb_ch1  vcmi t_ch1  on onb vdd 0 swb
Xswb_cs2  vcmi t_cs2  on onb vdd 0 swb
Xswb_ch2  vcmi t_ch2  on onb vdd 0 swb
Xct_ca   t_ca   vcm  0 units n={n_ca}
Xct_cb   t_cb   vcm  0 units n={n_cb}
Xct_cc   t_cc   vcm  0 units n={n_cc}
Xct_cd   t_cd   vcm  0 units n={n_cd}
Xct_ce   t_ce   vcm  0 units n={n_ce}
Xct_cj   t_cj   vcm  0 units n={n_cj}
Xct_cs1  t_cs1  vcm  0 units n={n_cs1}
Xct_ch1  t_ch1  vcm  0 units n={n_ch1}
Xct_cs2  t_cs2  vcm  0 units n={n_cs2}
Xct_ch2  t_ch2  vcm  0 units n={n_ch2}

* ---- keepers of the bootstrapped gates ---------------------------------------------
* Open through the transient, then 1 Mohm to the level that it left, so that
* the .op finds each gate boosted. They are noiseless, so only the switch
* and the capacitor's own nets are heard.
Rk_ca   xswb_ca.gate   k_ca   1T noisy=0
Rk_cb   xswb_cb.gate   k_cb   1T noisy=0
Rk_cc   xswb_cc.gate   k_cc   1T noisy=0
Rk_cd   xswb_cd.gate   k_cd   1T noisy=0
Rk_ce   xswb_ce.gate   k_ce   1T noisy=0
Rk_cj   xswb_cj.gate   k_cj   1T noisy=0
Rk_cs1  xswb_cs1.gate  k_cs1  1T noisy=0
Rk_ch1  xswb_ch1.gate  k_ch1  1T noisy=0
Rk_cs2  xswb_cs2.gate  k_cs2  1T noisy=0
Rk_ch2  xswb_ch2.gate  k_ch2  1T noisy=0
Vk_ca   k_ca   0 0
Vk_cb   k_cb   0 0
Vk_cc   k_cc   0 0
Vk_cd   k_cd   0 0
Vk_ce   k_ce   0 0
Vk_cj   k_cj   0 0
Vk_cs1  k_cs1  0 0
Vk_ch1  k_ch1  0 0
Vk_cs2  k_cs2  0 0
Vk_ch2  k_ch2  0 0

* ---- one unit at the corner ----------------------------------------------------------
Xunit   cu      0       sky130_fd_pr__cap_mim_m3_1 W=5.83 L=5.83 MF=1
Vunit   cu      0       dc 0 ac 1

.control
* ---- unit capacitance ------------------------------------------------------
ac lin 1 1Meg 1Meg
let unit_ff = -1e15 * imag(i(vunit)) / (2 * pi * 1e6)
print unit_ff

* ---- boosted gates --------------------------------------------------------------
tran 0.1n 130n
let last = length(time) - 1
let level = v(xswb_ca.gate)[last]
alter vk_ca dc = $&level
alter rk_ca = 1meg
let level = v(xswb_cb.gate)[last]
alter vk_cb dc = $&level
alter rk_cb = 1meg
let level = v(xswb_cc.gate)[last]
alter vk_cc dc = $&level
alter rk_cc = 1meg
let level = v(xswb_cd.gate)[last]
alter vk_cd dc = $&level
alter rk_cd = 1meg
let level = v(xswb_ce.gate)[last]
alter vk_ce dc = $&level
alter rk_ce = 1meg
let level = v(xswb_cj.gate)[last]
alter vk_cj dc = $&level
alter rk_cj = 1meg
let level = v(xswb_cs1.gate)[last]
alter vk_cs1 dc = $&level
alter rk_cs1 = 1meg
let level = v(xswb_ch1.gate)[last]
alter vk_ch1 dc = $&level
alter rk_ch1 = 1meg
let level = v(xswb_cs2.gate)[last]
alter vk_cs2 dc = $&level
alter rk_cs2 = 1meg
let level = v(xswb_ch2.gate)[last]
alter vk_ch2 dc = $&level
alter rk_ch2 = 1meg
op
let swb_vgs_v = v(xswb_ca.gate) - 0.93
print swb_vgs_v

* ---- noise onto each capacitor -----------------------------------------------
* Each spectrum is written for integration, beside ngspice's own total.
noise v(b_ca) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_ca_uv = $&total_uv"
setplot previous
wrdata ktc_sw_ca.txt onoise_spectrum
noise v(t_ca) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_ca_uv = $&total_uv"
setplot previous
wrdata ktc_swb_ca.txt onoise_spectrum
noise v(b_cb) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_cb_uv = $&total_uv"
setplot previous
wrdata ktc_sw_cb.txt onoise_spectrum
noise v(t_cb) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_cb_uv = $&total_uv"
setplot previous
wrdata ktc_swb_cb.txt onoise_spectrum
noise v(b_cc) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_cc_uv = $&total_uv"
setplot previous
wrdata ktc_sw_cc.txt onoise_spectrum
noise v(t_cc) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_cc_uv = $&total_uv"
setplot previous
wrdata ktc_swb_cc.txt onoise_spectrum
noise v(b_cd) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_cd_uv = $&total_uv"
setplot previous
wrdata ktc_sw_cd.txt onoise_spectrum
noise v(t_cd) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_cd_uv = $&total_uv"
setplot previous
wrdata ktc_swb_cd.txt onoise_spectrum
noise v(b_ce) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_ce_uv = $&total_uv"
setplot previous
wrdata ktc_sw_ce.txt onoise_spectrum
noise v(t_ce) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_ce_uv = $&total_uv"
setplot previous
wrdata ktc_swb_ce.txt onoise_spectrum
noise v(b_cj) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_cj_uv = $&total_uv"
setplot previous
wrdata ktc_sw_cj.txt onoise_spectrum
noise v(t_cj) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_cj_uv = $&total_uv"
setplot previous
wrdata ktc_swb_cj.txt onoise_spectrum
noise v(b_cs1) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_cs1_uv = $&total_uv"
setplot previous
wrdata ktc_sw_cs1.txt onoise_spectrum
noise v(t_cs1) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_cs1_uv = $&total_uv"
setplot previous
wrdata ktc_swb_cs1.txt onoise_spectrum
noise v(b_ch1) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_ch1_uv = $&total_uv"
setplot previous
wrdata ktc_sw_ch1.txt onoise_spectrum
noise v(t_ch1) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_ch1_uv = $&total_uv"
setplot previous
wrdata ktc_swb_ch1.txt onoise_spectrum
noise v(b_cs2) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_cs2_uv = $&total_uv"
setplot previous
wrdata ktc_sw_cs2.txt onoise_spectrum
noise v(t_cs2) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_cs2_uv = $&total_uv"
setplot previous
wrdata ktc_swb_cs2.txt onoise_spectrum
noise v(b_ch2) vvcm dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_sw_ch2_uv = $&total_uv"
setplot previous
wrdata ktc_sw_ch2.txt onoise_spectrum
noise v(t_ch2) vvcmi dec 20 1k 1T
let total_uv = 1e6 * onoise_total
echo "spice_swb_ch2_uv = $&total_uv"
setplot previous
wrdata ktc_swb_ch2.txt onoise_spectrum
rusage
.endc
.end
