* ---------------------------------------------------------------------------
* tresq.spice : TRESQ switched-capacitor bandpass biquad
* ---------------------------------------------------------------------------
.subckt tresq vdd vss vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin v2 tbus
+ in_en inject rst_int bus_en bus_sel ring p1
xcore  vdd vss vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin v2 tbus
+      in_en inject rst_int bus_en bus_sel ring p1 v1 v1 v2 tresq_core
.ends

* The core brings each amplifier output (a1, a2) out beside its integrator
* output (v1, v2). They are one net in tresq and are split only by the
* loop-gain bench.
.subckt tresq_core vdd vss vcm ibias clk trim0 trim1 trim2 trim3 trim4 vin v2 tbus
+ in_en inject rst_int bus_en bus_sel ring p1 a1 v1 a2

* ---- levels and clock -----------------------------------------------------------
xlev   vcm ibias vcmi nbias pbias retbias vdd vss levels
xclk   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* ---- vcm decoupling ----------------------------------------------------------------
* Every sampling plate returns its charge to vcm once a period, so vcm is held
* by about 19 pF on chip and not by the bench's 50 ohm alone.
xdc1   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc2   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc3   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc4   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc5   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc6   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc7   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc8   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc9   vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc10  vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- quiet amplifier input level ------------------------------------------
* CA samples V1 against vcmi in phase 2, so vcmi carries V1 at tens of MHz.
* Fed to the amplifiers' inp, that closed a second loop through both
* amplifiers and left V2 ringing near 36 MHz while it held. The amplifiers
* take their input level from vcmi through a 1 MHz low-pass instead; the
* difference is a DC offset, which the offset-storage capacitors remove.
xrma   vcmi vcma vss sky130_fd_pr__res_high_po w=1 l=20
xcma1  vcma vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcma2  vcma vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- reset gating ------------------------------------------------------------------
* Reset keeps every summing-node switch on its plain phase and only steers
* signal plates. CC takes V1 in place of V2, so V1 decays to vcm, and CA takes
* V2 in place of vcm, so V2 follows V1 and CA draws no current from vcm. CE's
* top plate is parked on vcmi. rst_int moves just after p1 rises, so it gates
* the phase-2 switches directly; the phase-1 switches take it through a latch
* open in phase 2, so no switch changes its phase while it is closed.
xrb    rst_int vss vss vdd vdd rstb     sky130_fd_sc_hd__inv_2
xrs    rstb    vss vss vdd vdd rst      sky130_fd_sc_hd__inv_2
xrl    rst p2  vss vss vdd vdd rst_late sky130_fd_sc_hd__dlxtp_1

xg1    rst p2       vss vss vdd vdd p2_run   sky130_fd_sc_hd__and2b_2
xg2    rst p2       vss vss vdd vdd p2_rst   sky130_fd_sc_hd__and2_2
xg3    rst p2d      vss vss vdd vdd p2d_run  sky130_fd_sc_hd__and2b_2
xg4    rst p2d      vss vss vdd vdd p2d_rst  sky130_fd_sc_hd__and2_2
xg5    rst_late p1d vss vss vdd vdd p1d_run  sky130_fd_sc_hd__and2b_2
xg6    rst_late p1d vss vss vdd vdd p1d_rst  sky130_fd_sc_hd__and2_2

* Each complement follows its phase, so a bootstrapped switch opens before
* its bottom plate is released.
xn1    p2_run   vss vss vdd vdd p2_runb  sky130_fd_sc_hd__inv_2
xn2    p2_rst   vss vss vdd vdd p2_rstb  sky130_fd_sc_hd__inv_2
xn3    p2d_run  vss vss vdd vdd p2d_runb sky130_fd_sc_hd__inv_2
xn4    p2d_rst  vss vss vdd vdd p2d_rstb sky130_fd_sc_hd__inv_2
xn5    p1d_run  vss vss vdd vdd p1d_runb sky130_fd_sc_hd__inv_2
xn6    p1d_rst  vss vss vdd vdd p1d_rstb sky130_fd_sc_hd__inv_2

* ---- integrators ------------------------------------------------------------------
xnag   a1 v1 v2 cct ccb trim0 trim1 trim2 trim3 trim4 vcm vcmi vcma nbias pbias retbias
+      p1 p1b p1d p1db p2 p2b p2d p2db p2_run p2_runb p2_rst p2_rstb
+      p2d_run p2d_runb p2d_rst p2d_rstb vdd vss nagaraj
xki    v1 cct ccb nbias pbias retbias vcm vcmi vcma
+      p1 p1b p2 p2b p2d p2db p1d_run p1d_runb p1d_rst p1d_rstb a2 v2 s2 vdd vss ki_core
xin    vin vcm vcmi s2 in_en inject p1 p1b p1d p1db p2 p2b p2d p2db vdd vss inbranch

* ---- test bus (V2 is the output pin itself) ------------------------------------------
xbus   v1 v2 bus_en bus_sel ring nbias tbus vdd vss testbus
.ends
