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

All figures below come from one `make crossings` run on the schematic (2026-12-24, after the vcmi
levels with the 1 nF gate bank and the pbias_local copy were built). The Ki core is drawn, but the
crossing benches hold no Ki core, so no figure is extracted. The target exited non-zero at fs_cold and
ff_passive_high, where amp_gain missed through a fault of the amp_dc deck (section 4.1). The summary it
wrote (build/crossings/summary.md) is copied below, with amp_gain taken again by the mended deck.

| row | limit | unit | ff_low_hot | sf_cold | fs_cold | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| amp_gain | at least 92, at most 108 | V/V | 101.36 met | 96.279 met | 100.52 met | 101.08 met | 97.760 met |
| amp_idd | no limit | mA | 3.6214 | 3.4689 | 3.5245 | 3.5183 | 3.7301 |
| escape_recovery | at most 100 | ns | 43.53 met | 29.73 met | 28.57 met | 27.68 met | 52.66 met |
| regulator_pm_vcmi | at least 45 | deg | 51.52 met | 76.63 met | 56.44 met | 77 met | 52.44 met |
| regulator_pm_ret | at least 45 | deg | 68.05 met | 60.72 met | 65.78 met | 60.72 met | 68.37 met |
| startup_settle | at most 5 | us | 3.698 met | 3.736 met | 3.607 met | 3.436 met | 3.884 met |
| sw_ron_0p00 | at most 181 | ohm | 19.747 met | 12.57 met | 13.404 met | 14.927 met | 17.672 met |
| sw_ron_0p25 | at most 181 | ohm | 24.577 met | 15.667 met | 17.237 met | 19.571 met | 19.451 met |
| sw_ron_0p45 | at most 181 | ohm | 33.643 met | 22.078 met | 26.286 met | 29.826 met | 22.087 met |
| sw_ron_0p65 | at most 181 | ohm | 64.685 met | 49.939 met | 89.078 met | 95.378 met | 27.241 met |
| swb_ron_0p90 | no limit | ohm | 150.43 | 119.69 | 133.09 | 141.28 | 124.91 |
| swb_ron_0p93 | no limit | ohm | 150.85 | 120.13 | 133.68 | 141.97 | 125.11 |
| swb_ron_0p99 | no limit | ohm | 151.67 | 120.99 | 134.86 | 143.36 | 125.5 |
| swb_vgs_on | no limit | V | 1.5203 | 1.528 | 1.5218 | 1.5129 | 1.8761 |
| swb_held | at most 1.99 | V | 1.62 met | 1.62 met | 1.62 met | 1.62 met | 1.98 met |
| swb_peak | no limit | V | 1.6803 | 1.7143 | 1.7688 | 1.7589 | 2.0396 |
| clk_nonoverlap | at least 0 | ns | 2.3957 met | 2.9383 met | 2.4319 met | 2.9771 met | 1.6658 met |
| clk_dead | at least 0 | ns | 2.1832 met | 2.7532 met | 2.2586 met | 2.7756 met | 1.4755 met |
| clk_p1d_delay | at least 1, at most 2 | ns | 1.4882 met | 1.7205 met | 1.4678 met | 1.7555 met | 1.0586 met |
| clk_p2d_delay | at least 1, at most 2 | ns | 1.4895 met | 1.7237 met | 1.4679 met | 1.7586 met | 1.0582 met |
| clk_p1d_rise_delay | no limit | ns | 1.2476 | 1.3751 | 1.2314 | 1.4507 | 0.9017 |
| clk_p1_width | at least 45 | ns | 46.073 met | 45.474 met | 46.085 met | 45.329 met | 47.267 met |
| clk_p2_width | at least 45 | ns | 46.157 met | 45.203 met | 46.114 met | 45.203 met | 47.285 met |
| clk_edge | no limit | ns | 0.4034 | 0.545 | 0.4053 | 0.5159 | 0.3582 |
| clk_period | no limit | ns | 100 | 100 | 100 | 100 | 100 |

## 4. Misses

### 4.1 Amplifier gain at fs_cold and ff_passive_high

The `make crossings` run gave 109.63 V/V at fs_cold and 113.98 V/V at ff_passive_high, over the 108 V/V
limit. The amp_dc deck then read the gain from a DC sweep whose step at inn was far smaller than the
solver's tolerance (note on amp_dc and the solver's tolerance). With the deck that reads the gain by an
.ac at its operating point, `signoff sim flow/crossings/crossings.toml amp_dc --corner CORNER --samples 0
-j 1` gave 101.36, 96.279, 100.52, 101.08 and 97.760 V/V at ff_low_hot, sf_cold, fs_cold,
ss_passive_low and ff_passive_high (schematic), so the row is met at every crossing. These five
figures stand in the table above in place of the earlier ones; amp_idd and every other row are from
the `make crossings` run. The start-up miss of an earlier crossing run is gone: the start-up settles
within 3.44 to 3.88 us.

### 4.2 Margins inside the limits

The vcmi loop keeps 51.5 and 52.4 degrees at ff_low_hot and ff_passive_high, above its 45-degree row
and above the 45.3 degrees of ff_hot. Both phases stay 45.20 ns wide at sf_cold and ss_passive_low,
0.20 ns above the settling window. The falling lag of the late phases is 1.06 ns at ff_passive_high,
0.06 ns above its lower bound.

## 5. Not run

Only each block's shortest bench ran at the crossings. amp_loop, amp_stab, release, ringdown, trim and
the tone were not run there, and no mismatch sample was drawn. ss with low passives at 85 C was not run.
Every figure is from the schematic.
