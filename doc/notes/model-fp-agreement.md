# Model against the transistors on fp

**Cause.** The model bench (benches of clkgen, sw_ron, amp_curve, amp_ac and ktc at the corner, the
model built from them, and one 200-cycle transistor ring-down at code 16) gave fp_error_pct 0.543 at tt
(model 501.62 kHz and Q 4.77, transistors 498.91 kHz and Q 5.29, schematic). The
model of the same capacitors with settled amplifiers and 1 ohm switches gives 501.48 kHz, so the
block figures move the model by 0.03 % while the transistors sit 0.5 % lower in fp and 10 % higher in
Q. The row is 0.3 % or less.

**Attempts.** Three attempts were made, each run on the records of the first model bench run at tt
(its block decks, read again by tresq.model_bench's own readers, with the model changed in a copy
outside the project):

1. The model as built, with the GBW and second pole of each amplifier in each phase from a two-pole fit
   of its open-loop gain with that phase's load at unity gain: 0.543 %.
2. The amplifier poles fitted instead to the loop gain that the transistors show in the circuit:
   with the model's own loop broken at amplifier 2, its crossover and margin (29.5 MHz and 53.6 degrees
   in phase 1, 38.8 MHz and 50.7 degrees in phase 2) were far from those of ki_loop on the extracted
   core at tt (23.5 MHz and 68.3 degrees, 33.1 MHz and 67.0 degrees). With amplifier 2's GBW and
   second pole solved so that the model's loop meets those figures, fp fell to 501.20 kHz (0.46 %),
   and with amplifier 1 set the same way over a range of plausible figures (crossover 18 to 30 MHz,
   margin 60 to 80 degrees) to 500.6 to 501.0 kHz (0.34 to 0.42 %). Q stayed between 4.81 and 4.92.
3. The shared levels: vcmi as a net of its own with the 1 nF gate bank of levels and a regulator
   resistance of 30 to 1000 ohm, and each amplifier's inp on vcma, a low-pass of 6.4 or 40 kohm into
   3.6 pF. Every case lowered Q (4.58 down to 3.8) where the transistors raise it, and moved fp by
   -0.2 to +7 %, so the levels as modelled do not explain the difference.

The integrator bench at tt (`signoff sim signoff/tresq.toml integrator --corner tt`, schematic) shows
where the difference sits: the Nagaraj integrator has a phase error of -16.4 mrad against -3.6 mrad
on its charge model and a memory of -7 % of the previous step, and the Ki integrator's gain is 2.8 %
low against 0.5 % on its model. A phase error 13 mrad beyond the model moves Q by about Q times that, 6 %,
which is the size of the difference in Q. Its cause inside the Nagaraj integrator is not found, and
the model carries no term for it.

**Outcome.** At the four corners (`signoff sim signoff/tresq.toml model --corner CORNER --samples 0
-j 1`, schematic) the model bench gave the following figures. The row is met at ff_hot only, and it
stays in signoff/pending.

| corner | model fp, Q | transistor fp, Q | fp_error_pct |
|---|---|---|---|
| tt | 501.62 kHz, 4.774 | 498.91 kHz, 5.286 | 0.543 |
| ss_cold | 501.22 kHz, 4.796 | 499.10 kHz, 5.236 | 0.425 |
| ss_hot | 496.73 kHz, 5.442 | 502.29 kHz, 5.285 | 1.107 |
| ff_hot | 501.48 kHz, 4.794 | 500.52 kHz, 5.185 | 0.191 |

At ss_hot the model falls where the transistors rise: the amplifiers there have the lowest GBW (46 to
51 MHz) and second pole (39 to 44 MHz) and the bootstrapped switches the highest resistance (186 ohm),
and the model's underdamped settling pulls its fp down by 1 %, while the transistors' in-circuit
loops keep more margin than the two-pole fit gives them (attempt 2).
