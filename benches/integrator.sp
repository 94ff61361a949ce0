TRESQ integrators alone with a stepped input
* ---------------------------------------------------------------------------
* integrator.sp : each GOC integrator alone, stepped input, real loads
* ---------------------------------------------------------------------------
.include $ROOT/spice/arrays.spice
.include $ROOT/spice/nagaraj.spice
.include $ROOT/benches/include/filter_loads.spice

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Xvcm    vcm_src vcm     0       vcm_feed
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg

* ---- clock, levels and reset gating as in tresq_core -----------------------------
* rst_int falls just after p1 rises, as the sequencer drives it. The 20 reset
* cycles draw both outputs to their rest levels from the operating point.
.param period = 100n
Vclk    clk_src 0       pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
Rclk    clk_src clk     50
Vrst    rst_int 0       pwl(0 {vdd} {20*period+4n} {vdd} {20*period+4.3n} 0)

xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels
xclk    clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xvcma   vcmi vcma 0 vcma_filter

xrb     rst_int 0 0 vdd vdd rstb     sky130_fd_sc_hd__inv_2
xrs     rstb    0 0 vdd vdd rst      sky130_fd_sc_hd__inv_2
xrl     rst p2  0 0 vdd vdd rst_late sky130_fd_sc_hd__dlxtp_1
xg1     rst p2       0 0 vdd vdd p2_run   sky130_fd_sc_hd__and2b_2
xg2     rst p2       0 0 vdd vdd p2_rst   sky130_fd_sc_hd__and2_2
xg3     rst p2d      0 0 vdd vdd p2d_run  sky130_fd_sc_hd__and2b_2
xg4     rst p2d      0 0 vdd vdd p2d_rst  sky130_fd_sc_hd__and2_2
xg5     rst_late p1d 0 0 vdd vdd p1d_run  sky130_fd_sc_hd__and2b_2
xg6     rst_late p1d 0 0 vdd vdd p1d_rst  sky130_fd_sc_hd__and2_2
xn1     p2_run   0 0 vdd vdd p2_runb  sky130_fd_sc_hd__inv_2
xn2     p2_rst   0 0 vdd vdd p2_rstb  sky130_fd_sc_hd__inv_2
xn3     p2d_run  0 0 vdd vdd p2d_runb sky130_fd_sc_hd__inv_2
xn4     p2d_rst  0 0 vdd vdd p2d_rstb sky130_fd_sc_hd__inv_2
xn5     p1d_run  0 0 vdd vdd p1d_runb sky130_fd_sc_hd__inv_2
xn6     p1d_rst  0 0 vdd vdd p1d_rstb sky130_fd_sc_hd__inv_2

* ---- trim code 16, test bus on V2 as in the ring-down -----------------------------
Vt0     trim0   0       0
Vt1     trim1   0       0
Vt2     trim2   0       0
Vt3     trim3   0       0
Vt4     trim4   0       {vdd}
Von     on      0       {vdd}

* ---- stiff summing nodes of the loads -------------------------------------------
* The far integrator's summing node is held at the quiet amplifier level, so
* each load keeps its own switches and parasitics but returns no error.
Esum    sum_src 0       vcma 0 1

* ---- input staircases -----------------------------------------------------------
* Held at vcm through reset and two more cycles, then two 14-cycle
* patterns of +50, 0 and -50 mV (sum zero), which swing V1 by about +-50 mV
* as the ring-down does, and V2 by about +-60 mV. V2 steps early in
* phase 1, where the Ki integrator moves it in the filter. V1 steps early in
* phase 2 for the same reason, and CA samples it at the end of that phase.
.param step  = 0.05
.param first = {22*period}
Vnag_v2 nag_v2_src 0 pwl(0 0.45
+ {first+5n} 0.45 {first+10n} {0.45+step}
+ {first+3*period+5n} {0.45+step} {first+3*period+10n} 0.45
+ {first+4*period+5n} 0.45 {first+4*period+10n} {0.45-step}
+ {first+10*period+5n} {0.45-step} {first+10*period+10n} 0.45
+ {first+11*period+5n} 0.45 {first+11*period+10n} {0.45+step}
+ {first+17*period+5n} {0.45+step} {first+17*period+10n} 0.45
+ {first+18*period+5n} 0.45 {first+18*period+10n} {0.45-step}
+ {first+24*period+5n} {0.45-step} {first+24*period+10n} 0.45
+ {first+25*period+5n} 0.45 {first+25*period+10n} {0.45+step})
Rnag_v2 nag_v2_src nag_v2 50
Vki_v1  ki_v1_src 0 pwl(0 0.45
+ {first+period/2+5n} 0.45 {first+period/2+10n} {0.45+step}
+ {first+3*period+period/2+5n} {0.45+step} {first+3*period+period/2+10n} 0.45
+ {first+4*period+period/2+5n} 0.45 {first+4*period+period/2+10n} {0.45-step}
+ {first+10*period+period/2+5n} {0.45-step} {first+10*period+period/2+10n} 0.45
+ {first+11*period+period/2+5n} 0.45 {first+11*period+period/2+10n} {0.45+step}
+ {first+17*period+period/2+5n} {0.45+step} {first+17*period+period/2+10n} 0.45
+ {first+18*period+period/2+5n} 0.45 {first+18*period+period/2+10n} {0.45-step}
+ {first+24*period+period/2+5n} {0.45-step} {first+24*period+period/2+10n} 0.45
+ {first+25*period+period/2+5n} 0.45 {first+25*period+period/2+10n} {0.45+step})
Rki_v1  ki_v1_src ki_v1 50

