# Crossing corners

## 1. Corners

The CI corners pair slow devices with a low supply and high passives, and fast devices with a high supply
and low passives. The crossings take the other combinations that the ranges of 1.62 to 1.98 V and -40 to
85 C allow, as listed in the following table. Passives stay typical where no res or cap is given.

| corner | process | vdd (V) | temp (C) | res, cap |
|---|---|---:|---:|---|
| ff_low_hot | ff | 1.62 | 85 | typical |
| sf_cold | sf | 1.62 | -40 | typical |
| fs_cold | fs | 1.62 | -40 | typical |
| ss_passive_low | ss | 1.62 | -40 | low |
| ff_passive_high | ff | 1.98 | 85 | high |

ss with low passives is run cold. In the CI runs ss_cold gave the longest start-up, the least margin of
the output-return regulator and the highest `sw` on-resistance at 0.65 V, against ss_hot
(doc/regulators.md and doc/switches.md). Only the `swb` on-resistance was higher hot (188 against 140
ohm), and it has no limit of its own. Low res and cap act in the same direction at either temperature, so
the cold end keeps the slow devices at their worst. The same corner at 85 C was not run.

## 2. Testbenches and rows

The crossings are declared in flow/crossings/crossings.toml, a configuration of kind models that has its
own five corners and the same [library] and [spice] entries as signoff/tresq.toml. It lies outside
signoff/, so CI's `signoff run` of signoff/*.toml never reads it. The amplifier, escape, regulator and
start-up benches are declared exactly as in signoff/tresq.toml, and sw_ron and clkgen are plain decks. The
configuration holds its own rows, so signoff judges every figure at each corner.

The results were made by the following commands, from the root of the project.

```
make netlist rtl
make crossings
```

`make crossings` runs `signoff sim flow/crossings/crossings.toml amp_dc escape regulators startup sw_ron
clkgen --corner CORNER --samples 0 -j 1` for one corner after another, so only one ngspice runs at a time.
Each corner's runs and its row table are kept in build/crossings/CORNER/, and
`flow/crossings/summary.py` lines the five tables up in build/crossings/summary.md. The target fails when
a corner leaves no table or a row has no figure, and lists a missed row without failing.

The rows are listed in the following table. Rows marked printed gate nothing.

| row | figure | limit | source of the limit |
|---|---|---|---|
| amp_gain | amp_dc.gain | 92 to 108 V/V | the specification's amplifier DC gain |
| escape_recovery | escape.recovery_ns | 100 ns or less | project row in signoff/tresq.toml |
| regulator_pm_vcmi | regulators.pm_vcmi_deg | 45 deg or more | project row in signoff/tresq.toml |
| regulator_pm_ret | regulators.pm_ret_deg | 45 deg or more | project row in signoff/tresq.toml |
| startup_settle | startup.settle_us | 5 us or less | project row in signoff/tresq.toml |
| sw_ron_0p00 to sw_ron_0p65 | sw_ron.ron_sw_* | 181 ohm or less | 12 pF settled to 0.01 % in 20 ns (doc/switches.md, section 1.2) |
| swb_held | sw_ron.swb_held_v | 1.99 V or less, and vdd | no device held above vdd (doc/switches.md, section 4) |
| clk_nonoverlap, clk_dead | clkgen.nonoverlap_ns, dead_ns | more than 0 | non-overlapping phases |
| clk_p1d_delay, clk_p2d_delay | clkgen.p1d_delay_ns, p2d_delay_ns | 1 to 2 ns | late phases (doc/switches.md, section 2) |
| clk_p1_width, clk_p2_width | clkgen.p1_width_ns, p2_width_ns | 45 ns or more | settling window (TRESQ architecture, section 6) |
| amp_idd, swb_ron_*, swb_vgs_on, swb_peak, clk_p1d_rise_delay, clk_edge, clk_period | | printed | |

A row takes one bound for every corner, so swb_held is bound at the top of the supply range. Its figure
is compared with each corner's own vdd in section 3.

## 3. Results

All figures below come from the one `make crossings` run on the schematic (transistors with estimated
wire loads). No block is drawn, so no figure is extracted. The judged figures are given in the following
table.

