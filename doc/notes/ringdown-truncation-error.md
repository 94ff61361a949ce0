# Ring-down figures lost in the truncation-error tolerance

**Cause.** The whole-filter decks (ringdown, trim, release, tone) set `.options xtrtol=7`, which
keeps ngspice's truncation-error tolerance at 7 although the sequencer's XSPICE devices would set it
to 1 (note on the step limit of the whole-filter transient). With it, a ring-down's samples wandered by
0.1 to 1.5 mV from period to period, the fit left residuals of 1.6 to 5 % of the amplitude at the
corners, and the ring after the inject packet came out half again as large as it is. The fit still returned a pole, but
not the filter's.

A slice of the ff_hot ring-down (schematic, 10.4 us, capacitor set of the second correction, vcmi
settling within each phase, sequencer without its bench wrapper) was run with the options below and
V2 was fitted over the 60 to 75 periods after the inject, or after release where the sequencer did not
inject. The inject came at the RTL's period only in some runs (note on the double edge in d_cosim),
so each run rings from a different start and only its fit is compared.

| options | analysis time (s) | inject | fp V2 (kHz) | Q V2 | fit residual |
|---|---:|---|---:|---:|---:|
| reltol 2e-3, xtrtol 7 (as built) | 169 | on time | 510.1 | 5.47 | 2.08 % |
| the same, steps of 1 ns at most | 184 | on time | 509.1 | 5.62 | 1.53 % |
| reltol 2e-3, xtrtol 7, method gear | 263 | on time | 496.3 | 5.60 | 0.17 % |
| reltol 1e-3, xtrtol 7, trtol 3 | 187 | 1 period early | 496.7 | 5.37 | 1.65 % |
| reltol 5e-4, xtrtol 7 | 240 | 10 periods early | 501.3 | 4.99 | 0.55 % |
| reltol 2e-3, xtrtol 2 | 216 | 3 periods early | 494.9 | 4.95 | 1.22 % |
| reltol 3e-3, xtrtol 1 | 238 | 15 periods early | 499.6 | 5.12 | 0.09 % |
| reltol 1e-3, xtrtol 2 | 289 | none | 499.0 | 5.17 | 0.07 % |
| reltol 2e-3, xtrtol 1 | 286 to 399 | none | 499.2 | 5.18 | 0.06 % |
| reltol 1e-4, xtrtol 7 | 561 | none | 500.0 | 5.19 | 0.02 % |

The runs at xtrtol 1 (or 2 with reltol 1e-3) agree with the run at reltol 1e-4 within 0.2 % in fp
and 0.3 % in Q and leave residuals under 0.1 %. The two runs at reltol 2e-3 with xtrtol 1 and 1e-4
that rang from the same release follow each other within 0.08 mV rms sample by sample. A step cap,
the gear method and a tighter reltol alone do not help.

**Fix.** The ringdown, tone and release decks set `.options xtrtol=1`, ngspice's own value with
XSPICE devices, and the configuration keeps reltol 2e-3. A ring-down costs about twice as much CPU
as before. The whole-filter figures taken with xtrtol 7 (the capacitor corrections, the corner and
mismatch fits, the release and tone figures of earlier landings) carry these errors, so the
capacitor correction was taken again from a run at xtrtol 1.
