TRESQ loop gain of the vcmi and output-return regulators
* ---------------------------------------------------------------------------
* regulators.sp : loop gain of the vcmi and ret regulators
* ---------------------------------------------------------------------------
* Both loops close inside a leaf, so the bench takes the probe copies that
* make netlist writes (build/netlist/levels_probe.spice, amp_probe.spice): the
* gate of the pass device (levels M7, amp M11) sits on a net of its own. Each
* case is built twice, once driven by a series voltage and once by a shunt
* current at that gate, and the post combines the two (Middlebrook's double
* injection), which keeps the operating point and counts the loading of the
* gate on the error amplifier. The copies are always the schematic, also
* once a cell has a layout.
.include $ROOT/spice/arrays.spice
.include $ROOT/build/netlist/levels_probe.spice
.include $ROOT/build/netlist/amp_probe.spice
.include $ROOT/benches/include/filter_loads.spice

* ---- supplies and references ------------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45

* ---- vcmi loop: levels with both amplifiers on vcma ---------------------------
* The amplifiers hold their integrating-phase loads. The plates case has the
* phase-2 sampling arrays on vcmi, the bare case has every plate switch open.
.subckt vcmi_loop vdd vcm_src drive load plates=1
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Xfeed   vcm_src vcm 0 vcm_feed
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 drive load levels_probe
Xlp     vcmi vcma 0 vcma_filter
Xplate  vcmi vcm_src vdd 0 plate_load on={plates}
Xa1     vcma inn1 out1 nbias pbias retbias vdd 0 amp
Xf1     out1 inn1 vcma vcm vcm_src amp_feedback cf_w=121.3 cin_w=107.55 cl_w=83.2
Xa2     vcma inn2 out2 nbias pbias retbias vdd 0 amp
Xf2     out2 inn2 vcma vcm vcm_src amp_feedback cf_w=135.3 cin_w=108.25 cl_w=29.0
.ends

* ---- ret loop: one amplifier with its phase load, its peer beside it ----------
.subckt ret_loop vdd vcm_src drive load cf_w=1 cin_w=1 cl_w=1 peer_cf=1 peer_cin=1 peer_cl=1
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Xfeed   vcm_src vcm 0 vcm_feed
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels
Xlp     vcmi vcma 0 vcma_filter
Xplate  vcmi vcm_src vdd 0 plate_load on=1
Xdut    vcma inn out nbias pbias retbias vdd 0 drive load amp_probe
Xf      out inn vcma vcm vcm_src amp_feedback cf_w={cf_w} cin_w={cin_w} cl_w={cl_w}
Xpeer   vcma innp outp nbias pbias retbias vdd 0 amp
Xfp     outp innp vcma vcm vcm_src amp_feedback cf_w={peer_cf} cin_w={peer_cin} cl_w={peer_cl}
.ends

