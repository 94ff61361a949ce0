# amp_dc read the gain through the solver's tolerance

**Cause.** amp_dc took the amplifier's gain as the slope of a DC sweep of +-2 mV at the output, in
which inn moves by about 40 uV. Once the configuration set reltol 2e-3 for the ring-down's sake, the
Newton tolerance on inn (about 2 mV at 0.93 V) was far larger than that step, and the sweep read 24.9
V/V at tt (found by a run of the model's amplifier curve deck, which sets its own tolerance and read
100.7). Tighter tolerances in the deck did not settle it: reltol 1e-4 and 1e-5 read 61 and 78 V/V at
ff_hot against 98.3 at 1e-6, and at fs_cold and at one mismatch sample at tt the operating point then
converged only through a transient, which took more than ten minutes. The same error stood behind
the crossing run's 109.6 and 114.0 V/V at fs_cold and ff_passive_high.

**Fix.** The servo still holds the output at vcm, but it reaches inn through a 1 GH choke, and an .ac
at 10 Hz drives inn through 1 F. The gain is the small-signal gain at the operating point, which the
solver's tolerance does not touch. It reads 100.73, 100.66, 104.37 and 98.45 V/V at tt, ss_cold,
ss_hot and ff_hot, and 98.00 to 104.39 over the 16 samples at tt (signoff sim signoff/tresq.toml
amp_dc, schematic), in line with the model bench's curve deck at tt (100.73).
