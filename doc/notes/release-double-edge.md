# Release bench: inject at ss_cold from a short reset

In the sign-off run of this landing (clean clone, schematic) the low-rail release run at ss_cold saw
inject rise at 3.61 us, and the bench refused it. Its reset began at 508 ns as in every other run, but
rst_int fell at 3.408 us, 30 periods later, where the other runs released at 3.606 to 3.709 us (31 or
32 periods). The sequencer counts p1 edges in d_cosim, so a shorter reset means that ngspice handed it
repeated edges after rejected time steps, the fault of the note on the double edge in d_cosim. The
early release then left TEST still high at the settle count, and the sequencer injected.

An earlier run of the same bench at ss_cold, with CJ at 32 units, released after 31 periods and met
both rows (35.5 mV, 3.07 mV), so the fault follows small changes in the analog time steps. Its fix is
in the sequencer's clock path: p1 must reach Icarus as one clean edge a period whatever the time step
(a digital delay line after the input bridge, or the sequencer clocked from clk before clkgen). Until
then the release rows at ss_cold stand in signoff/pending.
