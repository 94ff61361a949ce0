# Switches, clock generator and switched arrays

## 1. Design

### 1.1 Switch levels

Two kinds of switch serve the two DC levels of the filter. Nodes that stay at or below about 0.55 V
(vcm, vin, V1, V2, vss and every signal-side plate) use `sw`, a plain NMOS switch. Nodes near vcmi
(summing nodes, offset and hold plates, every S-side plate) use `swb`, an NMOS switch whose gate is
bootstrapped to vdd above its node while it is on. No transmission gate is used, because at ss_cold the
two thresholds add to more than the supply.

### 1.2 sw

`sw` is a single nfet_01v8 (W = 60 um, L = 0.15 um, 12 fingers, body on vss) with a half-size dummy on
`onb` whose drain and source both sit on `b`. It is sized at ss_cold, where the on-resistance at 0.65 V is
95 ohm. A 12 pF load then settles to 0.01 % in 10.5 ns (9.2 time constants), well inside 20 ns. The
`vdd` port is not used inside the cell and is kept so that both switches share one symbol.

### 1.3 swb

While `on` is low, the boot capacitor C1 (MiM, 12 um x 12 um, about 300 fF) is charged to vdd through
M3 and M2/M10, and the gate of the main device M1 (W = 8 um, two fingers) sits at 0 V. When `on` rises,
M7 pulls the node `lift` to the bottom plate, M5 connects the top plate to the gate, and M4 lifts the
bottom plate to the node `a`. The gate then rests at `a` plus about 0.94 vdd, and M8 holds `lift` exactly
on the bottom plate so that M5 sees no more than vdd. M9 (gate on vdd) returns the gate to `on`, so while
the switch is closed its drain-source voltage is only the node level. M10 keeps the bottom plate from
being pulled down before `lift` has risen, that is before the gate has fallen.

Side `a` is the boot reference and supplies a fixed charge of about 30 fC at every cycle. It should be
tied to the stiffer of the two nodes (vcmi or a summing node rather than a floating plate). The
charge does not depend on the signal, so it shows only as a DC offset of a few millivolts at the
integrator outputs.

### 1.4 clkgen

The generator is a NOR latch in transistors. p1 starts only when clk is high and p2d has fallen, and p2
starts only when clk is low and p1d has fallen. Each late phase reaches the other NOR through two
long-channel inverters (L = 1.35 um), which set the non-overlap. The late phases come from the early ones
through two inverters of L = 1.05 um, which set their lag. Every output has a pre-driver and a final
inverter (NMOS 20 um, PMOS 40 um) sized for 20 switch inputs. A true output passes an always-on pass
gate where its complement passes an inverter, so each pair crosses together.

### 1.5 ce_trim

CE consists of fixed units plus five binary groups of 1, 2, 4, 8 and 16 units. Every unit is its own
cap_mim_m3_1 (W = L = 5.83 um) with the top plate on the S side. The fixed count follows the capacitor
synthesis of the project and is 89 units at present, so that trim code 16 gives the nominal CE of 105
units. In phase 2 the fixed units and every selected group join V2 (through `sw` on p2d) and S1 (through
`swb` on p2). In phase 1 they float, so each phase 2 delivers CE times the change of V2 since the last one.
A group that is not selected keeps its bottom plate on vcm through a static `sw`, and its top plate is
reset to vcmi in every phase 2 by a `swb` clocked from p2 and the inverted bit. Each gate signal is a
NAND of phase and bit followed by an inverter, with the complement through a pass gate. The schematic is
typed by `tools/gen_ce_trim.py`, and estimated plate and wiring loads are included as capacitors.

### 1.6 inbranch

CJ has 31 units, each its own instance, with the top plate on the right. In phase 2 the top plate is on
vcmi (`swb` on p2) and the bottom plate is on vin when in_en is high, on vcm when in_en is low, and on
vss when inject is high. inject takes priority over in_en, so vin and vss are never joined. In phase 1
the bottom plate returns to vcm (`sw` on p1d) and the top plate delivers its charge to S2 (`swb` on p1).
The schematic is typed by `tools/gen_inbranch.py`.

## 2. Ports

The ports of `sw` and `swb` are listed in the following table. Both cells have the same symbol outline.

| port | direction | meaning |
|---|---|---|
| a | inout | switched node, the boot reference in `swb` |
| b | inout | switched node, carries the dummy in `sw` |
| on | in | closes the switch while high |
| onb | in | complement of `on` |
| vdd, vss | supply | 1.62 to 1.98 V, body of every NMOS on vss |

The ports of `clkgen` are listed in the following table.

| port | direction | meaning |
|---|---|---|
| clk | in | 10 MHz, 50 % duty |
| p1, p1b | out | phase 1 (clk high) and its complement, for S-side switches |
| p1d, p1db | out | phase 1 delayed by 1 to 2 ns, for signal-side switches |
| p2, p2b | out | phase 2 (clk low) and its complement |
| p2d, p2db | out | phase 2 delayed, and its complement |
| vdd, vss | supply | |

The ports of `ce_trim` are listed in the following table.

| port | direction | meaning |
|---|---|---|
| v2 | inout | output of the Ki integrator |
| s1 | inout | Nagaraj summing node |
| trim0 to trim4 | in | trim code, static, trim4 is the most significant bit |
| p2, p2b, p2d, p2db | in | phase 2 and its delayed copy |
| vcm, vcmi | inout | hold levels of unused groups |
| vdd, vss | supply | |

The ports of `inbranch` are listed in the following table.

