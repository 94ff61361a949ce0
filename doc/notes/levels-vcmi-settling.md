# vcmi settling within a phase

**Status.** The levels change below is in the product. It leaves the vcmi loop 45.3 degrees of
margin at ff_hot, 0.3 degrees above its row. The whole-filter ring-downs quoted in this note ran with
the truncation-error tolerance at 7 and carry several percent of numerical error (note on the
truncation error of the ring-down); the integrator bench runs at reltol 1e-4 and does not.

**Cause.** Every plate that samples against vcmi returns its signal charge there at the start of
the phase. A copy of the integrator bench with ammeters in the vcmi branches (tt, schematic, as built)
gave up to 2.7 pC into vcmi at the start of phase 2, almost all of it from CA with V1 at up to
200 mV from vcm, and about 0.5 pC from CC in phase 1. CJ returned less than 0.05 pC. vcmi rose by 15
to 20 mV within 4 ns, came back in about 10 ns and then undershot, recovering with a time constant of
about 50 ns. The undershoot was still there when the switches opened, so vcmi at the end of phase 2
read 941.4 to 948.3 mV and at the end of phase 1 944.7 to 947.8 mV, about 2.5 mV for each picocoulomb
of the phase's charge. The tail is the closed-loop output of the regulator. Its loop gain falls from a
low-frequency pole at the gate of M7, so vcmi looks like an inductance of about 7 uH (22 ohm at 500 kHz,
130 ohm at 10 to 20 MHz) that rings against C1 and the damping branch.

The integrators keep this error because each summing node in its integrating phase sits at the vcmi
it was tied to at the end of the other phase (S1 in phase 1, S2 in phase 2). The integrating
capacitor's floating plate therefore moves with vcmi from one period to the next, and the output takes
that move at once. CC's integrated charge also takes the step of vcma between the two phase ends.

**Fix.** The regulator was measured alone first, on levels with both amplifiers on vcma and the
phase-2 plates on vcmi, with a 2.5 pC charge step and with a train of such steps modulated at 500 kHz
and read 46 ns after each (schematic, runs outside the project). The table gives the residual per
picocoulomb.

| levels | corner | at 45 ns (mV/pC) | at 95 ns (mV/pC) | train at 46 ns (mV/pC) | vcmi at 0.5 and 10 MHz (ohm) |
|---|---|---:|---:|---:|---:|
| as built | tt | -2.48 | -1.41 | 1.80 | 21.7, 125 |
| C1 at 100 pF | tt | 0.27 | -1.47 | 0.99 | 21.8, 113 |
| C1 at 300 pF | tt | 0.94 | -0.63 | 0.15 | 22.1, 54 |
| C1 at 1 nF | tt | 0.65 | 0.22 | 0.25 | 22.9, 16 |
| 300 pF, C7 four times | tt | 1.06 | -0.08 | 0.49 | 60.9, 51 |
| 300 pF, R4 twice | tt | 0.67 | -0.65 | 0.31 | 22.5, 63 |
| 300 pF, R2 a third | tt | 0.97 | -0.63 | 0.14 | 22.1, 54 |
| 1 nF, 200 uA load, M9 at 80 uA (tried) | tt | 0.08 | -0.27 | 0.06 | 6.9, 21 |
| the same | ss_cold | 0.16 | -0.13 | 0.08 | 16.0, 19 |
| the same | ff_hot | 0.17 | -0.34 | 0.03 | 7.0, 21 |

Decoupling alone only moves the ringing to a lower frequency, because the regulator's impedance
between 0.5 and 5 MHz stays near 20 to 100 ohm, and a retuned lead network or damping branch changes
little. Both are needed: a capacitor that makes the kick small and a loop with more gain below a few
MHz. The levels that was tried has the following changes.

| device | value | reason |
|---|---|---|
| M19 | nfet_01v8, 600 x W 20 L 10, about 1 nF at vcmi | a phase's 1 to 3 pC kicks vcmi by 1 to 3 mV; 0.12 mm2 of gate, placed under MiM |
| M18 | nfet_01v8 W 200 L 2 from nbias, 200 uA | standing load on M7, which quadruples its transconductance and cuts vcmi's impedance at 500 kHz from 22 to 7 ohm |
| M9, M10, M11 | W 40 nf 8, W 80, W 140 | the error amplifier at 80 uA in place of 40 uA, M9 widened with its current so vshift and vcmi keep their levels |

