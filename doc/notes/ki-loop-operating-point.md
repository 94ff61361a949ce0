# ki_loop: operating point after the clocked run

The first ki_loop deck copied amp_loop's keepers and servos onto the Ki core alone. At tt every .op after
the clocked run failed, and ngspice fell back silently to a transient op, which takes each PWL source at
its time-zero level. The records then held p1 and p2 both at 0 V and both outputs near a rail, and the
post refused them. Three things were wrong.

The boost plate (top) and the release gate (release) of each closed bootstrapped switch have no DC path in
a held phase, like the switch's gate. They are now kept at their clocked levels too.

With KLU the .op still failed in most configurations, while SPARSE 1.3 converged by gmin stepping on the
same deck. signoff/ki_core.toml sets no klu. The transient of the Ki core alone is short (2.0 us), so the
solver costs little time.

With the servo gain of 1000 the DC loop through each amplifier had a gain near 1e5, and each .op landed
differently (the .ac analyses recompute it). A gain of 10 leaves each output within about 1 mV of vcm
(0.4489 V at tt) and every .op of the run converges. The choke keeps the servo out of the loop gain at the
frequencies of the sweep.

At ff_hot the first four-corner run read 89 degrees and a crossover of 4.9 MHz in phase 1, against 75
degrees and 21 MHz at tt. Through 1 Gohm keepers the leakage at 85 C had carried s2, d2 and at from
0.94 V at the end of the clocked run to 1.61 V at the .op, and the boosted gates of xd2 and xat1 from
2.5 V to 2.09 V, so both switches were nearly open. With 10 Mohm keepers ff_hot read 75 degrees and 20 MHz in phase 1.
The keepers now follow amp_loop (note on amp_loop at ff_hot and its keepers): 1 Mohm on boosted nodes
and 100 kohm on plates, only for the .op and .ac, because 10 Mohm to 0 V through the clocked run also
drained the boosted gates.

Later the deck took `.options rshunt=1e12`, and with it KLU converges again at every corner and SPARSE
stopped at ff_hot (note on ki_loop stopping in its clocked run), so the configuration sets klu again.
