TRESQ clock generator timing
* ---------------------------------------------------------------------------
* clkgen.sp : phase timing of clkgen under its switch load
* ---------------------------------------------------------------------------

* ---- supplies and clock ---------------------------------------------------
vdd     vdd      0  {vdd}
vss     vss      0  0
vclk    clk_src  0  pulse(0 {vdd} 5n 1n 1n 49n 100n)
rclk    clk_src  clk  50

xdut    clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  clkgen

* ---- switch load -----------------------------------------------------------
* Every phase pair carries 20 switches: swb on the early phases, sw on the late ones.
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

xlate1a  p1d p1db vcm  vdd vss  late_load
xlate1b  p1d p1db vcm  vdd vss  late_load
xlate1c  p1d p1db vcm  vdd vss  late_load
xlate1d  p1d p1db vcm  vdd vss  late_load
xlate2a  p2d p2db vcm  vdd vss  late_load
xlate2b  p2d p2db vcm  vdd vss  late_load
xlate2c  p2d p2db vcm  vdd vss  late_load
xlate2d  p2d p2db vcm  vdd vss  late_load
xearly1a p1  p1b  vcmi vdd vss  early_load
xearly1b p1  p1b  vcmi vdd vss  early_load
xearly1c p1  p1b  vcmi vdd vss  early_load
xearly1d p1  p1b  vcmi vdd vss  early_load
xearly2a p2  p2b  vcmi vdd vss  early_load
xearly2b p2  p2b  vcmi vdd vss  early_load
xearly2c p2  p2b  vcmi vdd vss  early_load
xearly2d p2  p2b  vcmi vdd vss  early_load

.options method=gear

.control
set num_threads=1
save clk p1 p1b p1d p1db p2 p2b p2d p2db vdd
* steps of 100 ps at most: the edges lay within 20 ps, and the model bench's fp
* within 0.001 kHz, of a run at 20 ps, in a third of the analysis time
tran 100p 320n

let supply = v(vdd)[0]
let low    = 0.1 * supply
let half   = 0.5 * supply
let high   = 0.9 * supply

* ---- period and phase widths -------------------------------------------------
meas tran p1_up1    when v(p1)=$&half  rise=2
meas tran p1_up2    when v(p1)=$&half  rise=3
meas tran p1_down   when v(p1)=$&half  fall=2
meas tran p2_up     when v(p2)=$&half  rise=2
meas tran p2_down   when v(p2)=$&half  fall=3
let period_ns   = (p1_up2 - p1_up1) * 1e9
let p1_width_ns = (p1_down - p1_up1) * 1e9
let p2_width_ns = (p2_down - p2_up) * 1e9

* ---- delayed phases -------------------------------------------------------
meas tran p1d_down  when v(p1d)=$&half fall=2
meas tran p2d_down  when v(p2d)=$&half fall=3
meas tran p1d_up    when v(p1d)=$&half rise=2
meas tran p2d_up    when v(p2d)=$&half rise=2
let p1d_delay_ns = (p1d_down - p1_down) * 1e9
let p2d_delay_ns = (p2d_down - p2_down) * 1e9
let p1d_rise_delay_ns = (p1d_up - p1_up1) * 1e9
let p2d_rise_delay_ns = (p2d_up - p2_up) * 1e9

* ---- non-overlap, late phase falling to the next early phase rising ------------------
let gap12 = (p2_up - p1d_down) * 1e9
let gap21 = (p1_up2 - p2d_down) * 1e9
let nonoverlap_ns = (gap12 + gap21 - abs(gap12 - gap21)) / 2
let gap12_ns = gap12
let gap21_ns = gap21

* ---- p1 against the clock input ---------------------------------------------
meas tran clk_up    when v(clk)=$&half  rise=2
let clk_to_p1_ns = (p1_up1 - clk_up) * 1e9

* Dead time: the falling phase is below 10 % before the rising one passes 10 %.
meas tran p1d_off   when v(p1d)=$&low  fall=2
meas tran p2_start  when v(p2)=$&low   rise=2
meas tran p2d_off   when v(p2d)=$&low  fall=3
meas tran p1_start  when v(p1)=$&low   rise=3
let dead12 = (p2_start - p1d_off) * 1e9
let dead21 = (p1_start - p2d_off) * 1e9
let dead_ns = (dead12 + dead21 - abs(dead12 - dead21)) / 2

* ---- complements ---------------------------------------------------------------
meas tran p1b_down  when v(p1b)=$&half  fall=2
meas tran p1db_down when v(p1db)=$&half fall=2
meas tran p1b_up    when v(p1b)=$&half  rise=2
meas tran p1db_up   when v(p1db)=$&half rise=2
let p1b_lead_ns  = (p1_up1 - p1b_down) * 1e9
let p1b_lag_ns   = (p1b_up - p1_down) * 1e9
let p1db_lead_ns = (p1d_up - p1db_down) * 1e9
let p1db_lag_ns  = (p1db_up - p1d_down) * 1e9

* ---- edges under load ---------------------------------------------------------
meas tran r_p1a   when v(p1)=$&low   rise=2
meas tran r_p1b   when v(p1)=$&high  rise=2
meas tran f_p1a   when v(p1)=$&high  fall=2
meas tran f_p1b   when v(p1)=$&low   fall=2
meas tran r_p1da  when v(p1d)=$&low  rise=2
meas tran r_p1db  when v(p1d)=$&high rise=2
meas tran f_p1da  when v(p1d)=$&high fall=2
meas tran f_p1db  when v(p1d)=$&low  fall=2
meas tran r_p2da  when v(p2d)=$&low  rise=2
meas tran r_p2db  when v(p2d)=$&high rise=2
meas tran f_p2da  when v(p2d)=$&high fall=3
meas tran f_p2db  when v(p2d)=$&low  fall=3
meas tran r_p1ba  when v(p1db)=$&low  rise=2
meas tran r_p1bb  when v(p1db)=$&high rise=2
let e1 = r_p1b - r_p1a
let e2 = f_p1b - f_p1a
let e3 = r_p1db - r_p1da
let e4 = f_p1db - f_p1da
let e5 = r_p2db - r_p2da
let e6 = f_p2db - f_p2da
let e7 = r_p1bb - r_p1ba
let edge = e1
foreach other e2 e3 e4 e5 e6 e7
  let edge = (edge + $other + abs(edge - $other)) / 2
end
let edge_ns = edge * 1e9

print period_ns p1_width_ns p2_width_ns
print p1d_delay_ns p2d_delay_ns p1d_rise_delay_ns p2d_rise_delay_ns
print nonoverlap_ns dead_ns edge_ns
print gap12_ns gap21_ns clk_to_p1_ns
print p1b_lead_ns p1b_lag_ns p1db_lead_ns p1db_lag_ns
.endc

.end
