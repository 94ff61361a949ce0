TRESQ test bus operating point
* ---------------------------------------------------------------------------
* headroom_testbus.sp : test-bus operating point for the headroom tables
* ---------------------------------------------------------------------------

* ---- supplies and references -----------------------------------------------
Vdd     vdd     0       {vdd}
Vcm     vcm_src 0       0.45
Rcm     vcm_src vcm     50
Ibias   vdd     ibias   10u
Ribias  vdd     ibias   1meg
Xlev    vcm ibias vcmi nbias pbias retbias vdd 0 levels

* ---- bus enabled on V2, ring low ------------------------------------------------
Vv2     v2_src  0       0.45
Rv2     v2_src  v2      30
Vv1     v1_src  0       0.434
Rv1     v1_src  v1      30
Ven     bus_en  0       {vdd}
Vsel    bus_sel 0       {vdd}
Vring   ring    0       0
Xdut    v1 v2 bus_en bus_sel ring nbias tbus vdd 0 testbus
Ctbus   tbus    0       10p

* ---- operating points --------------------------------------------------------------
* Each device line gives |vgs|, |vth|, |vds|, vdsat and |id| in that order. The
* second point puts V2 at the top of a 60 mV ring for the mux switch.
.control
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set devices = ( xm1.$pfet xm2.$nfet xm3.$nfet xm4.$nfet x6.xm1.$nfet x5.xm1.$nfet )
foreach level 0.45 0.51
  alter Vv2 dc = $level
  op
  echo "state v2 = $level"
  foreach device $devices
    let vgs = abs(@m.xdut.{$device}[vgs])
    let vth = abs(@m.xdut.{$device}[vth])
    let vds = abs(@m.xdut.{$device}[vds])
    let vdsat = abs(@m.xdut.{$device}[vdsat])
    let id = abs(@m.xdut.{$device}[id])
    echo "device $device $&vgs $&vth $&vds $&vdsat $&id"
  end
  let tbus_v = v(tbus)
  let gate_v = v(xdut.gate)
  let sink_v = v(xdut.sink)
  let mux_v = v(xdut.mux)
  print tbus_v gate_v sink_v mux_v
end
.endc
.end
