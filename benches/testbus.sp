TRESQ test bus follower gain over the ring span
* ---------------------------------------------------------------------------
* testbus.sp : test-bus mux and follower gain over the ring span
* ---------------------------------------------------------------------------

* ---- sequence and ramp -----------------------------------------------------
* bus_en and bus_sel rise with TEST; ring follows 36 cycles later, one cycle
* after inject, as the sequencer times them. The selected output then ramps
* in a triangle of four legs, each as fast as the steepest part of a 60 mV
* ring at 500 kHz.
.param select   = 1
.param rest     = 0.45
.param other    = 0.434
.param swing    = 0.1
.param leg      = 1.4u
.param t_enable = 300n
.param t_ring   = {t_enable + 36 * 100n}
.param t_ramp   = {t_ring + 300n}
.param t_stop   = {t_ramp + 5 * leg}

* ---- supplies and references -----------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels

* ---- integrator outputs ------------------------------------------------------
* Each output comes from its amplifier through about 30 ohm. Both start near
* the top rail and come down to rest in the first 2 us of reset, as from a
* railed power-up, which kicks the follower gate by about 1 V. The
* unselected one then sits at its own rest level.
.param railed   = 1.5
.param t_land   = {t_enable + 2.5u}
.param level_v2 = {select * rest + (1 - select) * other}
.param level_v1 = {select * other + (1 - select) * rest}
.param step_v2  = {select * swing}
.param step_v1  = {(1 - select) * swing}
Vv2     v2_src  0       pwl(0 {railed} {t_enable + 0.5u} {railed} {t_land} {level_v2} {t_ramp} {level_v2}
+                           {t_ramp + leg / 2}   {level_v2 - step_v2}
+                           {t_ramp + 3 * leg / 2} {level_v2 + step_v2}
+                           {t_ramp + 5 * leg / 2} {level_v2 - step_v2}
+                           {t_ramp + 7 * leg / 2} {level_v2 + step_v2}
+                           {t_ramp + 9 * leg / 2} {level_v2 - step_v2}
+                           {t_stop}               {level_v2})
Vv1     v1_src  0       pwl(0 {railed} {t_enable + 0.5u} {railed} {t_land} {level_v1} {t_ramp} {level_v1}
+                           {t_ramp + leg / 2}   {level_v1 - step_v1}
+                           {t_ramp + 3 * leg / 2} {level_v1 + step_v1}
+                           {t_ramp + 5 * leg / 2} {level_v1 - step_v1}
+                           {t_ramp + 7 * leg / 2} {level_v1 + step_v1}
+                           {t_ramp + 9 * leg / 2} {level_v1 - step_v1}
+                           {t_stop}               {level_v1})
Rv2     v2_src  v2      30
Rv1     v1_src  v1      30

* ---- sequencer outputs through kit buffers -------------------------------------
Ven     en_src  0       pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
Vsel    sel_src 0       pwl(0 0 {t_enable} 0 {t_enable + 1n} {select * vdd})
Vring   ring_src 0      pwl(0 0 {t_ring} 0 {t_ring + 1n} {vdd})
Xben    en_src   0 0 vdd vdd bus_en  sky130_fd_sc_hd__buf_2
Xbsel   sel_src  0 0 vdd vdd bus_sel sky130_fd_sc_hd__buf_2
Xbring  ring_src 0 0 vdd vdd ring    sky130_fd_sc_hd__buf_2

* ---- test bus and pad load ---------------------------------------------------------
Xdut    v1 v2 bus_en bus_sel ring nbias tbus vdd 0 testbus
Ctbus   tbus    0       10p

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ---- record --------------------------------------------------------------------
* A .tran line would run a second time in batch mode, so the stop time is
* written out here and must follow t_stop.
.control
save v(v1) v(v2) v(tbus) v(ring) v(xdut.gate) i(Vdd)
tran 2n 11.2u 0 2n
meas tran t_ring_rise when v(ring)=0.9 rise=1
let t_rest = t_ring_rise + 290n
meas tran tbus_rest find v(tbus) at=$&t_rest
meas tran gate_rest find v(xdut.gate) at=$&t_rest
meas tran idd_rest find i(Vdd) at=$&t_rest
let idd_ua = -idd_rest * 1e6
print idd_ua
wrdata testbus.txt v(v1) v(v2) v(tbus) v(ring)
.endc
.end