| port | direction | meaning |
|---|---|---|
| vin | inout | filter input |
| vcm, vcmi | inout | signal and summing-node references |
| s2 | inout | Ki summing node |
| in_en | in | vin is sampled while high |
| inject | in | vss is sampled while high, over in_en |
| p1 to p2db | in | the eight clock phases |
| vdd, vss | supply | |

## 3. Results

### 3.1 On-resistance

The on-resistance was taken by the `sw_ron` testbench in the middle of phase 1, with each switch between
two ideal sources 5 mV apart and its gate driven by `clkgen` under a load of 20 switches per phase pair.
The values are in ohm.

| switch | node (V) | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|---:|
| sw | 0.00 | 15.0 | 14.9 | 20.1 | 17.7 |
| sw | 0.25 | 17.6 | 19.6 | 25.8 | 19.5 |
| sw | 0.45 | 21.9 | 29.8 | 36.9 | 22.1 |
| sw | 0.65 | 32.5 | 95.4 | 83.6 | 27.2 |
| swb | 0.90 | 130.3 | 138.0 | 185.6 | 126.1 |
| swb | 0.93 | 130.7 | 138.7 | 186.4 | 126.3 |
| swb | 0.95 | 130.9 | 139.1 | 186.9 | 126.5 |
| swb | 0.99 | 131.4 | 139.9 | 187.9 | 126.8 |

### 3.2 Bootstrapped switch

The other `sw_ron` figures are given in the following table. The held voltage is the largest
terminal-to-terminal voltage of any device of `swb` in either steady state (the gate-to-body voltage of
M1 excluded), and the peak voltage includes the clock edges.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|
| gate-source voltage of M1 while on (V) | 1.696 | 1.536 | 1.533 | 1.849 |
| gate above the node plus 0.9 vdd, from p1 at half supply (ns) | 0.25 | 0.37 | 0.34 | 0.20 |
| charge drawn from the node per cycle (fC) | 33.1 | 29.3 | 31.3 | 37.3 |
| off-state current at 0.93 V (pA) | 0.9 | 0.9 | 4.6 | 4.6 |
| off-state current of `sw` at 0.65 V (pA) | 2.0 | 2.0 | 24.1 | 24.1 |
| held voltage, largest (V) | 1.800 | 1.620 | 1.620 | 1.980 |
| peak voltage, largest (V) | 1.870 | 1.780 | 1.757 | 2.047 |

### 3.3 Clock generator

The `clkgen` testbench drives clk at 10 MHz with 1 ns edges through 50 ohm and loads every phase pair
with 20 switches (`swb` on p1 and p2, `sw` on p1d and p2d). Times are taken at half supply, and the edge
time is the slowest 10 to 90 % edge of p1, p1d, p2d and p1db.

| figure (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---:|---:|---:|---:|
| period | 100.0 | 100.0 | 100.0 | 100.0 |
| non-overlap, late phase falling to next phase rising | 2.05 | 2.98 | 2.92 | 1.66 |
| dead time at 10 % of the supply | 1.88 | 2.78 | 2.70 | 1.48 |
| p1d falling after p1 | 1.28 | 1.76 | 1.82 | 1.06 |
| p2d falling after p2 | 1.28 | 1.76 | 1.82 | 1.06 |
| p1d rising after p1 | 1.07 | 1.45 | 1.55 | 0.90 |
| width of p1 | 46.7 | 45.3 | 45.2 | 47.3 |
| width of p2 | 46.7 | 45.2 | 45.3 | 47.3 |
| slowest edge | 0.40 | 0.52 | 0.48 | 0.36 |

### 3.4 Switched arrays

Both arrays were checked with a short transient driven by `clkgen`, with the summing node held by an
ideal source at 0.93 V and the charge integrated over whole cycles. For ce_trim, V2 moved by 0.2 V in
every phase 1, and the capacitance was referred to one unit measured in the same run. The results at
tt are given in the following table.

| block | case | units expected | units measured |
|---|---|---:|---:|
| ce_trim | code 0 | 89 | 89.03 |
| ce_trim | code 1 | 90 | 90.03 |
| ce_trim | code 2 | 91 | 91.01 |
| ce_trim | code 4 | 93 | 93.00 |
| ce_trim | code 8 | 97 | 97.00 |
| ce_trim | code 16 | 105 | 105.00 |
| ce_trim | code 31 | 120 | 119.93 |
| inbranch | vin against vcm | 31 | 31.05 |
| inbranch | vss against vcm | 31 | 30.96 |
| inbranch | vss with in_en also high | 31 | 30.96 |

At ss_cold ce_trim gave 88.97, 105.00 and 120.2 units for codes 0, 16 and 31, and the input branch
gave 31.14 and 31.01 units. Each `swb` that closes onto the summing node adds about 30 fC per cycle that
does not depend on the code or the signal.

## 4. Limits

The steady-state voltages inside `swb` stay within vdd at every corner, and the edges exceed it briefly.
When `on` falls, M9 starts to conduct only after `on` has dropped by a threshold, so its drain-source
voltage reaches the node level plus a threshold. At ss_cold this is 1.78 V for about 50 ps, above the
1.62 V supply but below the 1.8 V rating of the device. At the rising edge of `on` at ff_hot, `lift` is
coupled about 50 mV above vdd and the small node between M2 and M10 about 20 mV below vss, so the
gate-source voltage of M10 reaches 2.05 V for about 70 ps. The other edge excursions at ff_hot come from
a 10 mV undershoot of the clock line itself.

The top plate and gate of `swb` rise to the node level plus vdd (2.9 V at ff_hot). The n-well of M3 and
M5 is tied to the top plate, so that well is reverse biased by that voltage to the substrate, and the
gate of M1 sits that far above its body while the channel shields the oxide.
