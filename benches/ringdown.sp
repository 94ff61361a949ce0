TRESQ step ring-down of the whole filter
* ---------------------------------------------------------------------------
* ringdown.sp : step ring-down of the whole TRESQ filter
* ---------------------------------------------------------------------------
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/spice/tresq.spice
.include $ROOT/benches/include/bench_top.spice

.param code=16 select=1 test_at=300n samples=200

* ---- record length ------------------------------------------------------------
* The mismatch samples are the CI check's short mismatch run and ring 30
* cycles: on the samples of the CI at f2d9196, 40 cycles gave fp within
* 0.08 % of the 200-cycle fit, and on those of a tt run of 2026-12-27, 30
* gave fp within 0.03 % of 40. The stop counts TEST, synchroniser, reset,
* settle, inject, ring and margin periods.
.param ring_samples={MC_MM_SWITCH > 0.5 ? 30 : samples}
.param ring_stop={test_at + (2 + 32 + 2 + 1 + ring_samples + 2) * 100n}
.csparam ring_samples={ring_samples}
.csparam ring_stop={ring_stop}

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg

* ---- clock and pins -----------------------------------------------------------
Vclk    clk_src 0       pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clk_src clk     50
Vrstn   rst_n   0       pwl(0 0 20n 0 21n {vdd})
Vtest   test    0       pwl(0 0 {test_at} 0 {test_at+1n} {vdd})
Vsel    sel     0       {select*vdd}
Vt0     trim0   0       {vdd*(floor(code/1)-2*floor(code/2))}
Vt1     trim1   0       {vdd*(floor(code/2)-2*floor(code/4))}
Vt2     trim2   0       {vdd*(floor(code/4)-2*floor(code/8))}
Vt3     trim3   0       {vdd*(floor(code/8)-2*floor(code/16))}
Vt4     trim4   0       {vdd*floor(code/16)}
Rin     vcm_src vin     500

* ---- filter, sequencer and loads ------------------------------------------------
Xdut vdd 0 vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin vout tbus
+    in_en inject rst_int bus_en bus_sel ring p1 tresq
Xseq vdd 0 p1 rst_n test sel in_en inject rst_int bus_en bus_sel ring sequencer
Xload vdd 0 vout vcm next_stage
Ctbus   tbus    0       10p

* ---- truncation-error tolerance ---------------------------------------------------
* ngspice's own truncation-error tolerance with XSPICE devices: at 7 the
* ring-down at ff_hot was off by 2 % in fp and 6 % in Q. The reset only
* brings the filter to its balance, and the fit reads the ring that follows
* inject, so the run takes the reset at 7 and pauses one period before
* release, where ngspice reads xtrtol again as it resumes: release, settling,
* inject and ring run at 1. The pause is the first entry of the list that
* stop and save fill, so delete 1 removes it and keeps the saves.
.param tight_at={test_at + (2 + 32 - 1) * 100n}
.csparam tight_at={tight_at}
.options xtrtol=1
.control
stop when time > $&tight_at
save v(tbus) v(xdut.v1) v(vout) v(inject) v(ring) v(rst_int) i(vdd)
option xtrtol=7
tran 5n $&ring_stop
delete 1
option xtrtol=1
resume
meas tran t_reset when v(rst_int)=0.9 rise=1
meas tran t_release when v(rst_int)=0.9 fall=1
meas tran t_inject_rise when v(inject)=0.9 rise=1
meas tran t_inject_fall when v(inject)=0.9 fall=1
let inject_ns = (t_inject_fall - t_inject_rise)*1e9
meas tran idd_avg avg i(vdd) from=t_inject_fall to=$&ring_stop
let idd_ma = -idd_avg*1000
echo "inject_ns = $&inject_ns"
echo "idd_ma = $&idd_ma"
echo "ring_samples = $&ring_samples"
echo "t_inject_fall = $&t_inject_fall"
wrdata ringdown.txt v(tbus) v(xdut.v1) v(vout)
rusage
.endc
.end
