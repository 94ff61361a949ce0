# Ring-down figures lost in the truncation-error tolerance

**Cause.** The whole-filter decks (ringdown, trim, release, tone) set `.options xtrtol=7`, which
keeps ngspice's truncation-error tolerance at 7 although the sequencer's XSPICE devices would set it
to 1 (note on the step limit of the whole-filter transient). With it, a ring-down's samples wandered by
0.1 to 1.5 mV from period to period, the fit left residuals of 1.6 to 5 % of the amplitude at the
corners, and the ring after the inject packet came out half again as large as it is. The fit still returned a pole, but
not the filter's.

A slice of the ff_hot ring-down (schematic, 10.4 us, 60 samples after inject, capacitor set of the
second correction, vcmi settling within each phase) was run with the options below and fitted from
the third sample on. The run at reltol 1e-4 is the reference for the sample deviation.

| options | analysis time (s) | fp V2 (kHz) | Q V2 | fit residual | packet (mV) | deviation from 1e-4 (rms) |
|---|---:|---:|---:|---:|---:|---:|
| reltol 2e-3, xtrtol 7 (as built) | 169 | 510.4 | 5.49 | 2.10 % | 24.5 | 4.95 mV |
| the same, steps of 1 ns at most | 184 | | | | | 4.53 mV |
| reltol 2e-3, method gear | 263 | | | | | 6.07 mV |
| reltol 5e-4, xtrtol 7 | 240 | 502.0 | 5.00 | 0.63 % | 23.3 | 13.5 mV |
| reltol 2e-3, xtrtol 2 | 216 | 494.1 | 4.93 | 1.18 % | 21.7 | 2.40 mV |
| reltol 1e-3, xtrtol 2 | 289 | 499.0 | 5.17 | 0.07 % | 16.6 | 0.09 mV |
| reltol 3e-3, xtrtol 1 | 238 | 499.5 | 5.09 | 0.08 % | 16.6 | 12.5 mV |
| reltol 2e-3, xtrtol 1 | 286 to 399 | 499.2 | 5.18 | 0.06 % | 16.6 | 0.08 mV |
| reltol 1e-4, xtrtol 7 | 561 | 500.0 | 5.19 | 0.02 % | 16.5 | |

The timestep cap, the gear method and a tighter reltol alone do not help, and the truncation-error
tolerance does. At reltol 2e-3 with xtrtol 1 the samples follow the 1e-4 run within 0.08 mV and the
fit lands within 0.2 % in fp and 0.1 % in Q of it, at half its cost.

**Fix.** The ringdown, tone and release decks set `.options xtrtol=1`, ngspice's own value with
XSPICE devices, and the configuration keeps reltol 2e-3. A ring-down costs about 2.4 times as much
CPU as before. Every whole-filter figure taken with xtrtol 7 (the capacitor corrections, the
corner and mismatch fits, the release and tone figures of earlier landings) was taken again.
