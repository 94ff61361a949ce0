TRESQ switch on-resistance against node level
* ---------------------------------------------------------------------------
* sw_ron.sp : on-resistance of sw and swb against node level
* ---------------------------------------------------------------------------

* ---- supplies and clock ---------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0
vclk    clk_src  0  pulse(0 {vdd} 5n 1n 1n 49n 100n)
rclk    clk_src  clk  50

xclock  clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  clkgen

* ---- switches under test, closed in phase 1 ------------------------------
* Each switch sits between two ideal sources 5 mV apart, so the current
* read mid-phase gives its on-resistance at that level.
va000   a000  0  0
vb000   b000  0  0.005
va025   a025  0  0.25
vb025   b025  0  0.255
va045   a045  0  0.45
vb045   b045  0  0.455
va065   a065  0  0.65
vb065   b065  0  0.655
va090   a090  0  0.90
vb090   b090  0  0.905
va093   a093  0  0.93
vb093   b093  0  0.935
va095   a095  0  0.95
vb095   b095  0  0.955
va099   a099  0  0.99
vb099   b099  0  0.995

xsw000  a000 b000 p1d p1db vdd vss  sw
xsw025  a025 b025 p1d p1db vdd vss  sw
xsw045  a045 b045 p1d p1db vdd vss  sw
xsw065  a065 b065 p1d p1db vdd vss  sw
xswb090 a090 b090 p1  p1b  vdd vss  swb
xswb093 a093 b093 p1  p1b  vdd vss  swb
xswb095 a095 b095 p1  p1b  vdd vss  swb
xswb099 a099 b099 p1  p1b  vdd vss  swb

* ---- clock loads ------------------------------------------------------------
* Every phase pair carries about 20 switches, as in the filter.
vvcm    vcm_src   0  0.45
rvcm    vcm_src   vcm  50
vvcmi   vcmi_src  0  0.93
rvcmi   vcmi_src  vcmi  50

.subckt late_load on onb vcm vdd vss
x1 vcm vcm on onb vdd vss sw
x2 vcm vcm on onb vdd vss sw
x3 vcm vcm on onb vdd vss sw
x4 vcm vcm on onb vdd vss sw
x5 vcm vcm on onb vdd vss sw
.ends

.subckt early_load on onb vcmi vdd vss
x1 vcmi vcmi on onb vdd vss swb
x2 vcmi vcmi on onb vdd vss swb
x3 vcmi vcmi on onb vdd vss swb
x4 vcmi vcmi on onb vdd vss swb
x5 vcmi vcmi on onb vdd vss swb
.ends

xlate1a  p1d p1db vcm vdd vss  late_load
xlate1b  p1d p1db vcm vdd vss  late_load
xlate1c  p1d p1db vcm vdd vss  late_load
xlate2a  p2d p2db vcm vdd vss  late_load
xlate2b  p2d p2db vcm vdd vss  late_load
xlate2c  p2d p2db vcm vdd vss  late_load
xlate2d  p2d p2db vcm vdd vss  late_load
xearly1a p1  p1b  vcmi vdd vss early_load
xearly1b p1  p1b  vcmi vdd vss early_load
xearly1c p1  p1b  vcmi vdd vss early_load
xearly2a p2  p2b  vcmi vdd vss early_load
xearly2b p2  p2b  vcmi vdd vss early_load
xearly2c p2  p2b  vcmi vdd vss early_load
xearly2d p2  p2b  vcmi vdd vss early_load

* Gear integration: trapezoidal rings in the source currents after each edge.
.options method=gear

.control
set num_threads=1
save p1 p1d i(vb000) i(vb025) i(vb045) i(vb065) i(vb090) i(vb093) i(vb095) i(vb099) i(va093)
+ xswb093.gate xswb093.top xswb093.bottom xswb093.lift xswb093.release a093 b093 p1b vdd
* steps of 100 ps at most: the on-resistances lay within 0.03 ohm of a run at
* 20 ps, in a quarter of the analysis time
tran 100p 310n

