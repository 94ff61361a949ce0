# Amplifier and levels headroom

## 1. Design

Each amplifier (`amp`) has two NMOS gain stages whose gains are ratios of transconductances. The input pair
M1/M2 runs at 2 uA/sq, the same density as its diode load M4, so gm1/gm4 is a current ratio. M4 returns to vss
and is also the input of the mirror into the output device M5 (1/50), which ties the stage-1 output level to
what M5 needs and the M4 current to the M5 current. The PMOS bleed M7 feeds M1 and M4. The first stage gives
gm1 / (2 gm4) with the single-ended take-off at the M1 drain, whatever loads the M2 drain, so M2 draws its
current from vdd through the NMOS diode M6 (deep n-well, body on its source). No bleed limits that side, so
M2 can take the whole tail under overdrive, M1 turns off and the full bleed slews the output (section 5).

The tail M3 mirrors the local diode M17 (14 to 1), which the PMOS M16 feeds at the bleed density. M7, M10,
M14 and M16 share the gate line `pbl`, which R2 (about 100 kohm) and C2 (10 pF) filter from `pbias`. When
an output leaves the top rail, M10 leaves deep triode and its channel charge kicks `pbl`. All currents on
`pbl` then move together, so the stage-1 balance holds, and R2 keeps the kick off the shared `pbias` and
so off vcmi.

The output device M5 is loaded by the diode M9 (deep n-well, body on its source) whose gate and drain return
to the node `ret`. The bleed M10 carries 90 % of the M5 current, so M9 carries the rest at 8 uA/sq. Each
amplifier regulates its own `ret` with a PMOS pass device M11, a PMOS level shifter M12 and a common-gate
error amplifier M13 referred to `retbias`. The Miller capacitor C1 (3.4 pF) and R1 (about 180 ohm) compensate
the amplifier.

The `levels` block derives every bias from the 10 uA into `ibias`. The tail level sits about 0.18 V below
vcm (R1 of levels), and vcmi is regulated one input-pair Vgs above it by a replica of the pair (M8), so the
pair and tail keep their drain-source voltages at every corner. `retbias` comes from a chain of quarter-current
replicas (output load on vcm, shifter, error amplifier), so `ret` settles where M9 carries its design current
with the output at vcm. vcmi is held by a 10 pF MiM capacitor and a 150 ohm, 40 pF damping branch, and
the output of the vcmi error amplifier has a 30 kohm, 2 pF branch to vdd for phase margin, which carries
no DC current (doc/regulators.md).

The amplifier ports are listed in the following table.

| port | direction | meaning |
|---|---|---|
| inp | in | non-inverting input, tied to vcmi |
| inn | in | inverting input, the summing node |
| out | out | output, at vcm with a swing of 0.2 V |
| nbias | in | NMOS bias line from levels |
| pbias | in | PMOS bias line from levels |
| retbias | in | reference of the output return regulator |
| vdd, vss | supply | 1.62 to 1.98 V |

The levels ports are listed in the following table.

| port | direction | meaning |
|---|---|---|
| vcm | in | signal reference, about 0.45 V through 50 ohm |
| ibias | in | 10 uA bias current into the pin |
| vcmi | out | amplifier input level, 0.93 to 0.99 V |
| nbias, pbias, retbias | out | bias lines for both amplifiers |
| vdd, vss | supply | |

## 2. Operating point at ss_cold

The operating point comes from the `amp_dc` testbench at ss_cold (ss, 1.62 V, -40 C), with the servo
holding the output of the amplifier under test at 0.25, 0.45 and 0.65 V (vcm - 0.2 V, vcm, vcm + 0.2 V). The
margin is Vds - Vdsat and must be at least 50 mV. Vgs, Vds and Vdsat are given at the 0.45 V point, as
magnitudes for PMOS devices. Diode-connected devices keep their margin by construction.

