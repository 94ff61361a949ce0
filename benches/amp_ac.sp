TRESQ amplifier open-loop gain under each phase load
* ---------------------------------------------------------------------------
* amp_ac.sp : open-loop response of both amplifiers in both phases
* ---------------------------------------------------------------------------

* ---- unit counts ------------------------------------------------------------
* Counts of MiM units in each capacitor, CE at code 16. The model bench sets
* them from the netlist that it simulates.
.param n_ca=169 n_cb=516 n_cc=151 n_cd=511 n_ce=104 n_cj=32
.param n_cs1=31 n_ch1=31 n_cs2=31 n_ch2=168
.param top_load=1f bottom_load=2.967f fringe=4f
.param input_cap=0

* ---- supplies and bench references ----------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   0       ibias   10u
Rbias   ibias   0       1Meg
Xlevels vcm ibias vcmi nbias pbias retbias vdd 0 levels

* Quiet returns for the far plates: the summing-node level (gi) and the
* signal level (gs). V1 or V2, where the other amplifier holds it, is gs too.
Vgi     gi      0       0.93
Vgs     gs      0       0.45

* ---- capacitor of n units --------------------------------------------------
* One MiM device with the area of n units, so that the capacitance follows the
* kit's corner exactly, and the arrays' plate, wiring and fringe estimates.
.subckt units top bottom vss n=1
.param dw={sw_cap_mim_dw*1e6}
.param side={sqrt(n)*(5.83+dw)-dw}
Xc      top     bottom  sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1
Ctop    top     vss     {n*top_load}
Cbottom bottom  vss     {n*bottom_load}
Cfringe top     bottom  {n*fringe}
.ends

* ---- amplifier with drive and servo -------------------------------------------
* The AC drive reaches inn through 1 F and the servo through 1 GH, so the .op
* holds out at vcm and the .ac sees the drive alone. Vsense carries the input
* current for the input capacitance.
.subckt driven out drive vcmi vcm nbias pbias retbias vdd vss
Xamp    vcmi    inn     out     nbias pbias retbias vdd vss amp
Bservo  servo   vss     V = v(vcmi) + 0.1 * tanh(1000 * (v(out) - v(vcm)) / 0.1)
Lservo  servo   inn     1G
Cdrive  drive   dsense  1
Vsense  dsense  inn     0
.ends

Vdrive  drive   0       dc 0 ac 1

* ---- Nagaraj amplifier, phase 1 (holding) -----------------------------------
* Ch1 feeds back to n1, and Cs1 returns n1 to S1 on vcmi. CD floats at d1.
* Node n1 stands for the amplifier's input, so it carries the input
* capacitance found in the first pass.
Xn1     o_n1 drive vcmi vcm nbias pbias retbias vdd 0 driven
Xn1ch   h_n1    o_n1    0 units n={n_ch1}
Xn1cs   h_n1    gi      0 units n={n_cs1}
Cn1in   h_n1    0       {input_cap}
Rn1h    h_n1    gi      10G
Xn1cd   d_n1    o_n1    0 units n={n_cd}
Rn1d    d_n1    gi      10G

* ---- Nagaraj amplifier, phase 2 (integrating) -----------------------------------
* CD to S1, which carries Cs1 to n1, CC and CE to V2. Ch1 returns to vcmi and
* CA samples V1 against vcmi.
Xn2     o_n2 drive vcmi vcm nbias pbias retbias vdd 0 driven
Xn2ch   gi      o_n2    0 units n={n_ch1}
Xn2cd   s_n2    o_n2    0 units n={n_cd}
Xn2cs   i_n2    s_n2    0 units n={n_cs1}
Cn2in   i_n2    0       {input_cap}
Xn2cc   s_n2    gs      0 units n={n_cc}
Xn2ce   s_n2    gs      0 units n={n_ce}
Xn2ca   gi      o_n2    0 units n={n_ca}
Rn2s    s_n2    gi      10G
Rn2i    i_n2    gi      10G

* ---- Ki amplifier, phase 1 (integrating) ---------------------------------------
* CB to S2, which carries Cs2 to n2, CA and CJ to vcm. Ch2 returns to vcmi.
Xk1     o_k1 drive vcmi vcm nbias pbias retbias vdd 0 driven
Xk1ch   gi      o_k1    0 units n={n_ch2}
Xk1cb   s_k1    o_k1    0 units n={n_cb}
Xk1cs   i_k1    s_k1    0 units n={n_cs2}
Ck1in   i_k1    0       {input_cap}
Xk1ca   s_k1    gs      0 units n={n_ca}
Xk1cj   s_k1    gs      0 units n={n_cj}
Rk1s    s_k1    gi      10G
Rk1i    i_k1    gi      10G

* ---- Ki amplifier, phase 2 (holding) --------------------------------------------
* Ch2 feeds back to n2 and Cs2 returns it to S2 on vcmi. CB floats at d2. CC
* and CE load V2 into the Nagaraj summing node, and the next section's CJ
* samples V2.
Xk2     o_k2 drive vcmi vcm nbias pbias retbias vdd 0 driven
Xk2ch   h_k2    o_k2    0 units n={n_ch2}
Xk2cs   h_k2    gi      0 units n={n_cs2}
Ck2in   h_k2    0       {input_cap}
Rk2h    h_k2    gi      10G
Xk2cb   d_k2    o_k2    0 units n={n_cb}
Rk2d    d_k2    gi      10G
Xk2cc   gi      o_k2    0 units n={n_cc}
Xk2ce   gi      o_k2    0 units n={n_ce}
Xk2cj   gs      o_k2    0 units n={n_cj}

.control
* ---- operating point held by the servos ------------------------------------
op
let hold_n1_mv = 1000 * (v(o_n1) - v(vcm))
let hold_n2_mv = 1000 * (v(o_n2) - v(vcm))
let hold_k1_mv = 1000 * (v(o_k1) - v(vcm))
let hold_k2_mv = 1000 * (v(o_k2) - v(vcm))
print hold_n1_mv hold_n2_mv hold_k1_mv hold_k2_mv

* ---- input capacitance --------------------------------------------------
* First pass without the input capacitance at n1 and n2, read at 10 MHz.
ac lin 1 10Meg 10Meg
let cin_n1 = imag(i(v.xn1.vsense)) / (2 * pi * 10e6)
let cin_n2 = imag(i(v.xn2.vsense)) / (2 * pi * 10e6)
let cin_k1 = imag(i(v.xk1.vsense)) / (2 * pi * 10e6)
let cin_k2 = imag(i(v.xk2.vsense)) / (2 * pi * 10e6)
let input_cap_ff = 1e15 * (cin_n1 + cin_n2 + cin_k1 + cin_k2) / 4
print input_cap_ff
alter cn1in = $&cin_n1
alter cn2in = $&cin_n2
alter ck1in = $&cin_k1
alter ck2in = $&cin_k2

* ---- open-loop response -------------------------------------------------------
ac dec 50 1k 1G
let gain_n1 = -v(o_n1) / (v(xn1.inn) - v(vcmi))
let gain_n2 = -v(o_n2) / (v(xn2.inn) - v(vcmi))
let gain_k1 = -v(o_k1) / (v(xk1.inn) - v(vcmi))
let gain_k2 = -v(o_k2) / (v(xk2.inn) - v(vcmi))
wrdata amp_ac.txt gain_n1 gain_n2 gain_k1 gain_k2
rusage
.endc
.end
