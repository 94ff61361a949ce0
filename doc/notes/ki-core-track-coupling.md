# Extracted Ki core off the schematic's fp and Q

**Cause.** With the drawn Ki core in place of its schematic the ring-down at tt gave 508.8 kHz and Q
5.80 against 498.9 kHz and 5.29 (`make extracted`, code 16). The extraction showed three faults.

1. Every unit carried 3.8 to 4.2 fF from plate to plate beyond the kit's model, which has no
   perimeter term. Only the drawn arrays (CA, CB, CC, Cs2 and Ch2) had it, so CA and CC grew by 5.3 %
   against CD and fp rose by about 2.4 %.
2. The plate tracks of each pair of unit rows ran side by side over the array's 700 um width, so the
   plates of different capacitors were coupled by 0.4 to 0.6 pF (for example cct to d2 469 fF, at to
   cct 439 fF, h2 to n2 401 fF, n2 to s2 503 fF).
3. Magic extracts each finger of a transistor as its own device, so the core held 253 transistors in
   place of 82. A 2 us slice of the whole filter took 116 s against 79 s on the schematic, because of
   the fingers' own nodes (4236 equations against 3381) and not because of the wiring capacitance.

**Fix.** The layout script puts a vss track on each side of every plate track in the array. The
couplings between different capacitors fell to 100 fF or less (the largest are to v2, which carries the
bottom plates of CB and Ch2 all over the array). Every array of the schematic now carries an estimated
plate-to-plate fringe of 4.0 fF a unit (tools/gen_arrays.py), so the ratios hold whether a block is
drawn or not, and the model takes the same fringe into its unit. layout/ki_core_pex.py merges the
fingers of each transistor of Magic's netlist into one device, and signoff/tresq.toml simulates that
netlist: a whole ring-down at tt took 839 s of analysis, as on the schematic.

With those three changes the ring-down at tt gave 494.10 kHz and Q 5.759 on the extracted core
and 498.56 kHz and Q 5.334 on the schematic (runs of 2026-12-25 with `signoff sim`, code 16). At the
other corners the extracted core rang at 494.80 kHz and Q 5.512 (ss_cold), 508.35 kHz and 4.711
(ss_hot) and 494.25 kHz and 5.666 (ff_hot) (`make extracted` at commit e6c03e7), against 498.85,
503.03 and 499.88 kHz on the schematic. The drawn
units of CA and CC carry 3.8 fF of fringe, less than the 4.0 fF estimate on CD, which accounts for
0.4 % of the fp difference, and the remaining couplings of 50 to 100 fF into the floating plate d2 and
the summing-side plates at and cct account for the rest and for Q.

**Correction tried and withdrawn.** A third capacitor correction taken from that extracted run (CB and
CD scaled by 0.989, CA 169 to 191 units, CC 151 to 133, CJ 32 to 37) centred the extracted filter at tt
(499.71 kHz and Q 4.973; the trim bench chose code 15 for Q 5.017, with a peak gain of 1.56 dB because
CJ followed the model's gain), but it rang at 512.99 kHz and Q 4.136 at ss_hot. With the same set the
schematic gave 509.2 kHz and Q 4.467 at ss_hot. Without the extracted wiring on the switches' boosted
nets, or without that on the amplifier's own nets, the extracted core still rang at 510.65 and
510.58 kHz at ss_hot. Through the shielded tracks the summing-side plates (n2, s2, d2, at, h2, cct)
carry 0.8 to 1.4 pF to vss where the schematic estimates 1 fF a unit, and the amplifiers settle least
at ss_hot, so the spread from tt to ss_hot grew from 0.7 % on the schematic to 2.7 %, over the 2 %
that the fp row leaves. The set was withdrawn, signoff/tresq.toml keeps the Ki core's schematic, and
the row stays in signoff/pending.

**Where the spread comes from.** Two copies of the extracted netlist, each with one group of wiring
capacitance removed, were run at tt and ss_hot (`signoff sim` on configurations outside the project,
2026-12-25). Without the summing-side plates' wiring to vss the filter rang at 495.19 kHz and Q 5.750
at tt and 504.46 kHz and 5.262 at ss_hot, a spread of 1.9 % against 2.9 %. Without the couplings
between the plates of different capacitors it rang at 494.76 kHz and 5.455 at tt and 508.18 kHz and
4.607 at ss_hot: those couplings raise Q by 5.6 % and barely move the spread. The schematic spreads by
0.9 % (498.56 to 503.03 kHz).

**Open.** The summing-side plate loads of the array must come down, or the Ki amplifier must settle
with more margin at ss_hot, before the correction is taken from the extracted core again. An extraction
of the same script with the array's track pitch at 1.35 um in place of 0.9 um (run outside the
project, no simulation) lowered the summing-side plates' load to vss by 15 to 25 % (n2 810 to 604 fF,
at 1127 to 906 fF) and raised the core to 416.6 um, while the couplings of 50 to 220 fF between the
plates of different capacitors did not fall, so they do not come from the channels' tracks.
