* ---------------------------------------------------------------------------
* nagaraj.spice : Nagaraj inverting GOC integrator (V1)
* ---------------------------------------------------------------------------
* Integrates in phase 2 and holds in phase 1. CD keeps the state: its d plate
* floats while S1 is tied to vcmi, so Cs1 can store the amplifier's input
* error (offset included) without touching CD's charge. In reset the inputs
* are shorted as well, so the amplifier does not fight the switch that holds
* V1 at vcm.

* The amplifier output a1 is a port of its own, joined to v1 one level up, so a
* loop-gain bench can break the loop there.
.subckt nagaraj a1 v1 v2 cct ccb trim0 trim1 trim2 trim3 trim4 vcm vcmi vcma nbias pbias retbias
+ p1 p1b p1d p1db p2 p2b p2d p2db p1r p1rb p2r p2rb rst rstb vdd vss

* ---- amplifier 1 ------------------------------------------------------------
xamp   vcma n1 a1 nbias pbias retbias vdd vss amp

* ---- integrating, offset and holding arrays -----------------------------------
xcd    d1   v1   vss  array_cd
xcs    n1   s1   vss  array_cs1
xch    h1   v1   vss  array_ch1

* ---- integrator switches -------------------------------------------------------
xs1    s1   vcmi p1r  p1rb vdd vss swb
xd1    d1   s1   p2r  p2rb vdd vss swb
xh1n   h1   n1   p1   p1b  vdd vss swb
xh1r   h1   vcmi p2   p2b  vdd vss swb
xrst   v1   vcm  rst  rstb vdd vss sw
xn1r   n1   vcma rst  rstb vdd vss swb

* ---- CC switches (CC sits in the Ki core's array) -----------------------------
xccs   cct  s1   p2   p2b  vdd vss swb
xccr   cct  vcmi p1   p1b  vdd vss swb
xccv   ccb  v2   p2d  p2db vdd vss sw
xccg   ccb  vcm  p1d  p1db vdd vss sw

* ---- CE with its trim units ----------------------------------------------------
xce    v2 s1 trim0 trim1 trim2 trim3 trim4 p2 p2b p2d p2db vcm vdd vss ce_trim
.ends