| device | role | Vgs (V) | Vds (V) | Vdsat (V) | margin, out 0.25 V (mV) | margin, out 0.45 V (mV) | margin, out 0.65 V (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| amp M1 | input pair, take-off side | 0.746 | 0.490 | 0.100 | 404 | 389 | 383 |
| amp M2 | input pair, inn side | 0.736 | 0.575 | 0.094 | 477 | 481 | 483 |
| amp M3 | tail source | 0.715 | 0.248 | 0.092 | 157 | 155 | 155 |
| amp M4 | stage-1 diode load, take-off | 0.738 | 0.737 | 0.094 | 649 | 643 | 641 |
| amp M6 | diode from vdd, inn side | 0.796 | 0.795 | 0.102 | 694 | 693 | 693 |
| amp M7 | stage-1 bleed, take-off | 1.346 | 0.881 | 0.178 | 687 | 703 | 710 |
| amp M16 | tail reference feed | 1.346 | 0.904 | 0.179 | 725 | 725 | 725 |
| amp M17 | tail reference diode | 0.715 | 0.715 | 0.092 | 623 | 623 | 623 |
| amp M5 | output device | 0.738 | 0.450 | 0.095 | 145 | 355 | 559 |
| amp M9 | output diode load | 0.859 | 0.858 | 0.170 | 760 | 688 | 607 |
| amp M10 | output bleed | 1.346 | 1.169 | 0.179 | 1190 | 990 | 790 |
| amp M11 | return pass device | 1.186 | 0.309 | 0.097 | 167 | 212 | 236 |
| amp M12 | return level shifter | 1.148 | 1.147 | 0.088 | 1059 | 1059 | 1059 |
| amp M13 | return error amplifier | 0.814 | 0.270 | 0.092 | 115 | 178 | 222 |
| amp M14 | error amplifier load | 1.346 | 1.186 | 0.178 | 1072 | 1008 | 964 |
| amp M15 | shifter sink | 0.718 | 0.162 | 0.094 | 66 | 67 | 68 |
| levels M1 | bias diode | 0.718 | 0.718 | 0.094 | 624 | 624 | 624 |
| levels M2 | PMOS bias feed | 0.718 | 0.273 | 0.094 | 179 | 179 | 179 |
| levels M3 | PMOS bias diode | 1.346 | 1.346 | 0.179 | 1167 | 1167 | 1167 |
| levels M4 | tail level sink | 0.718 | 0.252 | 0.094 | 158 | 158 | 158 |
| levels M5 | vcmi error amplifier replica | 0.790 | 0.790 | 0.070 | 720 | 720 | 720 |
| levels M6 | replica feed | 1.346 | 0.576 | 0.181 | 395 | 395 | 395 |
| levels M7 | vcmi pass device | 1.158 | 0.625 | 0.081 | 544 | 544 | 544 |
| levels M8 | vcmi shifter, pair replica | 0.744 | 0.744 | 0.099 | 645 | 645 | 645 |
| levels M9 | vcmi error amplifier | 0.793 | 0.211 | 0.072 | 139 | 139 | 139 |
| levels M10 | error amplifier load | 1.346 | 1.158 | 0.178 | 980 | 980 | 980 |
| levels M11 | shifter sink | 0.718 | 0.249 | 0.095 | 155 | 155 | 155 |
| levels M12 | return reference feed | 1.346 | 0.305 | 0.178 | 127 | 127 | 127 |
| levels M13 | output load replica | 0.863 | 0.862 | 0.172 | 690 | 690 | 690 |
| levels M14 | shifter replica | 1.148 | 1.148 | 0.088 | 1060 | 1060 | 1060 |
| levels M15 | replica sink | 0.718 | 0.165 | 0.094 | 71 | 71 | 71 |
| levels M16 | error amplifier replica | 0.810 | 0.810 | 0.089 | 721 | 721 | 721 |
| levels M17 | replica feed | 1.346 | 0.643 | 0.179 | 464 | 464 | 464 |

## 3. Margin at every corner

The following table gives the least margin in mV of each device over the three output levels, from the
`amp_dc` testbench at each corner. The least margin of all is 66 mV (amp M15 at ss_cold).

| device | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|
| amp M1 | 293 | 383 | 292 | 213 |
| amp M2 | 655 | 477 | 488 | 828 |
| amp M3 | 145 | 155 | 93 | 142 |
| amp M4 | 570 | 641 | 541 | 511 |
| amp M6 | 623 | 693 | 594 | 564 |
| amp M7 | 884 | 687 | 693 | 1080 |
| amp M16 | 924 | 725 | 736 | 1124 |
| amp M17 | 547 | 623 | 513 | 484 |
| amp M5 | 120 | 145 | 100 | 99 |
| amp M9 | 554 | 607 | 531 | 505 |
| amp M10 | 940 | 790 | 739 | 1098 |
| amp M11 | 356 | 167 | 167 | 546 |
| amp M12 | 906 | 1059 | 809 | 768 |
| amp M13 | 283 | 115 | 80 | 453 |
| amp M14 | 798 | 964 | 693 | 654 |
| amp M15 | 160 | 66 | 220 | 247 |
| levels M1 | 548 | 624 | 514 | 483 |
| levels M2 | 422 | 179 | 282 | 664 |
| levels M3 | 1049 | 1167 | 965 | 944 |
| levels M4 | 152 | 158 | 99 | 152 |
| levels M5 | 647 | 720 | 612 | 587 |
| levels M6 | 579 | 395 | 426 | 759 |
| levels M7 | 739 | 544 | 586 | 928 |
| levels M8 | 574 | 645 | 544 | 514 |
| levels M9 | 419 | 139 | 338 | 685 |
| levels M10 | 811 | 980 | 703 | 664 |
| levels M11 | 152 | 155 | 99 | 154 |
| levels M12 | 300 | 127 | 94 | 478 |
| levels M13 | 621 | 690 | 593 | 563 |
| levels M14 | 905 | 1060 | 810 | 767 |
| levels M15 | 163 | 71 | 226 | 249 |
| levels M16 | 667 | 721 | 653 | 623 |
| levels M17 | 525 | 464 | 229 | 599 |

## 4. Amplifier figures

The gain is the slope of the output against inn - inp at the output level vcm (`amp_dc`). Phase margin and
GBW come from the `amp_stab` testbench, which breaks the loop at the amplifier input and loads it with MiM
feedback and load capacitors for the four phase configurations in the following table.

| loop | phase | beta | load on the output |
|---|---|---:|---:|
| 1 | amp1 integrating | 0.56 | 27 pF |
| 2 | amp1 hold | 0.47 | 2 pF |
| 3 | amp2 integrating | 0.61 | 16 pF |
| 4 | amp2 hold | 0.47 | 22 pF |

GBW is the loop crossover frequency divided by beta. The results at each corner are given in the following
table, with the supply current of two amplifiers and levels from `amp_dc`.

| corner | gain (V/V) | PM loop 1 / 2 / 3 / 4 (deg) | GBW loop 1 / 2 / 3 / 4 (MHz) | supply (mA) |
|---|---:|---|---|---:|
| tt | 100.7 | 60.3 / 85.8 / 66.5 / 66.6 | 51.5 / 65.3 / 56.7 / 55.5 | 3.41 |
| ss_cold | 100.7 | 62.3 / 87.7 / 68.7 / 68.6 | 52.4 / 66.1 / 57.6 / 56.3 | 3.26 |
| ss_hot | 104.4 | 61.3 / 85.6 / 67.4 / 67.4 | 40.7 / 51.1 / 44.6 / 43.8 | 3.39 |
| ff_hot | 98.4 | 59.4 / 84.3 / 64.8 / 65.1 | 52.0 / 66.7 / 57.6 / 56.4 | 3.50 |

Over 16 mismatch samples at tt the gain lies between 96.5 and 104.7 (sigma 2.4 V/V). Loop 1 stays below the
62 degrees that the filter budgets at tt, ss_hot and ff_hot, as it did before the overdrive fix (61.6, 63.5
and 60.5 degrees then).

The impedance of the output return and of vcmi, from a small-signal current into the node, is given in the
following table. It was measured before the overdrive fix and has not been run again since. The return rises above its DC value as the regulator loop runs out of gain, and vcmi peaks
near 30 MHz where the damping branch takes over.

| corner | ret at DC (ohm) | ret at 10 MHz (ohm) | vcmi at DC (ohm) | vcmi peak (ohm) |
|---|---:|---:|---:|---:|
| tt | 5.7 | 33 | 11.5 | 229 |
| ss_cold | 7.0 | 28 | 16.8 | 199 |
| ss_hot | 12.6 | 43 | 14.6 | 223 |
| ff_hot | 5.9 | 39 | 12.6 | 239 |

## 5. Recovery from the top rail

The `escape` testbench closes both amplifiers in their integrating loops (amp1 with 29.5 pF feedback, 23.2 pF
input and 13.9 pF load, amp2 with 36.7, 23.5 and 1.7 pF) on one levels block. It starts each output at vdd with
inn 0.5 V above vcmi and prints the time from release until the later output stays within 10 mV of its final
level. With `reset = 1` each loop takes the feedback factor of its integrator in reset (0.76 and 0.90). The
results are given in the following table, before and after the overdrive fix, from the schematic.

| corner | before, normal loops (ns) | after, normal loops (ns) | after, reset loops (ns) |
|---|---:|---:|---:|
| tt | 478 | 43.8 | 36.0 |
| ss_cold | 331 | 31.5 | 28.1 |
| ss_hot | 518 | 53.6 | 45.0 |
| ff_hot | 590 | 50.0 | 42.0 |

The cause of the slow recovery before the fix and the steps of the fix are given in the design note
"Amplifier output held at the top rail after an overdrive".

## 6. Other leaves

The operating points and margins of testbus, inbranch, ce_trim and clkgen are given in the document
"Headroom of the small leaves" (doc/headroom-leaves.md).
