TRESQ release from reset, started at either rail
* ---------------------------------------------------------------------------
* release.sp : reset and release of the whole filter, inject suppressed
* ---------------------------------------------------------------------------
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/spice/tresq.spice
.include $ROOT/benches/include/bench_top.spice

* TEST falls two periods before the sequencer would leave reset, so the
* synchronised drop lands on that very p1 edge: rst_int falls on time and the
* sequencer goes back to normal operation without an inject.
.param code=16 rail=0 test_at=300n test_drop=3.45u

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
Vtest   test    0       pwl(0 0 {test_at} 0 {test_at+1n} {vdd} {test_drop} {vdd} {test_drop+1n} 0)
Vsel    sel     0       {vdd}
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

* ---- start at a rail ---------------------------------------------------------------
.ic v(xdut.v1)={rail*vdd} v(vout)={rail*vdd}

* ngspice's own truncation-error tolerance with XSPICE devices: at 7 the
* ring-down at ff_hot was off by 2 % in fp and 6 % in Q
.options xtrtol=1
* release near 3.7 us, then the 30 cycles that release.py fits for the balance
* and three to spare
.control
save v(xdut.v1) v(vout) v(vcm) v(rst_int) v(inject)
tran 5n 7.2u
meas tran t_reset when v(rst_int)=0.9 rise=1
meas tran t_release when v(rst_int)=0.9 fall=1
meas tran inject_max max v(inject)
echo "t_reset = $&t_reset"
echo "t_release = $&t_release"
echo "inject_max = $&inject_max"
wrdata release.txt v(xdut.v1) v(vout) v(vcm) v(rst_int)
rusage
.endc
.end
