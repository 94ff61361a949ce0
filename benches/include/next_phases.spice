* ---------------------------------------------------------------------------
* next_phases.spice : the next stage's phases, copied from the filter's clock
* ---------------------------------------------------------------------------
* Included at the top level of a whole-filter deck whose filter is xdut. The
* next section hangs on vout and runs on the same clock, so its switches take
* this filter's phases through ideal copies, which neither load the phase nets
* nor add a breakpoint. Bench pulse sources timed like clkgen's, used before,
* set twelve breakpoints a period and cost about a sixth of a ring-down's
* analysis time (note on the ring-down's CPU time).
Enp1   np1   0 p1              0 1
Enp1b  np1b  0 xdut.xcore.p1b  0 1
Enp1d  np1d  0 xdut.xcore.p1d  0 1
Enp1db np1db 0 xdut.xcore.p1db 0 1
Enp2   np2   0 xdut.xcore.p2   0 1
Enp2b  np2b  0 xdut.xcore.p2b  0 1
Enp2d  np2d  0 xdut.xcore.p2d  0 1
Enp2db np2db 0 xdut.xcore.p2db 0 1
Xload  vdd 0 vout vcm np1 np1b np1d np1db np2 np2b np2d np2db next_stage
