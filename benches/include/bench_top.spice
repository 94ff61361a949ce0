* ---------------------------------------------------------------------------
* bench_top.spice : sequencer in d_cosim and the next-stage load
* ---------------------------------------------------------------------------

* ---- test sequencer: RTL under Icarus, outputs through kit buffers -------------
* The input bridge gives x while a pin lies between its thresholds, and a p1
* rise with a time point in that band reached the RTL as two posedges. The RTL
* runs inside seq_cosim, which holds every input through x and prints each
* edge it absorbs.
.subckt sequencer vdd vss p1 rst_n test sel in_en inject rst_int bus_en bus_sel ring
Ain  [p1 rst_n test sel] [d_p1 d_rst_n d_test d_sel] seq_in
Aseq [d_p1 d_rst_n d_test d_sel] [d_in_en d_inject d_rst_int d_bus_en d_bus_sel d_ring] seq_rtl
Aout [d_in_en d_inject d_rst_int d_bus_en d_bus_sel d_ring]
+    [b_in_en b_inject b_rst_int b_bus_en b_bus_sel b_ring] seq_out
Xb0 b_in_en   vss vss vdd vdd in_en   sky130_fd_sc_hd__buf_2
Xb1 b_inject  vss vss vdd vdd inject  sky130_fd_sc_hd__buf_2
Xb2 b_rst_int vss vss vdd vdd rst_int sky130_fd_sc_hd__buf_2
Xb3 b_bus_en  vss vss vdd vdd bus_en  sky130_fd_sc_hd__buf_2
Xb4 b_bus_sel vss vss vdd vdd bus_sel sky130_fd_sc_hd__buf_2
Xb5 b_ring    vss vss vdd vdd ring    sky130_fd_sc_hd__buf_2
.model seq_in  adc_bridge in_low=0.7 in_high=1.0 rise_delay=1n fall_delay=1n
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.ends

* ---- next stage: another section's input branch on vout ---------------------
* Its summing node and vcmi come from a stiff bench level, and its phases from
* bench sources timed like clkgen's, because the next section's amplifier and
* clock generator are not part of this bench.
.subckt next_stage vdd vss vout vcm
Vnext  next_src 0 0.93
Rnext  next_src vcmi 50
Rsum   next_src s2 50
Vp1    p1   0 pulse(0 {vdd}  2n   0.3n 0.3n 46.7n 100n)
Vp1b   p1b  0 pulse({vdd} 0  2n   0.3n 0.3n 46.7n 100n)
Vp1d   p1d  0 pulse(0 {vdd}  2n   0.3n 0.3n 48.2n 100n)
Vp1db  p1db 0 pulse({vdd} 0  2n   0.3n 0.3n 48.2n 100n)
Vp2    p2   0 pulse(0 {vdd}  52n  0.3n 0.3n 46.7n 100n)
Vp2b   p2b  0 pulse({vdd} 0  52n  0.3n 0.3n 46.7n 100n)
Vp2d   p2d  0 pulse(0 {vdd}  52n  0.3n 0.3n 48.2n 100n)
Vp2db  p2db 0 pulse({vdd} 0  52n  0.3n 0.3n 48.2n 100n)
Xcj  vout vcm vcmi s2 vdd vss p1 p1b p1d p1db p2 p2b p2d p2db vdd vss inbranch
.ends
