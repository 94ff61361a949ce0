# Integrator errors carried by vcmi and vcma

**Cause.** The integrator bench (benches/integrator.sp, schematic, reltol 1e-4) drives each GOC
integrator alone from a 50 mV staircase, with one levels block and one vcma low-pass shared by both
amplifiers as in tresq_core. At 10 MHz both integrators are far from their charge model: at tt the
Nagaraj gain is 5.5 % low with a pole of 1.019 (it grows), and the Ki state takes 23 % of each step
one period late. The error grows at the slow corners (the Ki hold at the end of phase 2 is 4.4 % short
at tt, 9.3 % at ss_hot and 15.8 % at ss_cold). Every output still moves by 0.15 to 0.3 mV/ns when it
is sampled, on a tail of 15 to 30 ns that follows a kick of 25 to 70 mV at each phase edge.

Copies of the bench's run, changed by hand outside the project, separate the causes. Every figure
in the table comes from the schematic.

| run | Nagaraj gain error | Nagaraj pole | Ki gain error | Ki pole | Ki hold | fit residual (N, K) |
|---|---|---|---|---|---|---|
| tt, as built | -5.5 % | 1.019 | +1.3 % | 1.048 | -4.4 % | 1.0, 2.2 mV |
| tt, clock at 5 MHz | +0.2 % | 0.989 | +0.2 % | 1.003 | -0.1 % | 0.5, 0.7 mV |
| tt, 1 uF on vcmi and on vcma | -0.8 % | 0.999 | -2.6 % | 1.004 | -0.4 % | 0.08, 0.10 mV |
| tt, a levels block and vcma for each integrator | -0.7 % | 1.024 | -1.8 % | 1.018 | -0.9 % | 1.6, 0.6 mV |
| ss_cold, as built | +0.8 % | 1.019 | -1.7 % | 1.078 | -15.8 % | 1.4, 1.5 mV |
| ss_cold, 1 uF on vcmi and on vcma | -0.9 % | 1.000 | -3.5 % | 1.004 | -0.4 % | 0.09, 0.08 mV |

With both levels held stiff the integrators follow a first-order recursion within 0.1 mV, their
gains sit within 3.5 % of the unit ratios, and tt and ss_cold differ by 0.5 % in the pole shift the
bench predicts (fp_shift_pct -1.1 and -1.6 %) instead of 9 %. The amplifiers and switches therefore
settle well enough within a phase, and the remaining Ki gain error of about -2 to -3 % beyond the
charge model is what the capacitor correction at tt absorbs. What does not settle is vcmi and the amplifiers' input level vcma. Each phase CA and Ch1 sample
V1 against vcmi, Ch2 samples V2 against it and CJ samples vin against it, so vcmi takes a kick that
follows the signals, and vcma, its 1 MHz low-pass, carries the average to the noninverting input of
both amplifiers. The GOC cancels a level that is the same in both phases, not one that moves between
them. With one levels block per integrator the Ki errors mostly go, so much of its error in the shared
bench is V1 reaching the Ki amplifier through vcma. In the filter that path is correlated with the
ring, so it acts as extra coupling between the integrators and moves fp and Q, and it changes with the
corner because the vcmi regulator and the amplifiers' input capacitance do.

As built, the bench's predicted pole shift (fp_shift_pct -4.0 % at tt, -13.1 % at ss_cold, -7.5 % at
ss_hot and -2.3 % at ff_hot) does not match the ring-down, which sits near 500 kHz at tt and 518, 494.7
and 489.7 kHz at the other corners. In the bench each amplifier takes the other integrator's
uncorrelated staircase through the shared levels, where the filter takes its own correlated ring, so
the bench shows the path and how it grows at the slow corners but not the filter's fp.

**Fix (proposed, not built).** Keep the plates' charge off the amplifiers' input level: feed inp from
its own reference (a second replica output of levels, or a buffer from vcmi) that no switched plate
touches, and decouple vcmi on chip as vcm is. The integrator bench then shows whether the vcma or
the vcmi part dominates; one copy with only vcma held stiff and one with only vcmi held stiff settle it.
