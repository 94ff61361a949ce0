# amp_dc: no gain at fs_cold, the sweep ends do not converge

**Cause.** At the crossing corner fs_cold (fs, 1.62 V, -40 C) the amp_dc testbench printed no gain. Under
the start-up file that signoff writes for sky130 (ngbehavior=hsa), the operating point of the first and
last point of `dc Voffset -2m 2m 2m` fails gmin and source stepping, and ngspice falls back to a transient
operating point. That state leaves both bench servos at their 50 mV limit with inn at vcmi - 50 mV in both
points, so the slope divides by zero and the deck stops with "argument out of range for divide". The
middle point converges (out 0.4501 V, inn 8.9 mV below vcmi), so the amplifier has its balance there. No
other crossing run fell back to a transient operating point.

The same deck copied from the run folder and run by plain ngspice, without hsa, converged by true gmin
stepping at all three points and gave 97.86 V/V with an offset of -8.8 mV. That figure came from a
different simulator setting and is not a row figure, but it shows that the amplifier meets its gain there
and that the failure is the bench's convergence.

**Open.** The amp_gain row at fs_cold has no figure from `make crossings`. The bench could seed the sweep
from the middle point (a .nodeset of out and inn, or one op per point through alter), after which the
crossing must be run again.
