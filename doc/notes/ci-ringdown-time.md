# A ring-down takes longer than its CPU aim

**Cause.** The whole filter has about 300 transistors, 2,000 MiM units and a clock whose edges force
small time steps twenty times a period, and a ring-down is 24.2 us of it (TEST at 300 ns, 2 cycles of
synchroniser, 32 of reset, 2 of settling, 1 of inject and 200 of ring, with 2 to spare). The aim is 6
CPU-min a ring-down at tt.

**Attempts.** Each figure is ngspice's own "Total analysis time" from the run's log, on this machine
with other runs beside it.

| attempt | change | ring-down at tt |
|---|---|---|
| 1 | SPARSE, 22.5 us with 8 reset cycles (first landing) | 521 s |
| 2 | KLU, 24.2 us with 32 reset cycles | 508 s |
| 3 | KLU and reltol 2e-3 (an 11 us slice took 211 s against 305 s, and the fit moved by 0.1 % in fp) | 470 s |
| 4 | KLU, reltol 2e-3 and the truncation-error tolerance back at 1, which the fit needs (note on the truncation error of the ring-down) | 921 s |
| 5 | attempt 4 with the Ki core extracted (flow/extracted) | 1462 s |
| 6 | attempt 4 with chgtol 1e-13 (looser charge tolerance) | 718 s, but the fit residual rose to 4.5 % of the amplitude: rejected |
| 7 | attempt 4 with chgtol 1e-12 | stopped by "time reversal in Icarus Shim VPI" in the sequencer's co-simulation |
| 8 | attempt 4 with a smooth (tanh) clock and the next stage's phases from E-sources | 1265 s and a fit residual of 7.6 %: rejected |
| 9 | attempt 4 with method gear; with itl4, rshunt, vntol or abstol changed | gear slower; the others no gain on a slice |
| 10 | attempt 4 with bypass 1 (device evaluation skipped where its terminals barely move), whole ring-down at tt | 765 s, but the test bus followed V2 with a correlation of 0.983, under the bench's 0.99: rejected |
| 11 | attempt 4 with the next stage's phases copied from the filter's own clock generator (ideal E-source copies) in place of eight bench pulse sources | 84,552 time points at tt against 103,742, and a 2.5 us slice took 106 s against 123 s side by side; but the fit residual rose from 0.19 to 0.26 % to 0.23 to 1.2 %, and 3 of the 8 mismatch samples failed the fit's 1 % guard in the clean-clone CI at 09b41f5: rejected (note on the next stage's phases) |
| 12 | attempt 4 with the next stage's pulse sources replaced by breakpoint-free smooth (tanh) phases of the same timing | 86,936 time points and a slice 9 % quicker, but fp fell to 497.03 kHz from 498.91 and the fit residual rose to 0.89 % at tt: rejected |
| 13 | attempt 4 with xmu 0.45 (trapezoidal integration damped), or with a 20 ns step limit in place of 5 ns, on a 2 us slice at tt | 11,943 and 12,053 time points against 12,064: no gain |
| 14 | the Ki core extracted as Magic writes it (every finger its own device) against the same with the fingers merged into one device each (layout/ki_core_pex.py) | 1462 s against 839 s for a whole ring-down at tt: the merged netlist is kept for every extracted run |
| 15 | the next stage's input branch and its eight pulse sources left out, run only to bound their share and never in a bench, on a 2 us slice at tt with one thread (2026-12-26, schematic) | 7,282 time points and 197 s against 8,830 and 235 s: the next stage costs at most 16 % |
| 16 | the next stage's pulse sources moved to the filter's own phase instants (p1 rising about 4 ns and p2d falling about 2 ns after the clock's rising edge, from the clock generator's bench at tt), same slice | 8,879 time points and 239 s: no gain, so its edges do not share the filter's time points |
| 17 | the clock generator replaced by ideal pulse phases at its own timing at tt (p2 falling 1.02 ns, p2d 2.18 ns, p1 rising 4.15 ns and p1d 5.13 ns after the start of the clock's rise, 0.3 ns edges), alone and with the next stage left out too, run only to bound their share and never in a bench, on a 2 us slice at tt with one thread, four copies at once (2026-12-26, schematic, at f2d9196) | 50.5 s and 33.3 s against 78.5 s as built and 65.0 s with only the next stage left out; 7,861 and 5,967 accepted time points against 8,830, and 35,067 and 25,894 Newton iterations against 47,043: the clock generator costs about 36 % of a slice and the two together about 58 % |
| 18 | where the clock generator's time goes, on copies of the same slice never used in a bench (2026-12-26, schematic, at f2d9196, two or three copies at once, each compared within its batch): the generator left running unloaded beside the ideal phases of attempt 17; the same without its 16 output devices; with its long-channel delay inverters made 0.15 um long; and, in the filter as built, its four always-on transmission gates shorted, then also its start inverter pairs removed | 116 s against 57 s for the ideal phases alone, 97 s without the output devices, 112 s with short delay inverters; 108 s and 98 s against 103 s as built: the cost is spread over the generator's own transitions, a third of it in the output stages; fewer stages alone gain at most 5 % |
| 19 | the MiM units of each array merged into one capacitor, run only to bound their share and never in a bench, on the first 0.8 us of the tt ring-down with one thread, alone (2026-12-27, schematic, netlists of c9fb829) | 81.2 s against 80.5 s: the 2,000 units cost nothing measurable |
| 20 | the next stage's gating logic (46 of its 60 transistors) left out and its switches driven from bench sources at their own timing, same slice, run only to bound their share | 81.8 s against 80.5 s: no gain, so the next stage's cost lies in its switches and their edges |
| 21 | the reset at a truncation-error tolerance of 7 and the rest at 1: the deck pauses one period before release (3.6 us) and resumes with xtrtol 1, which ngspice reads again as a run resumes; the 30-cycle code-16 ring-down of the trim bench, each variant beside the deck as built (2026-12-27, schematic, copies of the decks of the CI at b49cab4, two to five runs at once) | 466, 564 and 610 s against 619, 820 and 849 s at tt, ff_hot and ss_hot (25 to 31 % less), with 6,057 to 6,435 time points before the pause against 15,505 to 15,987 and the same within 1.5 % after it; fp within 0.031 % and Q within 0.12 % of the deck as built at tbus, V1 and V2: taken in ringdown.sp and confirm.sp (note on the short CI runs). Two trials of the same day failed first: with the pause left in the list, `resume` met it again at once and the run ended at 3.6 us (fix: `delete 1`, the pause being the list's first entry); and with reltol 5e-3 before the pause, `option reltol=2e-3` did not reach the running analysis, the ring window kept 8,659 time points against 13,690 and the fit failed its 1 % guard with 1.14 % at tt (fix: only xtrtol, which ngspice reads again on resume, is switched) |

**Where the time goes.** ngspice's own account of a 2 us slice at tt (`rusage all`, schematic at commit 7cb61f4): 12,064
time points, 3,182 of them rejected, 47,220 Newton iterations, and 3,381 equations, because the kit's
transistors carry body-resistor and diffusion-resistor nodes. Loading the matrix, which is the device
evaluation, took 71 % of the 78.7 s, factoring 12 % and solving 4 %. The same slice with the clock
generator replaced by pulse sources, run only to locate the time and never in a bench, took 48.0 s
with 8,588 time points, so the clock generator's gates cost about 40 % of a ring-down. In a period of the tt ring-down, about 380 of 430 time points fall within 8 ns of
the two clock edges, in steps of 1 to 30 ps through the clock generator's chain of gates; between
the edges the 5 ns step limit holds. The sequencer's co-simulation costs nothing measurable (a slice
with its outputs from sources took 93 s against 91 s). The bench pulse sources that gave the next
stage its phases set twelve breakpoints a period, and after each ngspice starts again from a small
step: that was attempt 11's gain, which the fit could not keep.

**Time-outs at 11ce9bb.** A clean-clone CI at commit 11ce9bb (2026-12-25, 8 cores, documents only since
932e7f8) did not finish. Cause: its ring-downs and ki_loop ran more than twice as long as in the CI at
e6c03e7, and the benches' time-outs leave no room for that. The ring-downs stood at about 22.6 of 24.2
us at their 90-minute time-out (16 runs on the 8 cores), so at that pace they would need about 96
minutes. ki_loop took 1605 s elapsed at ff_hot and over its default 30 minutes at tt and ss_cold; at tt
alone beside the CI (`signoff sim`) it took 1655 s. Its log counts only 402 and 533 s of those as
analysis, and the rest was not looked into. Fix: none taken. No time-out was raised, because the whole
run would still be far over the 120-minute stop. Making the ring-down faster remains the fix.

**Open.** Accuracy comes first, so the aim is still missed by a factor of about 2.3. The clock
generator's edges are the design's own, and loosening the truncation-error tolerance that resolves
them (attempts 1 to 3, 6) or smoothing them (attempt 8) cost the fit its accuracy. Only the reset
before release, which no fit reads, now runs at the loose tolerance (attempt 21), and it is 3.6 us
of a 24.2 us ring-down. The next place to
look is the clock generator itself. With ideal phases in its place a slice took 36 % less time,
mostly in fewer Newton iterations (attempt 17). Run unloaded beside ideal phases, the generator alone
doubled the time of a slice, a third of that in its output stages, while fewer stages in the filter
as built gained at most 5 % (attempt 18). A generator with fewer transitions of its
own for the same phase widths and non-overlap has not been designed. It would change every
whole-filter figure, so it needs the whole sign-off again before it can stand.
