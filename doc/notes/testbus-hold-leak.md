# testbus: follower gate drifts through its hold device at ff_hot

The follower gate is held at vdd by the PMOS M1 until ring rises, and then floats on the coupling
capacitor. While the ring lifts the gate above vdd, the gate side of M1 becomes its source, so M1
conducts with its own gate (ring, at vdd) below that source. With M1 at W = 2 um, L = 0.15 um the
`testbus` testbench at ff_hot showed the rising and falling slopes of tbus differing by up to 1.37 %
of the gain at +60 mV, and tbus settling 4.7 mV lower after 7 us of ramping. The gain flatness still
met its row (0.035 %), but the drift shifts the baseline under the ring-down that the fit reads.

M1 is now W = 0.42 um, L = 1 um. The same testbench gives a drift of 0.0018 % of the gain at ff_hot,
and the gate still returns to vdd well before ring after a 1 V kick from an output that starts near
the top rail.
