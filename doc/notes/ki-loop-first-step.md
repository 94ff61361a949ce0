# ki_loop stopped in its clocked run at the hot corners

**Cause.** On a clean clone the ki_loop bench of the extracted Ki core (signoff/ki_core.toml, then on
SPARSE 1.3) gave no value at ss_hot and ff_hot: the transients stopped with "Timestep too small" at
about 5 to 40 fs, on a different net each time (vcm, a phase source's branch, the Nagaraj amplifier's
tail). tt and ss_cold ran. The operating point before each transient converges only by gmin stepping,
and the clocked run holds the boost nodes and plates through 1 Tohm keepers, so at 85 C several nets
are set by junction leakage alone. Starting each phase source's waveform at its dc level, so that
nothing steps at time zero, did not help on its own.

**Fix.** The deck sets `.options rshunt=1e12`, 1 Tohm from every net to ground, which leaves the loop
gain alone (1 pS against the pF loads of the sweep), and the phase sources start at their dc level and
ramp to the clocked level within 1 ns. ss_hot then ran, but ff_hot still stopped inside the clocked
run (at 1.3 to 2.4 us) with rshunt at 1e10 or 1e12, with method=gear, and ran too slowly to finish
with a 0.2 ns step limit or reltol 1e-3. With KLU in place of SPARSE and rshunt kept, every held-phase
operating point converged and ki_pm read 63.21, 65.22, 63.63 and 61.39 degrees at tt, ss_cold, ss_hot
and ff_hot (signoff sim signoff/ki_core.toml ki_loop, extracted Ki core, 58 to 99 s of analysis each),
so signoff/ki_core.toml now sets klu.