* ---- on-resistance mid-phase -------------------------------------------------
meas tran i000 find i(vb000) at=245n
meas tran i025 find i(vb025) at=245n
meas tran i045 find i(vb045) at=245n
meas tran i065 find i(vb065) at=245n
meas tran i090 find i(vb090) at=245n
meas tran i093 find i(vb093) at=245n
meas tran i095 find i(vb095) at=245n
meas tran i099 find i(vb099) at=245n
let ron_sw_0p00  = -0.005 / i000
let ron_sw_0p25  = -0.005 / i025
let ron_sw_0p45  = -0.005 / i045
let ron_sw_0p65  = -0.005 / i065
let ron_swb_0p90 = -0.005 / i090
let ron_swb_0p93 = -0.005 / i093
let ron_swb_0p95 = -0.005 / i095
let ron_swb_0p99 = -0.005 / i099

* ---- off-state leakage -----------------------------------------------------
meas tran ioff_sw  find i(vb065) at=295n
meas tran ioff_swb find i(vb093) at=295n
let leak_sw_pa  = abs(ioff_sw)  * 1e12
let leak_swb_pa = abs(ioff_swb) * 1e12

* ---- charge drawn by swb in one cycle ------------------------------------------
* Channel, overlap and bottom-plate charge leave the node once a cycle, the
* same amount whatever the signal.
let drawn = i(va093) + i(vb093)
meas tran swb_charge integ drawn from=203n to=303n
let swb_charge_fc = -swb_charge * 1e15

* ---- bootstrap gate drive and turn-on ------------------------------------------
let supply    = v(vdd)[0]
let half      = 0.5 * supply
let gate_goal = 0.93 + 0.9 * supply
meas tran p1_rise  when v(p1)=$&half rise=3
meas tran gate_on  when v(xswb093.gate)=$&gate_goal rise=3
meas tran gate_mid find v(xswb093.gate) at=245n
let swb_vgs_on = gate_mid - 0.93
let swb_turn_on_ns = (gate_on - p1_rise) * 1e9

* ---- device voltages inside swb -----------------------------------------------
* Every terminal pair of every device except the bulk of the main switch.
* The held figure covers both steady states, the peak figure the edges too.
let gate    = v(xswb093.gate)
let top     = v(xswb093.top)
let bottom  = v(xswb093.bottom)
let lift    = v(xswb093.lift)
let release = v(xswb093.release)
let on      = v(p1)
let onb     = v(p1b)
let vdd     = v(vdd)
let a       = v(a093)
let b       = v(b093)
let s01 = abs(gate - a)
let s02 = abs(gate - b)
let s03 = abs(a - b)
let s04 = abs(onb - release)
let s05 = abs(release)
let s06 = abs(gate - top)
let s07 = abs(gate - vdd)
let s08 = abs(top - vdd)
let s09 = abs(gate - bottom)
let s10 = abs(a - bottom)
let s11 = abs(lift - gate)
let s12 = abs(lift - top)
let s13 = abs(on - lift)
let s14 = abs(on - vdd)
let s15 = abs(lift - vdd)
let s16 = abs(on - bottom)
let s17 = abs(lift - bottom)
let s18 = abs(gate - on)
let s19 = abs(lift - release)
let s20 = abs(bottom - release)
let worst = s01
foreach pair s02 s03 s04 s05 s06 s07 s08 s09 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
  let worst = (worst + $pair + abs(worst - $pair)) / 2
end
meas tran swb_peak_v  max worst from=200n to=300n
meas tran held_on     max worst from=215n to=250n
meas tran held_off    max worst from=265n to=300n
let swb_held_v = (held_on + held_off + abs(held_on - held_off)) / 2

print ron_sw_0p00 ron_sw_0p25 ron_sw_0p45 ron_sw_0p65
print ron_swb_0p90 ron_swb_0p93 ron_swb_0p95 ron_swb_0p99
print leak_sw_pa leak_swb_pa swb_charge_fc swb_vgs_on swb_turn_on_ns swb_held_v swb_peak_v
.endc

.end
