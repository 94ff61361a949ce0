TRESQ amplifier loop gain in each held clock phase
* ---------------------------------------------------------------------------
* amp_loop.sp : loop gain of both amplifiers with their integrator loads
* ---------------------------------------------------------------------------
* Typed by tools/gen_amp_loop.py; run the script again rather than edit.
*
* For each configuration the whole core is clocked through reset and normal
* cycles, and the clock is then held in one phase. Every net that has no DC
* path in that phase is kept at the level the clocked run left it at, and each
* amplifier's input is servoed so its output sits at vcm. The .ac analyses that
* follow break each loop at the amplifier's output port with a series voltage
* and a shunt current (Middlebrook's double injection).
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/spice/tresq.spice

.param held  = 1
.param reset = 0

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Rin     vcm_src vin     500

* ---- clock and control pins -------------------------------------------------
* The clocked run follows each waveform; the .op and .ac take the dc level,
* which is the held phase (clk high holds phase 1) and the reset setting.
Vclk    clk_src 0       dc {held*vdd} pwl(
+ 0n 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 250n {vdd}
+ 251n 0 300n 0 301n {vdd} 350n {vdd} 351n 0 400n 0 401n {vdd} 450n {vdd} 451n 0 500n 0
+ 501n {vdd} 550n {vdd} 551n 0 600n 0 601n {vdd} 650n {vdd} 651n 0 700n 0 701n {vdd} 750n {vdd}
+ 751n 0 800n 0 801n {vdd} 850n {vdd} 851n 0 900n 0 901n {vdd} 950n {vdd} 951n 0 1000n 0
+ 1001n {vdd} 1050n {vdd} 1051n 0 1100n 0 1101n {vdd} 1150n {vdd} 1151n 0 1200n 0 1201n {vdd}
+ 1250n {vdd} 1251n 0 1300n 0 1301n {vdd} 1350n {vdd} 1351n 0 1400n 0 1401n {vdd} 1450n {vdd}
+ 1451n 0 1500n 0 1501n {vdd} 1550n {vdd} 1551n 0 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0 1700n 0
+ 1701n {vdd} 1750n {vdd} 1751n 0 1800n 0 1801n {vdd} 1850n {vdd} 1851n 0 1900n 0 1901n {vdd}
+ 1950n {vdd} 1951n 0 2000n 0 2001n {vdd} 2050n {vdd} 2051n 0 2100n 0 2101n {vdd} 2150n {vdd}
+ 2151n 0 2200n 0 2201n {vdd} 2250n {vdd} 2251n 0 2300n 0 2301n {vdd} 2350n {vdd} 2351n 0 2400n 0
+ 2401n {vdd} 2450n {vdd} 2451n 0 2500n 0 2501n {vdd} 2550n {vdd} 2551n 0 2600n 0 2601n {vdd}
+ 2650n {vdd} 2651n 0 2700n 0 2701n {vdd} 2750n {vdd} 2751n 0 2800n 0 2801n {vdd} 2850n {vdd}
+ 2851n 0 2900n 0 2901n {vdd} 2950n {vdd} 2951n 0 3000n 0 3001n {vdd} 3050n {vdd}
+ 3051n {held*vdd} )
Rclk    clk_src clk     50
Vrst    rst_int 0       dc {reset*vdd} pwl(0 {vdd} 2010n {vdd} 2011n {reset*vdd})
Vt0     trim0   0       0
Vt1     trim1   0       0
Vt2     trim2   0       0
Vt3     trim3   0       0
Vt4     trim4   0       {vdd}
Vin_en  in_en   0       {vdd}
Vinject inject  0       0
Vbus_en bus_en  0       0
Vbussel bus_sel 0       0
Vring   ring    0       0

* ---- filter with both loops open at their probes ---------------------------
Xdut vdd 0 vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin v2 tbus
+    in_en inject rst_int bus_en bus_sel ring p1 a1 v1 a2 tresq_core
Ctbus   tbus    0       10p

* ---- reset latch ----------------------------------------------------------------
* The latch that carries rst_int to the phase-1 switches is opaque in a held
* phase 1, and a plain .op settles it at 0 even in reset. Before the .op its
* storage node is tied through 1 kohm to the state it holds in that
* configuration, which draws no current once the latch agrees. The post checks
* rst_late.
.param rlatch = 1T
Rlatch  xdut.xrl.a_560_47# latch_level {rlatch}
Vlatch  latch_level 0 dc {reset*vdd}

* ---- next section's input branch on v2 -------------------------------------
* It takes the core's own phases, so its CJ loads v2 in the held phase as the
* next section would.
Vnext   next_src 0      0.93
Rnext   next_src next_vcmi 50
Rnsum   next_src next_s2   50
Xnext   v2 vcm next_vcmi next_s2 in_en inject p1 xdut.p1b xdut.p1d xdut.p1db xdut.p2 xdut.p2b xdut.p2d xdut.p2db vdd 0 inbranch

* ---- probes: series voltage, ammeter, shunt current ------------------------
Vinj1   a1      m1      dc 0 ac 0
Vamm1   m1      v1      0
Iinj1   0       v1      dc 0 ac 0
Vinj2   a2      m2      dc 0 ac 0
Vamm2   m2      v2      0
Iinj2   0       v2      dc 0 ac 0

* ---- DC servo of each amplifier input ---------------------------------------
* The summing node has no DC path in a held phase. A 1 GH choke sets each
* amplifier input so its output sits at vcm, and is open at the loop's
* frequencies.
Bsrv1   srv1    0       V = v(xdut.vcma) + 0.1 * tanh(1000 * (v(a1) - v(vcm)) / 0.1)
Lsrv1   srv1    xdut.xnag.n1    1G
Bsrv2   srv2    0       V = v(xdut.vcma) + 0.1 * tanh(1000 * (v(a2) - v(vcm)) / 0.1)
Lsrv2   srv2    xdut.xki.n2     1G

* ---- keepers of floating nets --------------------------------------------------
* 1 Gohm to a source that is set, before the .op, to the level the clocked run
* left on the net. Through a closed switch it draws well under 1 nA.
Rk0   xdut.xnag.xs1.gate               k0   1G
Vk0   k0   0 dc 0
Rk1   xdut.xnag.xd1.gate               k1   1G
Vk1   k1   0 dc 0
Rk2   xdut.xnag.xh1n.gate              k2   1G
Vk2   k2   0 dc 0
Rk3   xdut.xnag.xh1r.gate              k3   1G
Vk3   k3   0 dc 0
Rk4   xdut.xnag.xccs.gate              k4   1G
Vk4   k4   0 dc 0
Rk5   xdut.xnag.xccr.gate              k5   1G
Vk5   k5   0 dc 0
Rk6   xdut.xnag.xce.xfixed_top.gate    k6   1G
Vk6   k6   0 dc 0
Rk7   xdut.xnag.xce.xfixed_park.gate   k7   1G
Vk7   k7   0 dc 0
Rk8   xdut.xki.xs2.gate                k8   1G
Vk8   k8   0 dc 0
Rk9   xdut.xki.xd2.gate                k9   1G
Vk9   k9   0 dc 0
Rk10  xdut.xki.xh2n.gate               k10  1G
Vk10  k10  0 dc 0
Rk11  xdut.xki.xh2r.gate               k11  1G
Vk11  k11  0 dc 0
Rk12  xdut.xki.xat2.gate               k12  1G
Vk12  k12  0 dc 0
Rk13  xdut.xki.xat1.gate               k13  1G
Vk13  k13  0 dc 0
Rk14  xdut.xin.xtop_sample.gate        k14  1G
Vk14  k14  0 dc 0
Rk15  xdut.xin.xtop_deliver.gate       k15  1G
Vk15  k15  0 dc 0
Rk16  xnext.xtop_sample.gate           k16  1G
Vk16  k16  0 dc 0
Rk17  xnext.xtop_deliver.gate          k17  1G
Vk17  k17  0 dc 0
Rk18  xdut.xnag.d1                     k18  1G
Vk18  k18  0 dc 0
Rk19  xdut.xnag.s1                     k19  1G
Vk19  k19  0 dc 0
Rk20  xdut.xnag.h1                     k20  1G
Vk20  k20  0 dc 0
Rk21  xdut.xnag.xce.top_fixed          k21  1G
Vk21  k21  0 dc 0
Rk22  xdut.xnag.xce.bottom_fixed       k22  1G
Vk22  k22  0 dc 0
Rk23  xdut.xki.d2                      k23  1G
Vk23  k23  0 dc 0
Rk24  xdut.xki.h2                      k24  1G
Vk24  k24  0 dc 0
Rk25  xdut.xki.at                      k25  1G
Vk25  k25  0 dc 0
Rk26  xdut.xki.ab                      k26  1G
Vk26  k26  0 dc 0
Rk27  xdut.s2                          k27  1G
Vk27  k27  0 dc 0
Rk28  xdut.cct                         k28  1G
Vk28  k28  0 dc 0
Rk29  xdut.ccb                         k29  1G
Vk29  k29  0 dc 0
Rk30  xdut.xin.top                     k30  1G
Vk30  k30  0 dc 0
Rk31  xdut.xin.bottom                  k31  1G
Vk31  k31  0 dc 0
Rk32  xnext.top                        k32  1G
Vk32  k32  0 dc 0
Rk33  xnext.bottom                     k33  1G
Vk33  k33  0 dc 0
Rk34  xdut.xbus.mux                    k34  1G
Vk34  k34  0 dc 0

.control
* ---- p1_reset
alterparam held = 1
alterparam reset = 1
reset
save v(a1) v(v1) v(a2) v(v2) i(vamm1) i(vamm2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late) v(xdut.xnag.xs1.gate) v(xdut.xnag.xd1.gate) v(xdut.xnag.xh1n.gate) v(xdut.xnag.xh1r.gate) v(xdut.xnag.xccs.gate) v(xdut.xnag.xccr.gate) v(xdut.xnag.xce.xfixed_top.gate) v(xdut.xnag.xce.xfixed_park.gate) v(xdut.xki.xs2.gate) v(xdut.xki.xd2.gate) v(xdut.xki.xh2n.gate) v(xdut.xki.xh2r.gate) v(xdut.xki.xat2.gate) v(xdut.xki.xat1.gate) v(xdut.xin.xtop_sample.gate) v(xdut.xin.xtop_deliver.gate) v(xnext.xtop_sample.gate) v(xnext.xtop_deliver.gate) v(xdut.xnag.d1) v(xdut.xnag.s1) v(xdut.xnag.h1) v(xdut.xnag.xce.top_fixed) v(xdut.xnag.xce.bottom_fixed) v(xdut.xki.d2) v(xdut.xki.h2) v(xdut.xki.at) v(xdut.xki.ab) v(xdut.s2) v(xdut.cct) v(xdut.ccb) v(xdut.xin.top) v(xdut.xin.bottom) v(xnext.top) v(xnext.bottom) v(xdut.xbus.mux)
tran 0.5n 3201n 3181n
let last = length(time) - 1
let level = v(xdut.xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xdut.xnag.xd1.gate)[last]
alter vk1 dc = $&level
let level = v(xdut.xnag.xh1n.gate)[last]
alter vk2 dc = $&level
let level = v(xdut.xnag.xh1r.gate)[last]
alter vk3 dc = $&level
let level = v(xdut.xnag.xccs.gate)[last]
alter vk4 dc = $&level
let level = v(xdut.xnag.xccr.gate)[last]
alter vk5 dc = $&level
let level = v(xdut.xnag.xce.xfixed_top.gate)[last]
alter vk6 dc = $&level
let level = v(xdut.xnag.xce.xfixed_park.gate)[last]
alter vk7 dc = $&level
let level = v(xdut.xki.xs2.gate)[last]
alter vk8 dc = $&level
let level = v(xdut.xki.xd2.gate)[last]
alter vk9 dc = $&level
let level = v(xdut.xki.xh2n.gate)[last]
alter vk10 dc = $&level
let level = v(xdut.xki.xh2r.gate)[last]
alter vk11 dc = $&level
let level = v(xdut.xki.xat2.gate)[last]
alter vk12 dc = $&level
let level = v(xdut.xki.xat1.gate)[last]
alter vk13 dc = $&level
let level = v(xdut.xin.xtop_sample.gate)[last]
alter vk14 dc = $&level
let level = v(xdut.xin.xtop_deliver.gate)[last]
alter vk15 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk16 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk17 dc = $&level
let level = v(xdut.xnag.d1)[last]
alter vk18 dc = $&level
let level = v(xdut.xnag.s1)[last]
alter vk19 dc = $&level
let level = v(xdut.xnag.h1)[last]
alter vk20 dc = $&level
let level = v(xdut.xnag.xce.top_fixed)[last]
alter vk21 dc = $&level
let level = v(xdut.xnag.xce.bottom_fixed)[last]
alter vk22 dc = $&level
let level = v(xdut.xki.d2)[last]
alter vk23 dc = $&level
let level = v(xdut.xki.h2)[last]
alter vk24 dc = $&level
let level = v(xdut.xki.at)[last]
alter vk25 dc = $&level
let level = v(xdut.xki.ab)[last]
alter vk26 dc = $&level
let level = v(xdut.s2)[last]
alter vk27 dc = $&level
let level = v(xdut.cct)[last]
alter vk28 dc = $&level
let level = v(xdut.ccb)[last]
alter vk29 dc = $&level
let level = v(xdut.xin.top)[last]
alter vk30 dc = $&level
let level = v(xdut.xin.bottom)[last]
alter vk31 dc = $&level
let level = v(xnext.top)[last]
alter vk32 dc = $&level
let level = v(xnext.bottom)[last]
alter vk33 dc = $&level
let level = v(xdut.xbus.mux)[last]
alter vk34 dc = $&level
alter rlatch = 1k
op
wrdata loop_p1_reset_op.txt v(a1) v(a2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late)
destroy all
alter vinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_reset_amp1_v.txt v(a1) v(v1)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_reset_amp1_i.txt i(vamm1)
alter iinj1 acmag = 0
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_reset_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_reset_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

* ---- p1
alterparam held = 1
alterparam reset = 0
reset
save v(a1) v(v1) v(a2) v(v2) i(vamm1) i(vamm2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late) v(xdut.xnag.xs1.gate) v(xdut.xnag.xd1.gate) v(xdut.xnag.xh1n.gate) v(xdut.xnag.xh1r.gate) v(xdut.xnag.xccs.gate) v(xdut.xnag.xccr.gate) v(xdut.xnag.xce.xfixed_top.gate) v(xdut.xnag.xce.xfixed_park.gate) v(xdut.xki.xs2.gate) v(xdut.xki.xd2.gate) v(xdut.xki.xh2n.gate) v(xdut.xki.xh2r.gate) v(xdut.xki.xat2.gate) v(xdut.xki.xat1.gate) v(xdut.xin.xtop_sample.gate) v(xdut.xin.xtop_deliver.gate) v(xnext.xtop_sample.gate) v(xnext.xtop_deliver.gate) v(xdut.xnag.d1) v(xdut.xnag.s1) v(xdut.xnag.h1) v(xdut.xnag.xce.top_fixed) v(xdut.xnag.xce.bottom_fixed) v(xdut.xki.d2) v(xdut.xki.h2) v(xdut.xki.at) v(xdut.xki.ab) v(xdut.s2) v(xdut.cct) v(xdut.ccb) v(xdut.xin.top) v(xdut.xin.bottom) v(xnext.top) v(xnext.bottom) v(xdut.xbus.mux)
tran 0.5n 3201n 3181n
let last = length(time) - 1
let level = v(xdut.xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xdut.xnag.xd1.gate)[last]
alter vk1 dc = $&level
let level = v(xdut.xnag.xh1n.gate)[last]
alter vk2 dc = $&level
let level = v(xdut.xnag.xh1r.gate)[last]
alter vk3 dc = $&level
let level = v(xdut.xnag.xccs.gate)[last]
alter vk4 dc = $&level
let level = v(xdut.xnag.xccr.gate)[last]
alter vk5 dc = $&level
let level = v(xdut.xnag.xce.xfixed_top.gate)[last]
alter vk6 dc = $&level
let level = v(xdut.xnag.xce.xfixed_park.gate)[last]
alter vk7 dc = $&level
let level = v(xdut.xki.xs2.gate)[last]
alter vk8 dc = $&level
let level = v(xdut.xki.xd2.gate)[last]
alter vk9 dc = $&level
let level = v(xdut.xki.xh2n.gate)[last]
alter vk10 dc = $&level
let level = v(xdut.xki.xh2r.gate)[last]
alter vk11 dc = $&level
let level = v(xdut.xki.xat2.gate)[last]
alter vk12 dc = $&level
let level = v(xdut.xki.xat1.gate)[last]
alter vk13 dc = $&level
let level = v(xdut.xin.xtop_sample.gate)[last]
alter vk14 dc = $&level
let level = v(xdut.xin.xtop_deliver.gate)[last]
alter vk15 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk16 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk17 dc = $&level
let level = v(xdut.xnag.d1)[last]
alter vk18 dc = $&level
let level = v(xdut.xnag.s1)[last]
alter vk19 dc = $&level
let level = v(xdut.xnag.h1)[last]
alter vk20 dc = $&level
let level = v(xdut.xnag.xce.top_fixed)[last]
alter vk21 dc = $&level
let level = v(xdut.xnag.xce.bottom_fixed)[last]
alter vk22 dc = $&level
let level = v(xdut.xki.d2)[last]
alter vk23 dc = $&level
let level = v(xdut.xki.h2)[last]
alter vk24 dc = $&level
let level = v(xdut.xki.at)[last]
alter vk25 dc = $&level
let level = v(xdut.xki.ab)[last]
alter vk26 dc = $&level
let level = v(xdut.s2)[last]
alter vk27 dc = $&level
let level = v(xdut.cct)[last]
alter vk28 dc = $&level
let level = v(xdut.ccb)[last]
alter vk29 dc = $&level
let level = v(xdut.xin.top)[last]
alter vk30 dc = $&level
let level = v(xdut.xin.bottom)[last]
alter vk31 dc = $&level
let level = v(xnext.top)[last]
alter vk32 dc = $&level
let level = v(xnext.bottom)[last]
alter vk33 dc = $&level
let level = v(xdut.xbus.mux)[last]
alter vk34 dc = $&level
alter rlatch = 1k
op
wrdata loop_p1_op.txt v(a1) v(a2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late)
destroy all
alter vinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_amp1_v.txt v(a1) v(v1)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_amp1_i.txt i(vamm1)
alter iinj1 acmag = 0
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p1_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

* ---- p2
alterparam held = 0
alterparam reset = 0
reset
save v(a1) v(v1) v(a2) v(v2) i(vamm1) i(vamm2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late) v(xdut.xnag.xs1.gate) v(xdut.xnag.xd1.gate) v(xdut.xnag.xh1n.gate) v(xdut.xnag.xh1r.gate) v(xdut.xnag.xccs.gate) v(xdut.xnag.xccr.gate) v(xdut.xnag.xce.xfixed_top.gate) v(xdut.xnag.xce.xfixed_park.gate) v(xdut.xki.xs2.gate) v(xdut.xki.xd2.gate) v(xdut.xki.xh2n.gate) v(xdut.xki.xh2r.gate) v(xdut.xki.xat2.gate) v(xdut.xki.xat1.gate) v(xdut.xin.xtop_sample.gate) v(xdut.xin.xtop_deliver.gate) v(xnext.xtop_sample.gate) v(xnext.xtop_deliver.gate) v(xdut.xnag.d1) v(xdut.xnag.s1) v(xdut.xnag.h1) v(xdut.xnag.xce.top_fixed) v(xdut.xnag.xce.bottom_fixed) v(xdut.xki.d2) v(xdut.xki.h2) v(xdut.xki.at) v(xdut.xki.ab) v(xdut.s2) v(xdut.cct) v(xdut.ccb) v(xdut.xin.top) v(xdut.xin.bottom) v(xnext.top) v(xnext.bottom) v(xdut.xbus.mux)
tran 0.5n 3201n 3181n
let last = length(time) - 1
let level = v(xdut.xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xdut.xnag.xd1.gate)[last]
alter vk1 dc = $&level
let level = v(xdut.xnag.xh1n.gate)[last]
alter vk2 dc = $&level
let level = v(xdut.xnag.xh1r.gate)[last]
alter vk3 dc = $&level
let level = v(xdut.xnag.xccs.gate)[last]
alter vk4 dc = $&level
let level = v(xdut.xnag.xccr.gate)[last]
alter vk5 dc = $&level
let level = v(xdut.xnag.xce.xfixed_top.gate)[last]
alter vk6 dc = $&level
let level = v(xdut.xnag.xce.xfixed_park.gate)[last]
alter vk7 dc = $&level
let level = v(xdut.xki.xs2.gate)[last]
alter vk8 dc = $&level
let level = v(xdut.xki.xd2.gate)[last]
alter vk9 dc = $&level
let level = v(xdut.xki.xh2n.gate)[last]
alter vk10 dc = $&level
let level = v(xdut.xki.xh2r.gate)[last]
alter vk11 dc = $&level
let level = v(xdut.xki.xat2.gate)[last]
alter vk12 dc = $&level
let level = v(xdut.xki.xat1.gate)[last]
alter vk13 dc = $&level
let level = v(xdut.xin.xtop_sample.gate)[last]
alter vk14 dc = $&level
let level = v(xdut.xin.xtop_deliver.gate)[last]
alter vk15 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk16 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk17 dc = $&level
let level = v(xdut.xnag.d1)[last]
alter vk18 dc = $&level
let level = v(xdut.xnag.s1)[last]
alter vk19 dc = $&level
let level = v(xdut.xnag.h1)[last]
alter vk20 dc = $&level
let level = v(xdut.xnag.xce.top_fixed)[last]
alter vk21 dc = $&level
let level = v(xdut.xnag.xce.bottom_fixed)[last]
alter vk22 dc = $&level
let level = v(xdut.xki.d2)[last]
alter vk23 dc = $&level
let level = v(xdut.xki.h2)[last]
alter vk24 dc = $&level
let level = v(xdut.xki.at)[last]
alter vk25 dc = $&level
let level = v(xdut.xki.ab)[last]
alter vk26 dc = $&level
let level = v(xdut.s2)[last]
alter vk27 dc = $&level
let level = v(xdut.cct)[last]
alter vk28 dc = $&level
let level = v(xdut.ccb)[last]
alter vk29 dc = $&level
let level = v(xdut.xin.top)[last]
alter vk30 dc = $&level
let level = v(xdut.xin.bottom)[last]
alter vk31 dc = $&level
let level = v(xnext.top)[last]
alter vk32 dc = $&level
let level = v(xnext.bottom)[last]
alter vk33 dc = $&level
let level = v(xdut.xbus.mux)[last]
alter vk34 dc = $&level
alter rlatch = 1k
op
wrdata loop_p2_op.txt v(a1) v(a2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late)
destroy all
alter vinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_amp1_v.txt v(a1) v(v1)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_amp1_i.txt i(vamm1)
alter iinj1 acmag = 0
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

* ---- p2_reset
alterparam held = 0
alterparam reset = 1
reset
save v(a1) v(v1) v(a2) v(v2) i(vamm1) i(vamm2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late) v(xdut.xnag.xs1.gate) v(xdut.xnag.xd1.gate) v(xdut.xnag.xh1n.gate) v(xdut.xnag.xh1r.gate) v(xdut.xnag.xccs.gate) v(xdut.xnag.xccr.gate) v(xdut.xnag.xce.xfixed_top.gate) v(xdut.xnag.xce.xfixed_park.gate) v(xdut.xki.xs2.gate) v(xdut.xki.xd2.gate) v(xdut.xki.xh2n.gate) v(xdut.xki.xh2r.gate) v(xdut.xki.xat2.gate) v(xdut.xki.xat1.gate) v(xdut.xin.xtop_sample.gate) v(xdut.xin.xtop_deliver.gate) v(xnext.xtop_sample.gate) v(xnext.xtop_deliver.gate) v(xdut.xnag.d1) v(xdut.xnag.s1) v(xdut.xnag.h1) v(xdut.xnag.xce.top_fixed) v(xdut.xnag.xce.bottom_fixed) v(xdut.xki.d2) v(xdut.xki.h2) v(xdut.xki.at) v(xdut.xki.ab) v(xdut.s2) v(xdut.cct) v(xdut.ccb) v(xdut.xin.top) v(xdut.xin.bottom) v(xnext.top) v(xnext.bottom) v(xdut.xbus.mux)
tran 0.5n 3201n 3181n
let last = length(time) - 1
let level = v(xdut.xnag.xs1.gate)[last]
alter vk0 dc = $&level
let level = v(xdut.xnag.xd1.gate)[last]
alter vk1 dc = $&level
let level = v(xdut.xnag.xh1n.gate)[last]
alter vk2 dc = $&level
let level = v(xdut.xnag.xh1r.gate)[last]
alter vk3 dc = $&level
let level = v(xdut.xnag.xccs.gate)[last]
alter vk4 dc = $&level
let level = v(xdut.xnag.xccr.gate)[last]
alter vk5 dc = $&level
let level = v(xdut.xnag.xce.xfixed_top.gate)[last]
alter vk6 dc = $&level
let level = v(xdut.xnag.xce.xfixed_park.gate)[last]
alter vk7 dc = $&level
let level = v(xdut.xki.xs2.gate)[last]
alter vk8 dc = $&level
let level = v(xdut.xki.xd2.gate)[last]
alter vk9 dc = $&level
let level = v(xdut.xki.xh2n.gate)[last]
alter vk10 dc = $&level
let level = v(xdut.xki.xh2r.gate)[last]
alter vk11 dc = $&level
let level = v(xdut.xki.xat2.gate)[last]
alter vk12 dc = $&level
let level = v(xdut.xki.xat1.gate)[last]
alter vk13 dc = $&level
let level = v(xdut.xin.xtop_sample.gate)[last]
alter vk14 dc = $&level
let level = v(xdut.xin.xtop_deliver.gate)[last]
alter vk15 dc = $&level
let level = v(xnext.xtop_sample.gate)[last]
alter vk16 dc = $&level
let level = v(xnext.xtop_deliver.gate)[last]
alter vk17 dc = $&level
let level = v(xdut.xnag.d1)[last]
alter vk18 dc = $&level
let level = v(xdut.xnag.s1)[last]
alter vk19 dc = $&level
let level = v(xdut.xnag.h1)[last]
alter vk20 dc = $&level
let level = v(xdut.xnag.xce.top_fixed)[last]
alter vk21 dc = $&level
let level = v(xdut.xnag.xce.bottom_fixed)[last]
alter vk22 dc = $&level
let level = v(xdut.xki.d2)[last]
alter vk23 dc = $&level
let level = v(xdut.xki.h2)[last]
alter vk24 dc = $&level
let level = v(xdut.xki.at)[last]
alter vk25 dc = $&level
let level = v(xdut.xki.ab)[last]
alter vk26 dc = $&level
let level = v(xdut.s2)[last]
alter vk27 dc = $&level
let level = v(xdut.cct)[last]
alter vk28 dc = $&level
let level = v(xdut.ccb)[last]
alter vk29 dc = $&level
let level = v(xdut.xin.top)[last]
alter vk30 dc = $&level
let level = v(xdut.xin.bottom)[last]
alter vk31 dc = $&level
let level = v(xnext.top)[last]
alter vk32 dc = $&level
let level = v(xnext.bottom)[last]
alter vk33 dc = $&level
let level = v(xdut.xbus.mux)[last]
alter vk34 dc = $&level
alter rlatch = 1k
op
wrdata loop_p2_reset_op.txt v(a1) v(a2) v(vcm) v(xdut.vcmi) v(p1) v(xdut.p2) v(xdut.rst_late)
destroy all
alter vinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_reset_amp1_v.txt v(a1) v(v1)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_reset_amp1_i.txt i(vamm1)
alter iinj1 acmag = 0
destroy all
alter vinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_reset_amp2_v.txt v(a2) v(v2)
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 100000 1e+09
wrdata loop_p2_reset_amp2_i.txt i(vamm2)
alter iinj2 acmag = 0
destroy all

echo "loop_configurations = 4"
rusage
.endc
.end
