# amp_loop: loop gain from tones in a stopped-clock transient

The first amp_loop bench stopped the clock in one phase for 600 ns and took eight injected tones out of
the transient by least squares. At tt it gave 9.6 degrees for amplifier 2 in phase 1, with |T| of 4.04,
1.01, 2.07, 2.35, 0.85, 1.93, 1.47 and 1.21 from 5 to 80 MHz, which no loop can have, and the whole
filter did not ring like a 10-degree loop. With the clock stopped the integrating amplifier keeps
integrating its own error, so its output drifts through the window and the fit takes the drift and the
settling from the clock edge for tone content.

The bench now runs .ac in each held phase. The clocked run before each .op charges every bootstrapped
switch and sets every plate, and a 1 Gohm keeper then holds each net without a DC path at the level
that run left on it. A bootstrapped gate needs one, because at a plain operating point it falls to
about vdd less a junction drop, and a switch at 0.93 V would then read as open. A servo through a
1 GH choke sets each amplifier's input so its output sits at vcm. .option rshunt is not used, because
it would pull every floating plate and boost node to ground.

The keepers and servos name nets inside ki_core (n2, d2, h2, at, ab and each bootstrapped gate), so
these nets must carry labels in the layout before the extracted ki_core can stand in for the
schematic.

The latch that carries rst_int to the phase-1 switches (xrl in tresq_core) is opaque while phase 1 is
held, and the .op settled it at 0 in the reset configuration, so the first reset run at phase 1 was
identical to normal operation. A .nodeset did not hold through gmin stepping. Its storage node is now
tied through 1 kohm to the state that the configuration needs, and the post refuses a run whose
rst_late or p1 is not in the configured state.

With `[spice] options = "klu"` every .op converged, after dynamic gmin stepping failed and true gmin
stepping completed. KLU gives no trouble in .ac, and only .noise is affected.

The keepers were later changed, see the note on amp_loop at ff_hot and its keepers.
