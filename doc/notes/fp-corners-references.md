# fp off at the corners: the shared references

The ring-down as built meets fp at tt (501.2 kHz) and misses it at ss_cold (about 518 kHz), ss_hot
(about 494.7 kHz) and ff_hot (about 489.7 kHz), with fit residuals of 1.9 to 3.6 % against 0.7 % at
tt. The capacitor set carries one correction from the transistor ring-down at tt (doc/notes on the
settling correction), so each corner keeps the settling of its own references and amplifiers.

The integrator bench (benches/integrator.sp, schematic) found both integrators far from their charge
model at 10 MHz, and nearly on it when vcmi and vcma were held stiff. CA, Ch1, Ch2 and CJ sample the
signals against vcmi, so vcmi takes a kick that follows the ring, and vcma, its 1 MHz low-pass, passes
the mean to both amplifiers' inputs. The offset storage cancels a level that is equal in both phases,
not one that moves between them.

Copies of the ring-down deck with 1 uF added on nets of the core (run outside the project, schematic,
fit of 200 samples at the end of each output's integrating phase) separate the parts.

| run | corner | fp V1, V2 (kHz) | Q V1, V2 | fit residual |
|---|---|---|---|---|
| as built | tt | 501.2 | 4.94 | 0.7 % |
| 1 uF on vcmi and vcma | tt | 501.8, 502.0 | 4.14, 4.05 | 1.1, 1.5 % |
| 1 uF on vcmi and vcma | ss_cold | 495.5, 494.8 | 4.33, 4.28 | 2.6 % |
| 1 uF on vcmi and vcma | ff_hot | 492.8, 489.3 | 4.26, 4.58 | 2.3, 2.6 % |
| 1 uF on vcma only | ss_cold | 486.7, 488.2 | 5.10, 4.50 | 7.6, 6.6 % |

With both references stiff the Q at tt falls to the 4.15 that the charge model gives for the built
set, so the 20 % of Q that the correction at tt absorbed comes from the references. ss_cold moves
from 518 to 495 kHz. ff_hot stays near 490 kHz and the residuals stay above 1 %, so a second cause
remains there. Holding vcma alone makes ss_cold worse, because vcma then no longer follows the kick
that the summing nodes see on vcmi.

The fix that follows is a vcmi that settles within a phase (its kick measured against the
sampled charge) with vcma taken from it as now, and the capacitor correction taken again. It is not
built yet. The ring-down also runs at reltol 2e-3, where the integrator bench saw 3 to 4 mV of solver
error a period; runs at 1e-4 at ff_hot and ss_cold are compared before the residuals are read as
circuit behaviour.

With the extracted Ki core in place of its schematic (signoff/ki_core.toml's layout, ring-down at tt,
run outside CI), the filter rang at 517.5 and 518.2 kHz (V1, V2) with Q 5.18 and 4.96 and a fit residual
of 1.5 to 1.7 %. The extraction carries about 3.9 fF a unit between the plates beyond the kit's model
and loses the schematic's estimated wire loads, so the capacitor correction must be taken again with the
extracted core before signoff/tresq.toml takes its layout key.

A levels change that makes vcmi settle within a phase (1 nF of gate capacitance, a 200 uA standing
load and a faster error amplifier) was tried outside this landing; it brings the Ki integrator onto the
stiff-reference case and ss_cold to about 495 kHz (doc/notes/levels-vcmi-settling.md).

**Outcome.** The corner residuals were mostly numerical: the ring-down decks kept the truncation-error
tolerance at 7 (note on the truncation error of the ring-down). With the tolerance at 1, the sequencer
behind its d_cosim wrapper and vcmi settling within each phase, the schematic rings at 499.0 kHz (tt),
499.0 kHz (ss_cold), 502.2 kHz (ss_hot) and 500.4 kHz (ff_hot), with Q 5.28, 5.21, 5.26 and 5.17 and
fit residuals of 0.02 to 0.08 % (runs build/signoff/c4_rd_CORNER, V2, 2026-12-24). The extracted Ki
core figures above were also taken at tolerance 7; the extracted core rings at 508.8 kHz with Q 5.80 at
tt at tolerance 1 (run build/signoff/c4_rdx_tt).
