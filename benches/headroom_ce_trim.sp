TRESQ CE trim array operating points
* ---------------------------------------------------------------------------
* headroom_ce_trim.sp : ce_trim operating points in phase 2 at codes 31 and 0
* ---------------------------------------------------------------------------

* ---- supplies and references -----------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels

* ---- V2, summing node and static phase 2 ------------------------------------------
* V2 sits 0.2 V above vcm, the top of the output swing, and comes through
* 30 ohm like an amplifier output. The summing node is held at vcmi through
* 1 kohm, as its amplifier holds it.
Vv2     v2_src  0       0.65
Rv2     v2_src  v2      30
Rs1     vcmi    s1      1k
Vjoin   join    0       {vdd}
Vjoinb  joinb   0       0
Vpark   park    0       0
Vparkb  parkb   0       {vdd}
Vp2d    p2d     0       {vdd}
Vp2db   p2db    0       0
Vt0     trim0   0       {vdd}
Vt1     trim1   0       {vdd}
Vt2     trim2   0       {vdd}
Vt3     trim3   0       {vdd}
Vt4     trim4   0       {vdd}
Xdut    v2 s1 vcmi trim0 trim1 trim2 trim3 trim4 join joinb park parkb p2d p2db vcm vdd 0 ce_trim

* ---- operating points ----------------------------------------------------------
* Each device line gives |vgs|, |vth|, |vds|, vdsat and |id| in that order,
* and a swb or sw is read at its main device M1.
.control
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set devices = ( )
set devices = ( $devices xfixed_top.xm1.$nfet xfixed_park.xm1.$nfet xfixed_bottom.xm1.$nfet xmpt0.$pfet xmnt0.$nfet xms0.$nfet )
set devices = ( $devices xmu0.$nfet xmpt1.$pfet xmnt1.$nfet xms1.$nfet xmu1.$nfet xmpt2.$pfet )
set devices = ( $devices xmnt2.$nfet xms2.$nfet xmu2.$nfet xmpt3.$pfet xmnt3.$nfet xms3.$nfet )
set devices = ( $devices xmu3.$nfet xmpt4.$pfet xmnt4.$nfet xms4.$nfet xmu4.$nfet )
foreach code 31 0
  if $code = 0
    alter Vt0 dc = 0
    alter Vt1 dc = 0
    alter Vt2 dc = 0
    alter Vt3 dc = 0
    alter Vt4 dc = 0
  end
  op
  echo "state code $code"
  foreach device $devices
    let vgs = abs(@m.xdut.{$device}[vgs])
    let vth = abs(@m.xdut.{$device}[vth])
    let vds = abs(@m.xdut.{$device}[vds])
    let vdsat = abs(@m.xdut.{$device}[vdsat])
    let id = abs(@m.xdut.{$device}[id])
    echo "device $device $&vgs $&vth $&vds $&vdsat $&id"
  end
  let bottom_fixed_v = v(xdut.bottom_fixed)
  let bottom0_v = v(xdut.bottom0)
  let top_fixed_v = v(xdut.top_fixed)
  let vcmi_v = v(vcmi)
  print bottom_fixed_v bottom0_v top_fixed_v vcmi_v
end
.endc
.end
