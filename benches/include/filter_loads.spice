* ---------------------------------------------------------------------------
* filter_loads.spice : what the filter hangs on levels and the amplifiers
* ---------------------------------------------------------------------------

* ---- vcm pin: bench feed and the IP's own decoupling -------------------------
* 50 ohm from the bench source and the ten 30 um MiM squares of tresq.spice.
.subckt vcm_feed vcm_src vcm vss
Rcm    vcm_src vcm 50
xdc1   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc2   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc3   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc4   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc5   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc6   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc7   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc8   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc9   vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xdc10  vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends

* ---- amplifier input level: the low-pass of tresq.spice -----------------------
.subckt vcma_filter vcmi vcma vss
xrma   vcmi vcma vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
xcma1  vcma vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcma2  vcma vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends

* ---- sampling plates on vcmi ------------------------------------------------------
* In phase 2 vcmi carries CA (163 units, far plate on V1), Ch1 (31, on V1) and
* Cs2 (31, on amplifier 2's summing node). Phase 1 (CC, Cs1, Ch2) is 7 units
* lighter. Each array hangs on the main device of its bootstrapped switch, whose
* gate rides 0.94 vdd above vcmi while the switch is on. The far plates return
* to the stiff side of the vcm source, because V1 and the summing node are
* held by their amplifiers. With on = 0 every switch is open.
.subckt plate_load vcmi far vdd vss on=1
Egate  gate   vcmi   vdd vss {0.94 * on}
xsa    vcmi gate at  vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xsh    vcmi gate h1  vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xss    vcmi gate s2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xca    at   far vss array_ca
xch1   h1   far vss array_ch1
xcs2   s2   far vss array_cs2
.ends

* ---- amplifier feedback in one held phase -------------------------------------
* Cf, Cin and Cload are the phase loads of amp_stab.sp (MiM squares of side
* cf_w, cin_w and cl_w). A servo through rservo holds the output at vcm: it
* moves inn at most 50 mV from vcma, which keeps the operating point search
* away from the railed state of the amplifier.
.subckt amp_feedback out inn vcma vcm acgnd cf_w=1 cin_w=1 cl_w=1 gain=1000 rservo=1G
Xcf     out  inn   sky130_fd_pr__cap_mim_m3_1 W={cf_w}  L={cf_w}  MF=1 m=1
Xcin    inn  acgnd sky130_fd_pr__cap_mim_m3_1 W={cin_w} L={cin_w} MF=1 m=1
Xcl     out  acgnd sky130_fd_pr__cap_mim_m3_1 W={cl_w}  L={cl_w}  MF=1 m=1
Bservo  servo vcma V = 0.05 * tanh({gain} * (v(out) - v(vcm)) / 0.05)
Rservo  servo inn  {rservo}
.ends

* ---- amplifier feedback for a transient ---------------------------------------
* The same capacitors, each with a resistor beside it of equal time constant,
* so the divider has one ratio from DC up. ref is chosen so that inn sits at
* vcma when the output is at vcm.
.subckt amp_divider out inn vcma vcm acgnd cf_w=1 cin_w=1 cl_w=1 tau=10u
.param cf  = {2f * (cf_w + 0.15) * (cf_w + 0.15)}
.param cin = {2f * (cin_w + 0.15) * (cin_w + 0.15)}
Xcf     out  inn   sky130_fd_pr__cap_mim_m3_1 W={cf_w}  L={cf_w}  MF=1 m=1
Xcin    inn  ref   sky130_fd_pr__cap_mim_m3_1 W={cin_w} L={cin_w} MF=1 m=1
Xcl     out  acgnd sky130_fd_pr__cap_mim_m3_1 W={cl_w}  L={cl_w}  MF=1 m=1
Rf      out  inn   {tau / cf}
Rin     inn  ref   {tau / cin}
Bref    ref  0     V = v(vcma) + (v(vcma) - v(vcm)) * {cf / cin}
.ends