vcma is left as the 1 MHz low-pass of vcmi. The extra 240 uA is drawn from vdd. The 1 nF also lowers
the loop's crossover from 15 to 22 MHz to about 5 MHz, with 45.3 to 63.7 degrees of margin (least at
ff_hot), and start-up still settles within 3.97 us (regulators and startup benches at the four corners, runs outside the project).

**Result.** The integrator bench (`signoff sim signoff/tresq.toml integrator`, schematic, runs
build/signoff/ref_int_tt and ref_int_ss_cold) is compared below with the as-built figures and with 1 uF
on vcmi and vcma (Integrator errors carried by vcmi and vcma). A pole is 1 minus the
printed leak.

| run | Nagaraj gain error | Nagaraj pole | Ki gain error | Ki pole | Ki hold | fit residual (N, K) | fp_shift_pct |
|---|---|---|---|---|---|---|---|
| tt, as built | -5.5 % | 1.019 | +1.3 % | 1.048 | -4.4 % | 1.0, 2.2 mV | -4.0 |
| tt, tried fix | -3.7 % | 1.003 | -2.8 % | 1.001 | -0.8 % | 0.26, 0.07 mV | -2.5 |
| tt, 1 uF on vcmi and vcma | -0.8 % | 0.999 | -2.6 % | 1.004 | -0.4 % | 0.08, 0.10 mV | |
| ss_cold, as built | +0.8 % | 1.019 | -1.7 % | 1.078 | -15.8 % | 1.4, 1.5 mV | -13.1 |
| ss_cold, tried fix | -2.6 % | 1.004 | -3.9 % | 1.002 | -0.9 % | 0.22, 0.11 mV | -2.7 |
| ss_cold, 1 uF on vcmi and vcma | -0.9 % | 1.000 | -3.5 % | 1.004 | -0.4 % | 0.09, 0.08 mV | |

The Ki integrator now sits on the stiff-reference case at both corners, and the predicted pole shift
differs by 0.2 % between tt and ss_cold in place of 9 %. The Nagaraj integrator keeps about 2 to 3 %
of gain error and a 0.2 mV residual beyond the stiff case. That is the part CC takes from vcma, whose
low-pass is kicked by both amplifiers' input pairs (about 1.4 pF of gate on 3.6 pF) at each phase
edge. A larger vcma capacitor was not tried in the integrator bench.

The whole-filter ring-down (`signoff sim signoff/tresq.toml ringdown`, schematic, reltol 2e-3, runs
build/signoff/ref_rd_tt and ref_rd_ss_cold) was fitted from its record at the sampling instants of the
bench, 200 periods, with the residual limit lifted. The table compares it with the runs of the note on
fp at the corners and the shared references.

| run | corner | fp V1, V2, tbus (kHz) | Q V1, V2, tbus | fit residual V1, V2, tbus |
|---|---|---|---|---|
| as built | tt | 501.2 | 4.94 | 0.7 % |
| tried fix | tt | 503.0, 502.8, 502.7 | 4.29, 4.30, 4.31 | 0.78, 0.67, 0.67 % |
| 1 uF on vcmi and vcma | tt | 501.8, 502.0 | 4.14, 4.05 | 1.1, 1.5 % |
| as built | ss_cold | about 518 | | 1.9 to 3.6 % |
| tried fix | ss_cold | 499.3, 494.9, 494.1 | 3.80, 4.10, 4.14 | 3.9, 4.2, 4.4 % |
| 1 uF on vcmi and vcma | ss_cold | 495.5, 494.8 | 4.33, 4.28 | 2.6 % |

At tt the Q falls from 4.94 to 4.30, near the 4.15 of the charge model, and fp moves up by 1.5 kHz,
so the capacitor correction taken at tt must be taken again. At ss_cold fp comes down from 518 kHz to
the stiff case's 495 kHz, and the ring-down post still fails on its residual. The ss_cold ring starts
at half the tt amplitude (13 against 27 mV at V2), and the misfit is a wander of 0.3 to 0.8 mV that
does not decay with the ring. Supply current at tt rose from 4.23 to 4.43 mA.

A copy of the ss_cold deck at reltol 1e-4 (run outside the project, 1921 s of analysis) fitted at
500.8 kHz (V1, V2) with Q 4.39 and a residual of 0.07 %. Its inject measure failed and the ring
started at 276 mV at V2 in place of 13 mV, so the packet differs from the bench's and the figures are
not a like-for-like comparison. A misfit of 0.05 mV against 0.5 mV at 2e-3 suggests that the ss_cold
residual at 2e-3 is mostly solver error, and the ring-down at ss_cold should be judged again at 1e-4.
