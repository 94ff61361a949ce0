# amp_stab read-out errors

The low-frequency gain was read at 10 Hz, where the 1 GH choke resonates with the 5 pF hold-phase network
(about 2 Hz), and one loop read a gain of 8 at ff_hot. It is now read at 1 kHz. The unwrapped phase (cph) also
gave margins of 2600 and -280 degrees once, so the margin is taken from the wrapped phase (ph).
