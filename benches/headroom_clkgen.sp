TRESQ clock generator operating points
* ---------------------------------------------------------------------------
* headroom_clkgen.sp : clkgen operating points with clk held high and low
* ---------------------------------------------------------------------------

* ---- supplies and clock ------------------------------------------------------
Vdd     vdd     0       {vdd}
Vclk    clk_src 0       {vdd}
Rclk    clk_src clk     50
Xdut    clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen

* ---- operating points ----------------------------------------------------------
* Each device line gives |vgs|, |vth|, |vds|, vdsat and |id| in that order,
* and a swb or sw is read at its main device M1.
.control
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set devices = ( )
set devices = ( $devices xmp1.$pfet xmn1.$nfet xmp2.$pfet xmn2.$nfet xmp3.$pfet xmn3.$nfet )
set devices = ( $devices xmp4.$pfet xmn4.$nfet xmp5a.$pfet xmp5b.$pfet xmn5a.$nfet xmn5b.$nfet )
set devices = ( $devices xmp6.$pfet xmn6.$nfet xmp7.$pfet xmn7.$nfet xmp8.$pfet xmn8.$nfet )
set devices = ( $devices xmp9.$pfet xmn9.$nfet xmp10.$pfet xmn10.$nfet xmp11.$pfet xmn11.$nfet )
set devices = ( $devices xmp12.$pfet xmn12.$nfet xmp13.$pfet xmn13.$nfet xmp14.$pfet xmn14.$nfet )
set devices = ( $devices xmp15.$pfet xmn15.$nfet xmp16.$pfet xmn16.$nfet xmp17.$pfet xmn17.$nfet )
set devices = ( $devices xmp18.$pfet xmn18.$nfet xmp19.$pfet xmn19.$nfet xmp20.$pfet xmn20.$nfet )
set devices = ( $devices xmp21.$pfet xmn21.$nfet xmp22.$pfet xmn22.$nfet xmp23.$pfet xmn23.$nfet )
set devices = ( $devices xmp24.$pfet xmn24.$nfet xmp25.$pfet xmn25.$nfet xmp26a.$pfet xmp26b.$pfet )
set devices = ( $devices xmn26a.$nfet xmn26b.$nfet xmp27.$pfet xmn27.$nfet xmp28.$pfet xmn28.$nfet )
set devices = ( $devices xmp29.$pfet xmn29.$nfet xmp30.$pfet xmn30.$nfet xmp31.$pfet xmn31.$nfet )
set devices = ( $devices xmp32.$pfet xmn32.$nfet xmp33.$pfet xmn33.$nfet xmp34.$pfet xmn34.$nfet )
set devices = ( $devices xmp35.$pfet xmn35.$nfet xmp36.$pfet xmn36.$nfet xmp37.$pfet xmn37.$nfet )
set devices = ( $devices xmp38.$pfet xmn38.$nfet xmp39.$pfet xmn39.$nfet xmp40.$pfet xmn40.$nfet )
set devices = ( $devices xmp41.$pfet xmn41.$nfet xmp42.$pfet xmn42.$nfet xmp43.$pfet xmn43.$nfet )
set devices = ( $devices xmp44.$pfet xmn44.$nfet )
op
let supply = v(vdd)
set supply = "$&supply"
foreach state 1 0
  if $state = 1
    alter Vclk dc = $supply
  else
    alter Vclk dc = 0
  end
  op
  echo "state clk $state"
  foreach device $devices
    let vgs = abs(@m.xdut.{$device}[vgs])
    let vth = abs(@m.xdut.{$device}[vth])
    let vds = abs(@m.xdut.{$device}[vds])
    let vdsat = abs(@m.xdut.{$device}[vdsat])
    let id = abs(@m.xdut.{$device}[id])
    echo "device $device $&vgs $&vth $&vds $&vdsat $&id"
  end
  let p1_v = v(p1)
  let p1b_v = v(p1b)
  let p1d_v = v(p1d)
  let p1db_v = v(p1db)
  let p2_v = v(p2)
  let p2b_v = v(p2b)
  let p2d_v = v(p2d)
  let p2db_v = v(p2db)
  print p1_v p1b_v p1d_v p1db_v p2_v p2b_v p2d_v p2db_v
end
.endc
.end