* ---- Nagaraj integrator, V2 from the bench --------------------------------------
xnag    nag_v1 nag_v1 nag_v2 nag_cct nag_ccb trim0 trim1 trim2 trim3 trim4 vcm vcmi vcma
+       nbias pbias retbias p1 p1b p1d p1db p2 p2b p2d p2db p2_run p2_runb p2_rst p2_rstb
+       p2d_run p2d_runb p2d_rst p2d_rstb vdd 0 nagaraj
xnag_cc nag_cct nag_ccb 0 array_cc

* Load: CA with the Ki core's switches, summing node held
Rnag_s2 sum_src nag_s2  50
xnag_at2 nag_at vcmi   p2      p2b      vdd 0 swb
xnag_at1 nag_at nag_s2 p1      p1b      vdd 0 swb
xnag_ab2 nag_ab nag_v1 p2d     p2db     vdd 0 sw
xnag_ab1 nag_ab vcm    p1d_run p1d_runb vdd 0 sw
xnag_ab4 nag_ab nag_v2 p1d_rst p1d_rstb vdd 0 sw
xnag_ca  nag_at nag_ab 0 array_ca
xnag_bus nag_v1 nag_v2 on on on nbias nag_tbus vdd 0 testbus
Cnag_bus nag_tbus 0 10p

* ---- Ki integrator, V1 from the bench ----------------------------------------------
xki     ki_v1 ki_cct ki_ccb nbias pbias retbias vcm vcmi vcma p1 p1b p2 p2b p2d p2db
+       p1d_run p1d_runb p1d_rst p1d_rstb ki_v2 ki_v2 ki_s2 vdd 0 ki_core
Rki_vin vcm_src ki_vin 500
xki_in  ki_vin vcm vcmi ki_s2 on 0 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inbranch

* Load: CC and CE with the Nagaraj switches, summing node held, and the
* next section's input branch
Rki_s1  sum_src ki_s1   50
xki_ccs ki_cct ki_s1  p2       p2b      vdd 0 swb
xki_ccr ki_cct vcmi   p1       p1b      vdd 0 swb
xki_ccv ki_ccb ki_v2  p2d_run  p2d_runb vdd 0 sw
xki_ccl ki_ccb ki_v1  p2d_rst  p2d_rstb vdd 0 sw
xki_ccg ki_ccb vcm    p1d      p1db     vdd 0 sw
xki_ce  ki_v2 ki_s1 vcmi trim0 trim1 trim2 trim3 trim4 p2_run p2_runb p2_rst p2_rstb
+       p2d p2db vcm vdd 0 ce_trim
Rki_nx  sum_src ki_next_s2 50
xki_nx  ki_v2 vcm sum_src ki_next_s2 on 0 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inbranch
xki_bus ki_v1 ki_v2 on on on nbias ki_tbus vdd 0 testbus
Cki_bus ki_tbus 0 10p

* reltol 1e-4 against the configuration's 2e-3: at 2e-3 the step of each
* period carried 3 to 4 mV of solver error, a fifth of the step itself.
.options xtrtol=7 reltol=1e-4
.control
save v(nag_v1) v(nag_v2) v(ki_v1) v(ki_v2) v(vcm) v(p1) v(p2d)
tran 1n 5.05u
wrdata integrator.txt v(nag_v1) v(nag_v2) v(ki_v1) v(ki_v2) v(vcm) v(p1) v(p2d)
rusage
.endc
.end