| row | ff_low_hot | sf_cold | fs_cold | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| amp_gain (V/V) | 102.26 met | 96.34 met | no figure | 96.56 met | 97.84 met |
| escape_recovery (ns) | 38.70 met | 28.15 met | 28.21 met | 26.42 met | 41.22 met |
| regulator_pm_vcmi (deg) | 66.71 met | 66.12 met | 63.29 met | 65.11 met | 66.41 met |
| regulator_pm_ret (deg) | 68.11 met | 61.22 met | 65.89 met | 61.05 met | 68.41 met |
| startup_settle (us) | 10.24 missed | 10.74 missed | 9.84 missed | 8.47 missed | 11.28 missed |
| sw_ron_0p00 (ohm) | 19.75 met | 12.57 met | 13.40 met | 14.93 met | 17.67 met |
| sw_ron_0p25 (ohm) | 24.58 met | 15.67 met | 17.24 met | 19.57 met | 19.45 met |
| sw_ron_0p45 (ohm) | 33.64 met | 22.08 met | 26.29 met | 29.83 met | 22.09 met |
| sw_ron_0p65 (ohm) | 64.69 met | 49.94 met | 89.08 met | 95.38 met | 27.24 met |
| swb_held (V), vdd | 1.620, 1.62 met | 1.620, 1.62 met | 1.620, 1.62 met | 1.620, 1.62 met | 1.980, 1.98 met |
| clk_nonoverlap (ns) | 2.40 met | 2.94 met | 2.43 met | 2.98 met | 1.66 met |
| clk_dead (ns) | 2.18 met | 2.75 met | 2.26 met | 2.78 met | 1.48 met |
| clk_p1d_delay (ns) | 1.49 met | 1.72 met | 1.47 met | 1.76 met | 1.06 met |
| clk_p2d_delay (ns) | 1.49 met | 1.73 met | 1.47 met | 1.76 met | 1.06 met |
| clk_p1_width (ns) | 46.07 met | 45.47 met | 46.09 met | 45.33 met | 47.27 met |
| clk_p2_width (ns) | 46.16 met | 45.20 met | 46.11 met | 45.20 met | 47.28 met |

The printed figures of the same run are given in the following table.

| figure | ff_low_hot | sf_cold | fs_cold | ss_passive_low | ff_passive_high |
|---|---:|---:|---:|---:|---:|
| amp_idd, levels and two amplifiers (mA) | 3.38 | 3.22 | no figure | 3.27 | 3.48 |
| swb on-resistance at 0.90 V (ohm) | 150.4 | 119.7 | 133.1 | 141.3 | 124.9 |
| swb on-resistance at 0.99 V (ohm) | 151.6 | 121.0 | 134.9 | 143.3 | 125.5 |
| swb gate-source voltage while on (V) | 1.521 | 1.528 | 1.522 | 1.513 | 1.876 |
| swb peak voltage, edges included (V) | 1.678 | 1.717 | 1.788 | 1.757 | 2.047 |
| p1d rising after p1 (ns) | 1.25 | 1.37 | 1.23 | 1.45 | 0.90 |
| slowest clock edge (ns) | 0.40 | 0.55 | 0.41 | 0.52 | 0.36 |
| clock period (ns) | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |

## 4. Misses

### 4.1 Start-up settling, every crossing

The start-up testbench misses its 5 us at all five crossings, with 8.47 to 11.28 us, and ret1 and ret2
settle last everywhere. The cause is in the amplifier and not in the crossings. Runs of the same bench at
tt and ss_cold with signoff/tresq.toml gave 9.99 and 11.06 us, whereas doc/regulators.md gives 3.8 to 4.3
us from before the amplifier's filtered bleed gate line `pbl` was added. The supply ramp carries `pbl` up
with vdd through C2, and the line then returns through R2 (about 100 kohm, with some 24 pF on the line)
into `pbias` with a time constant of about 2.4 us. That current lifts `pbias`, and retbias, vcmi and both
ret nodes follow it. The passive corners bracket the range (8.47 us with res and cap low, 11.28 us with
both high), as a poly-resistor and MiM time constant would. The analysis and the trial with R2 cut to a
tenth are in doc/notes/startup-pbl-filter.md. The block to mend is `amp` (its `pbl` filter), and the
startup_settle row of signoff/tresq.toml will fail in CI until it is mended.

### 4.2 Amplifier gain at fs_cold, no figure

amp_dc printed no gain at fs_cold, so the target exits non-zero. Under signoff's sky130 start-up file the
operating points of the first and last sweep points fail to converge and fall back to a transient
operating point that leaves the bench servos at their limit, and the slope divides by zero. The middle
point converged with the amplifier at its balance. A copy of the same deck run by plain ngspice without
the hsa compatibility mode converged and gave 97.86 V/V, which is not a row figure. The amplifier is
therefore likely to meet its gain there, and the bench's sweep must converge before the row can be judged
(doc/notes/amp-dc-convergence.md).

## 5. Margins inside the limits

Both phases stay 45.20 ns wide at sf_cold and ss_passive_low, 0.20 ns above the settling window. The
falling lag of the late phases is 1.06 ns at ff_passive_high, 0.06 ns above its lower bound, and the rising
lag is 0.90 ns there, as at ff_hot in doc/switches.md. The largest `sw` on-resistance is 95.4 ohm at
0.65 V (ss_passive_low), the same as at ss_cold, because the switch has no passives. The swb devices hold
exactly vdd in both steady states at every crossing, and the clock edges lift the peak to 0.06 to 0.17 V
above the supply, as described for the CI corners in doc/switches.md, section 4.

## 6. Not run

Only each block's shortest bench ran at the crossings. amp_loop, amp_stab, release, ringdown, trim and
the tone were not run there, and no mismatch sample was drawn. ss with low passives at 85 C was not run.
Every figure is from the schematic.
