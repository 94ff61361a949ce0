TRESQ input branch operating points
* ---------------------------------------------------------------------------
* headroom_inbranch.sp : inbranch operating points in each switch state
* ---------------------------------------------------------------------------

* ---- supplies and references -----------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels

* ---- input, summing node and static phases -----------------------------------------
* vin sits 0.2 V above vcm, the top of the output swing. The summing node is
* held at vcmi through 1 kohm, as its amplifier holds it.
Vin     vin_src 0       0.65
Rin     vin_src vin     500
Rs2     vcmi    s2      1k
Ven     in_en   0       {vdd}
Vinj    inject  0       0
Vp1     p1      0       0
Vp1b    p1b     0       {vdd}
Vp1d    p1d     0       0
Vp1db   p1db    0       {vdd}
Vp2     p2      0       {vdd}
Vp2b    p2b     0       0
Vp2d    p2d     0       {vdd}
Vp2db   p2db    0       0
Xdut    vin vcm vcmi s2 in_en inject p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inbranch

* ---- operating points ----------------------------------------------------------
* Phase 2 with vin sampled, with vcm held, with vss injected, then phase 1.
* Each device line gives |vgs|, |vth|, |vds|, vdsat and |id| in that order,
* and a swb or sw is read at its main device M1.
.control
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set devices = ( )
set devices = ( $devices xmpi0.$pfet xmni0.$nfet xmpi1.$pfet xmni1.$nfet xmpv_0.$pfet xmnv_0.$nfet )
set devices = ( $devices xmpv_1.$pfet xmnv_1.$nfet xmpv_2.$pfet xmnv_2.$nfet xmpvi.$pfet xmnvi.$nfet )
set devices = ( $devices xmpvp.$pfet xmnvp.$nfet xmpc_0.$pfet xmnc_0.$nfet xmpc_1.$pfet xmnc_1.$nfet )
set devices = ( $devices xmpc_2.$pfet xmnc_2.$nfet xmpci.$pfet xmnci.$nfet xmpcp.$pfet xmncp.$nfet )
set devices = ( $devices xmpg_0.$pfet xmng_0.$nfet xmpg_1.$pfet xmng_1.$nfet xmpgi.$pfet xmngi.$nfet )
set devices = ( $devices xmpgp.$pfet xmngp.$nfet xtop_sample.xm1.$nfet xtop_deliver.xm1.$nfet xbottom_vin.xm1.$nfet xbottom_vcm.xm1.$nfet )
set devices = ( $devices xbottom_vss.xm1.$nfet xbottom_rest.xm1.$nfet )
op
let supply = v(vdd)
set supply = "$&supply"
foreach state 1 2 3 4
  if $state = 2
    alter Ven dc = 0
  end
  if $state = 3
    alter Vinj dc = $supply
  end
  if $state = 4
    alter Vinj dc = 0
    alter Ven dc = $supply
    alter Vp2 dc = 0
    alter Vp2b dc = $supply
    alter Vp2d dc = 0
    alter Vp2db dc = $supply
    alter Vp1 dc = $supply
    alter Vp1b dc = 0
    alter Vp1d dc = $supply
    alter Vp1db dc = 0
  end
  op
  echo "state $state"
  foreach device $devices
    let vgs = abs(@m.xdut.{$device}[vgs])
    let vth = abs(@m.xdut.{$device}[vth])
    let vds = abs(@m.xdut.{$device}[vds])
    let vdsat = abs(@m.xdut.{$device}[vdsat])
    let id = abs(@m.xdut.{$device}[id])
    echo "device $device $&vgs $&vth $&vds $&vdsat $&id"
  end
  let bottom_v = v(xdut.bottom)
  let top_v = v(xdut.top)
  let vcmi_v = v(vcmi)
  let vin_v = v(vin)
  print bottom_v top_v vcmi_v vin_v
end
.endc
.end
