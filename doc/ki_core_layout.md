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

The following results come from `signoff run signoff/ki_core.toml` at commit 4eae246 (clean-clone CI), which ended in
SIGNOFF PASS. The phase margins are simulated on the extracted netlist.

| check | result |
|---|---|
| size | 710.7 um x 287.0 um, 0.204 mm2 |
| DRC | no violation (kit's KLayout deck and Magic's full rules) |
| LVS | 1127 devices and 24 ports match |
| extraction | 15.35 pF of wiring capacitance, 12 s |
| planted fault | one CB unit wired to CC, caught by LVS |

The phase margin of amplifier 2 (row ki_pm, 55 degrees or more) is given in the following table for each
held configuration, with the crossover frequency in parentheses, from the extracted netlist in the
clean-clone CI run of 2026-12-24 at commit 4eae246 (KLU, with the deck's rshunt).

| corner | phase 1 | phase 2 | phase 1, reset | phase 2, reset | least |
|---|---|---|---|---|---|
| tt | 68.33 (23.52 MHz) | 67.03 (33.12 MHz) | 68.66 (32.50 MHz) | 63.21 (38.79 MHz) | 63.21 |
| ss_cold | 71.35 (24.05 MHz) | 69.39 (33.99 MHz) | 71.87 (34.12 MHz) | 65.22 (39.55 MHz) | 65.22 |
| ss_hot | 68.71 (17.98 MHz) | 67.42 (25.52 MHz) | 69.90 (25.37 MHz) | 63.63 (29.37 MHz) | 63.63 |
| ff_hot | 66.85 (23.52 MHz) | 64.84 (33.48 MHz) | 66.47 (32.00 MHz) | 61.39 (39.11 MHz) | 61.39 |

Each unit carries about 3.9 fF between its plates in the extraction beyond the kit's model (4.0 fF on
CB, 4.1 fF on Ch2, 3.9 fF on CA and 3.7 fF on CC), so each large capacitor grows by 5.2 to 5.7 % and
their ratios move by up to 0.5 %. Cs2 carries 16 fF a unit, because n2 and s2 run side
by side in the channel.

![Drawn layout of ki_core](ki_core_layout.png)

Figure 1 shows the drawn layout of that run, made by layout/ki_core_png.py from the GDS: the unit array
above, the switch row and the channel below it, and amplifier 2 at the bottom.

## 4. Loop-gain bench

The ki_loop bench (benches/ki_loop.sp, typed by tools/gen_ki_loop.py) simulates the core alone. Bench
sources drive the phases with 1 ns edges and gate them for reset, and the Nagaraj integrator, the input
branch and the next section's input branch load the core as in the filter. For each configuration the
phases run 20 reset and 10 normal periods and then hold one phase. Every net without a DC path is then
kept at its clocked level through 1 Mohm (boosted nodes) or 100 kohm (plates), connected only for the
.op and .ac, and a run in which leakage moved a floating net too far is refused; each amplifier input is servoed through a 1 GH choke so its
output sits at vcm, and .ac breaks amplifier 2's loop at its output port by Middlebrook's double
injection. The post prints the least margin over the four configurations as ki_loop.pm_deg.
