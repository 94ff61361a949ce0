TRESQ amplifier loop gain in each held clock phase
* ---------------------------------------------------------------------------
* amp_loop.sp : loop gain of both amplifiers with their integrator loads
* ---------------------------------------------------------------------------
* The clock runs for four periods, so every bootstrapped switch is charged,
* and then stops in one phase. With the switches and capacitors of that phase
* in place, each amplifier's loop is broken at its output port and measured by
* voltage and current injection of eight tones (Middlebrook's double
* injection). The post script takes the tones out by least squares.
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/spice/tresq.spice
.include $ROOT/benches/include/bench_top.spice

.param hold_high=1 brk1=1 inject_v=1 inject_i=0
.param t_hold=400n vtone=1m itone=4u

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg

* ---- clock held in one phase after four periods -----------------------------
Vclk    clk_src 0       pwl(0 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0
+                            200n 0 201n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd} 350n {vdd} 351n 0
+                            400n 0 401n {vdd*hold_high})
Rclk    clk_src clk     50
Vtest   test    0       0
Vsel    sel     0       0
Vt0     trim0   0       0
Vt1     trim1   0       0
Vt2     trim2   0       0
Vt3     trim3   0       0
Vt4     trim4   0       {vdd}
Rin     vcm_src vin     500
Vrstn   rst_n   0       pwl(0 0 20n 0 21n {vdd})

* ---- filter with both loops open at their break points ----------------------
Xdut vdd 0 vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin vout tbus
+    in_en inject rst_int bus_en bus_sel ring p1 a1 v1 a2 tresq_core
Xseq vdd 0 p1 rst_n test sel in_en inject rst_int bus_en bus_sel ring sequencer
Xload vdd 0 vout vcm next_stage
Ctbus   tbus    0       10p

* ---- break of amplifier 1 (a1 to v1) and amplifier 2 (a2 to vout) -----------
Xbrk1 a1 v1   {brk1}     tian_probe
Xbrk2 a2 vout {1-brk1}   tian_probe

.subckt tian_probe amp net on
* series tones between the amplifier and its network, then the ammeter
V1 amp  m1  sin(0 {vtone*on*inject_v} 5e6   {t_hold+50n})
V2 m1   m2  sin(0 {vtone*on*inject_v} 10e6  {t_hold+50n})
V3 m2   m3  sin(0 {vtone*on*inject_v} 15e6  {t_hold+50n})
V4 m3   m4  sin(0 {vtone*on*inject_v} 20e6  {t_hold+50n})
V5 m4   m5  sin(0 {vtone*on*inject_v} 30e6  {t_hold+50n})
V6 m5   m6  sin(0 {vtone*on*inject_v} 40e6  {t_hold+50n})
V7 m6   m7  sin(0 {vtone*on*inject_v} 60e6  {t_hold+50n})
V8 m7   m8  sin(0 {vtone*on*inject_v} 80e6  {t_hold+50n})
Vamm m8 net 0
* shunt tones into the network side
I1 0 net sin(0 {itone*on*inject_i} 5e6   {t_hold+50n})
I2 0 net sin(0 {itone*on*inject_i} 10e6  {t_hold+50n})
I3 0 net sin(0 {itone*on*inject_i} 15e6  {t_hold+50n})
I4 0 net sin(0 {itone*on*inject_i} 20e6  {t_hold+50n})
I5 0 net sin(0 {itone*on*inject_i} 30e6  {t_hold+50n})
I6 0 net sin(0 {itone*on*inject_i} 40e6  {t_hold+50n})
I7 0 net sin(0 {itone*on*inject_i} 60e6  {t_hold+50n})
I8 0 net sin(0 {itone*on*inject_i} 80e6  {t_hold+50n})
.ends

.options xtrtol=7
.control
save v(a1) v(v1) v(a2) v(vout) i(v.xbrk1.vamm) i(v.xbrk2.vamm)
let case = 0
foreach held 1 0
  foreach amp 1 0
    foreach mode 1 0
      alterparam hold_high = $held
      alterparam brk1 = $amp
      alterparam inject_v = $mode
      let other = 1 - $mode
      alterparam inject_i = $&other
      reset
      tran 0.05n 1000n 350n
      linearize v(a1) v(v1) v(a2) v(vout) i(v.xbrk1.vamm) i(v.xbrk2.vamm)
      wrdata loop_{$held}{$amp}{$mode}.txt v(a1) v(v1) v(a2) v(vout) i(v.xbrk1.vamm) i(v.xbrk2.vamm)
      destroy all
    end
  end
end
echo "loop_runs = 8"
.endc
.end
