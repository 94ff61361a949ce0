# amp_loop: 19 degrees at ff_hot from keepers that could not hold

amp_loop gave 62.6, 63.8 and 59.6 degrees at tt, ss_cold and ss_hot, and 19.0 degrees at ff_hot, where
amplifier 2 in phase 1 and amplifier 1 in phase 2 crossed over at 1.75 MHz instead of 25 to 40 MHz.
An .ac printout of the Ki loop at ff_hot showed CB's plate d2 swinging 20 times more than s2, so the
switch between them was all but open.

The keepers were 1 Gohm. At ff and 85 C about 35 nA of junction leakage leaves the sampled net (s2,
d2, at and the input branch), and at the .op it pulled that net from 0.94 to 1.59 V, while the
bootstrapped gates fell from 2.74 to 2.05 V, which left the Ki switches with 0.46 V of gate drive. In
the clocked filter the same leakage moves the net by about 35 uV in a 50 ns phase.

The keepers are now 1 Mohm on a gate and 100 kohm on a plate, connected only for the .op and .ac and 1 Tohm through the clocked run.
A first try left them at 1 Mohm to 0 V through the run, which drained every boosted gate by about
8 mV/ns and opened the Nagaraj offset switch by the end of the held phase. Before the .ac, a second
.op with every keeper source 50 mV higher tells a floating net (it follows) from a driven one, and the
post refuses a run in which a floating plate moved more than 20 mV or a floating gate more than
200 mV.