* ---- cases, each with its voltage copy (v) and current copy (i) ---------------
* phase loads as amp_stab.sp: case  amplifier, phase      Cf      Cin     Cload
*                             p1    amp1 integrating       29.5p   23.2p   13.9p
*                             p2    amp1 hold               2.2p    2.48p   0.83p
*                             p3    amp2 integrating       36.7p   23.5p    1.7p
*                             p4    amp2 hold               2.2p    2.48p  20.8p
Xvcmi_plates_v vdd vcm_src dvp bvp vcmi_loop plates=1
Xvcmi_plates_i vdd vcm_src dip bip vcmi_loop plates=1
Xvcmi_bare_v   vdd vcm_src dvb bvb vcmi_loop plates=0
Xvcmi_bare_i   vdd vcm_src dib bib vcmi_loop plates=0
Xret_p1_v vdd vcm_src dv1 bv1 ret_loop cf_w=121.3 cin_w=107.55 cl_w=83.2  peer_cf=135.3 peer_cin=108.25 peer_cl=29.0
Xret_p1_i vdd vcm_src di1 bi1 ret_loop cf_w=121.3 cin_w=107.55 cl_w=83.2  peer_cf=135.3 peer_cin=108.25 peer_cl=29.0
Xret_p2_v vdd vcm_src dv2 bv2 ret_loop cf_w=33.0  cin_w=35.1   cl_w=20.2  peer_cf=135.3 peer_cin=108.25 peer_cl=29.0
Xret_p2_i vdd vcm_src di2 bi2 ret_loop cf_w=33.0  cin_w=35.1   cl_w=20.2  peer_cf=135.3 peer_cin=108.25 peer_cl=29.0
Xret_p3_v vdd vcm_src dv3 bv3 ret_loop cf_w=135.3 cin_w=108.25 cl_w=29.0  peer_cf=121.3 peer_cin=107.55 peer_cl=83.2
Xret_p3_i vdd vcm_src di3 bi3 ret_loop cf_w=135.3 cin_w=108.25 cl_w=29.0  peer_cf=121.3 peer_cin=107.55 peer_cl=83.2
Xret_p4_v vdd vcm_src dv4 bv4 ret_loop cf_w=33.0  cin_w=35.1   cl_w=101.8 peer_cf=121.3 peer_cin=107.55 peer_cl=83.2
Xret_p4_i vdd vcm_src di4 bi4 ret_loop cf_w=33.0  cin_w=35.1   cl_w=101.8 peer_cf=121.3 peer_cin=107.55 peer_cl=83.2

* ---- probes: series voltage, ammeter, shunt current ---------------------------
Vsvp  mvp dvp dc 0 ac 1
Vavp  mvp bvp 0
Vsip  mip dip 0
Vaip  mip bip 0
Iip   0   bip dc 0 ac 1
Vsvb  mvb dvb dc 0 ac 1
Vavb  mvb bvb 0
Vsib  mib dib 0
Vaib  mib bib 0
Iib   0   bib dc 0 ac 1
Vsv1  mv1 dv1 dc 0 ac 1
Vav1  mv1 bv1 0
Vsi1  mi1 di1 0
Vai1  mi1 bi1 0
Ii1   0   bi1 dc 0 ac 1
Vsv2  mv2 dv2 dc 0 ac 1
Vav2  mv2 bv2 0
Vsi2  mi2 di2 0
Vai2  mi2 bi2 0
Ii2   0   bi2 dc 0 ac 1
Vsv3  mv3 dv3 dc 0 ac 1
Vav3  mv3 bv3 0
Vsi3  mi3 di3 0
Vai3  mi3 bi3 0
Ii3   0   bi3 dc 0 ac 1
Vsv4  mv4 dv4 dc 0 ac 1
Vav4  mv4 bv4 0
Vsi4  mi4 di4 0
Vai4  mi4 bi4 0
Ii4   0   bi4 dc 0 ac 1

* ---- sweep and records ------------------------------------------------------------
.control
save v(dvp) v(bvp) i(vaip) v(dvb) v(bvb) i(vaib)
+ v(dv1) v(bv1) i(vai1) v(dv2) v(bv2) i(vai2) v(dv3) v(bv3) i(vai3) v(dv4) v(bv4) i(vai4)
+ v(xvcmi_plates_v.vcmi) v(xret_p1_v.xdut.ret) v(xret_p1_v.out)
op
print v(xvcmi_plates_v.vcmi) v(xret_p1_v.xdut.ret) v(xret_p1_v.out)
ac dec 40 1k 3G
wrdata vcmi_plates.txt v(dvp) v(bvp) i(vaip)
wrdata vcmi_bare.txt   v(dvb) v(bvb) i(vaib)
wrdata ret_p1.txt      v(dv1) v(bv1) i(vai1)
wrdata ret_p2.txt      v(dv2) v(bv2) i(vai2)
wrdata ret_p3.txt      v(dv3) v(bv3) i(vai3)
wrdata ret_p4.txt      v(dv4) v(bv4) i(vai4)
rusage
.endc
.end
