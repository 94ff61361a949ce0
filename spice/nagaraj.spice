* ---------------------------------------------------------------------------
* nagaraj.spice : Nagaraj inverting GOC integrator (V1)
* ---------------------------------------------------------------------------
* Integrates in phase 2 and holds in phase 1. CD keeps the state: its d plate
* floats while S1 is tied to vcmi, so Cs1 can store the amplifier's input
* error (offset included) without touching CD's charge. In reset CC samples V1
* in place of V2, a delay-free loss that draws V1 to vcm with the amplifier in
* its normal loop, and CE is parked on vcmi.

* The amplifier output a1 is a port of its own, joined to v1 one level up, so a
* loop-gain bench can break the loop there.
.subckt nagaraj a1 v1 v2 cct ccb trim0 trim1 trim2 trim3 trim4 vcm vcmi vcma nbias pbias retbias
+ p1 p1b p1d p1db p2 p2b p2d p2db p2_run p2_runb p2_rst p2_rstb p2d_run p2d_runb p2d_rst p2d_rstb vdd vss

* ---- amplifier 1 ------------------------------------------------------------
xamp   vcma n1 a1 nbias pbias retbias vdd vss amp

* ---- integrating, offset and holding arrays -----------------------------------
xcd    d1   v1   vss  array_cd
xcs    n1   s1   vss  array_cs1
xch    h1   v1   vss  array_ch1

* ---- integrator switches -------------------------------------------------------
xs1    s1   vcmi p1   p1b  vdd vss swb
xd1    d1   s1   p2   p2b  vdd vss swb
xh1n   h1   n1   p1   p1b  vdd vss swb
xh1r   h1   vcmi p2   p2b  vdd vss swb

* ---- CC switches (CC sits in the Ki core's array) -----------------------------
xccs   cct  s1   p2   p2b  vdd vss swb
xccr   cct  vcmi p1   p1b  vdd vss swb
xccv   ccb  v2   p2d_run p2d_runb vdd vss sw
xccl   ccb  v1   p2d_rst p2d_rstb vdd vss sw
xccg   ccb  vcm  p1d  p1db vdd vss sw

* ---- CE with its trim units ----------------------------------------------------
xce    v2 s1 vcmi trim0 trim1 trim2 trim3 trim4 p2_run p2_runb p2_rst p2_rstb p2d p2db vcm vdd vss ce_trim
.ends
