# Ki core layout

## 1. Design

The Ki core holds amplifier 2, the nine Ki switches and the unit arrays of CB, CC, CA, Cs2 and Ch2. It is
drawn by one Magic script (layout/ki_core.tcl) that reads the core's netlist and those of its leaves,
places every transistor, resistor and MiM capacitor from the kit's device generators, and wires them in
straight segments. Horizontal wires are metal3 and vertical wires metal4 throughout, so wires of
different nets cross freely.

The devices sit in two rows that face one routing channel. Row A, below the channel, holds amplifier 2
and row B, above it, holds the switches. Each terminal leaves its device on metal2 and rises on metal4
to its net's track in the channel. The drop columns lie on a 1.4 um grid, and row B's grid is offset by
half a pitch, so a drop from one row never meets a drop from the other. The nets are ordered across the
channel in the following groups, with a supply between each pair of groups as a shield:

1. the summing-side nets n2, s2, d2, at, h2 and cct, next to the amplifier row,
2. vss,
3. the signal nets (v1, v2, ab, ccb, vcm, vcmi, vcma, bias lines and the amplifier's inner nets),
4. vdd,
5. the clocks and the switches' boosted nets, next to the switch row.

The amplifier's NMOS devices whose body is their own source (the input pair and the diode devices on x2
and on the output) each sit in a deep n-well, ringed by n-well tied to vdd. Every port is labelled on its
metal3 track in the top cell, and so are n2, d2, h2, at, ab and the gate of each bootstrapped switch,
which the loop-gain benches keep and probe.

## 2. Unit array

The array stands above row B, and its trunks run down its left side on metal4 to the channel. It has
17 rows of 77 slots, including a ring of dummy units. Every slot is a 5.83 um MiM unit, each its own
instance. The units of each capacitor are listed in the following table.

| capacitor | top plate | bottom plate | units |
|---|---|---|---|
| CB | d2 | v2 | 516 |
| Ch2 | h2 | v2 | 168 |
| CA | at | ab | 169 |
| CC | cct | ccb | 151 |
| Cs2 | n2 | s2 | 31 |
| dummy | vss | vss | 274 |

Slots are paired through the centre of the array, nearest pairs first, and each pair goes to the
capacitor furthest behind its share, so every capacitor has its centroid at the centre. The odd units
of CA, CC and Cs2 take the centre slot and the nearest pair. Unused slots and the ring are dummies with
both plates on vss, which LVS drops as shorted devices.

Unit rows face each other in pairs across a shared channel, and the upper row of each pair is mirrored
left to right so that its metal4 stubs fall between those of the lower row. Each channel has one metal3
track for each net of its pair, ordered as in section 1, with a vss track on each side, and each track
ends at its last unit. Without the vss tracks the plates of different capacitors were coupled by 0.4 to
0.6 pF along the channels (note on the array's track coupling). Tracks and the metal3 plates of rows
placed back to back keep 1.34 um from every MiM top plate (capm.11).

## 3. Verification

The following results come from `signoff run signoff/ki_core.toml` in the clean-clone CI at commit
7b39261 (2026-12-27), which ended in SIGNOFF PASS. The phase margins are simulated on the extracted
netlist.

| check | result |
|---|---|
| size | 710.7 um x 351.8 um, 0.250 mm2 |
| DRC | no violation (kit's KLayout deck and Magic's full rules) |
| LVS | 1127 devices and 24 ports match |
| extraction | 20.19 pF of wiring capacitance |
| planted fault | one CB unit wired to CC, caught by LVS |

The phase margin of amplifier 2 (row ki_pm, 55 degrees or more) is given in the following table for each
held configuration, with the crossover frequency in parentheses, from the same run (KLU, with the deck's
rshunt).

| corner | phase 1 | phase 2 | phase 1, reset | phase 2, reset | least |
|---|---|---|---|---|---|
| tt | 65.71 (20.34 MHz) | 63.59 (30.34 MHz) | 65.47 (27.65 MHz) | 61.84 (35.37 MHz) | 61.84 |
| ss_cold | 67.36 (21.03 MHz) | 66.02 (31.45 MHz) | 67.52 (29.22 MHz) | 63.48 (36.50 MHz) | 63.48 |
| ss_hot | 65.00 (15.80 MHz) | 64.09 (23.64 MHz) | 65.77 (21.80 MHz) | 61.99 (27.14 MHz) | 61.99 |
| ff_hot | 65.00 (20.00 MHz) | 61.28 (30.32 MHz) | 64.11 (26.80 MHz) | 60.25 (35.22 MHz) | 60.25 |

The vss tracks beside the plate tracks added 4.8 pF of wiring capacitance. The crossover in phase 1 fell by
12 to 14 % against the unshielded array (23.52 MHz at tt and 17.98 MHz at ss_hot in the CI at
4eae246), because the summing-side plates now carry 0.8 to 1.4 pF to vss.

Each unit carries 3.8 to 4.2 fF between its plates in the extraction beyond the kit's model (4.1 fF on
CB, 4.2 fF on Ch2, 3.8 fF on CA and CC, 5.0 fF on Cs2), so each capacitor grows by 5.2 to 7 %. Every
array of the schematic carries 4.0 fF a unit for it (tools/gen_arrays.py).

![Drawn layout of ki_core](ki_core_layout.png)

Figure 1 shows the drawn layout of that run, made by layout/ki_core_png.py from the GDS: the unit array
above, the switch row and the channel below it, and amplifier 2 at the bottom.

## 4. Loop-gain bench

The ki_loop bench (benches/ki_loop.sp, typed by tools/gen_ki_loop.py) simulates the core alone. Bench
sources drive the phases with 1 ns edges and gate them for reset, and the Nagaraj integrator, the input
branch and the next section's input branch load the core as in the filter. For each configuration the
phases run 12 reset and 6 normal periods and then hold one phase. Every net without a DC path is then
kept at its clocked level through 1 Mohm (boosted nodes) or 100 kohm (plates), connected only for the
.op and .ac, and a run in which leakage moved a floating net too far is refused; each amplifier input is servoed through a 1 GH choke so its
output sits at vcm, and .ac breaks amplifier 2's loop at its output port by Middlebrook's double
injection. The post prints the least margin over the four configurations as ki_loop.pm_deg.
