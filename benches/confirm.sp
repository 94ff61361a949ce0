TRESQ ring-down at the trim code, then a tone at fp in normal operation
* ---------------------------------------------------------------------------
* confirm.sp : trimmed ring-down read at vout, then the tone's response
* ---------------------------------------------------------------------------
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/spice/tresq.spice
.include $ROOT/benches/include/bench_top.spice

.param code=16 test_at=300n test_drop=7.2u tone_hz=500e3 amplitude=0.05

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg

* ---- clock and pins -----------------------------------------------------------
* TEST falls once the ring-down is recorded, and the tone starts with it, so
* vin sits at vcm through the ring-down.
Vclk    clk_src 0       pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clk_src clk     50
Vrstn   rst_n   0       pwl(0 0 20n 0 21n {vdd})
Vtest   test    0       pwl(0 0 {test_at} 0 {test_at+1n} {vdd} {test_drop} {vdd} {test_drop+1n} 0)
Vsel    sel     0       {vdd}
Vt0     trim0   0       {vdd*(floor(code/1)-2*floor(code/2))}
Vt1     trim1   0       {vdd*(floor(code/2)-2*floor(code/4))}
Vt2     trim2   0       {vdd*(floor(code/4)-2*floor(code/8))}
Vt3     trim3   0       {vdd*(floor(code/8)-2*floor(code/16))}
Vt4     trim4   0       {vdd*floor(code/16)}
Vtone   vin_src vcm_src sin(0 {amplitude} {tone_hz} {test_drop})
Rin     vin_src vin     500

* ---- filter, sequencer and loads ------------------------------------------------
Xdut vdd 0 vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin vout tbus
+    in_en inject rst_int bus_en bus_sel ring p1 tresq
Xseq vdd 0 p1 rst_n test sel in_en inject rst_int bus_en bus_sel ring sequencer
Xload vdd 0 vout vcm next_stage
Ctbus   tbus    0       10p

* ---- truncation-error tolerance ---------------------------------------------------
* As in ringdown.sp: the reset at 7, and from one period before release on,
* the ring and the tone included, at 1.
.param tight_at={test_at + (2 + 32 - 1) * 100n}
.csparam tight_at={tight_at}
.options xtrtol=1
.control
stop when time > $&tight_at
save v(tbus) v(xdut.v1) v(vout) v(vin) v(inject) v(rst_int) v(in_en)
option xtrtol=7
tran 5n 12.7u
delete 1
option xtrtol=1
resume
meas tran t_reset when v(rst_int)=0.9 rise=1
meas tran t_release when v(rst_int)=0.9 fall=1
meas tran t_inject_rise when v(inject)=0.9 rise=1
meas tran t_inject_fall when v(inject)=0.9 fall=1
meas tran t_input when v(in_en)=0.9 rise=last
let inject_ns = (t_inject_fall - t_inject_rise)*1e9
echo "inject_ns = $&inject_ns"
echo "t_inject_fall = $&t_inject_fall"
echo "t_input = $&t_input"
wrdata ringdown.txt v(tbus) v(xdut.v1) v(vout)
wrdata tone.txt v(vin) v(vout)
rusage
.endc
.end
