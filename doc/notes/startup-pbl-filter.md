# Start-up slowed by the filtered bleed gate line

**Cause.** The start-up testbench (benches/startup.sp, 1 us supply ramp) now reads 8.5 to 11.3 us at each
of the seven corners run (tt, ss_cold and the five crossings), where doc/regulators.md gives 3.8 to 4.3
us, against a limit of 5 us. The regulator figures in that document were taken before the amplifier
gained its filtered bleed gate line `pbl` (doc/notes on the rail escape). C2 returns `pbl` to vdd, and so
does the gate capacitance of the bleeds M7, M10, M14 and M16, so the supply ramp carries `pbl` up with
vdd and the line then discharges through R2 into `pbias`. At the operating point of ff_low_hot, R2 (about
100 kohm) sees C2 (10 pF) plus 9.3 pF of M10 gate and 3.2 pF of M7 gate, about 24 pF, so the line settles
with a time constant of about 2.4 us. The current that both amplifiers return through R2 lifts `pbias`
while it flows. `pbias`, retbias, vcmi and both ret nodes therefore share a tail of about 2.5 us (fitted
at ff_low_hot), and `pbias` sits at only 0.23 to 0.43 V at 1.62 V, so its 1 % band is 2.3 to 4.3 mV wide.
The ret nodes, which follow `pbias` through retbias, enter their bands last, 8.5 to 11.3 us after the
ramp starts.

The settling times are given in the following table, all on the schematic. The crossings come from `make
crossings` and the two CI corners from `signoff sim signoff/tresq.toml startup --corner X --samples 0`.

| corner | settle_us | final pbias (V) | last level |
|---|---:|---:|---|
| tt | 9.99 | 0.520 | ret1, ret2 |
| ss_cold | 11.06 | 0.257 | ret1, ret2 |
| ff_low_hot | 10.24 | 0.427 | ret1, ret2 |
| sf_cold | 10.74 | 0.230 | ret1, ret2 |
| fs_cold | 9.84 | 0.307 | ret1, ret2 |
| ss_passive_low | 8.47 | 0.256 | ret1, ret2 |
| ff_passive_high | 11.28 | 0.779 | ret1, ret2 |

The two passive corners bracket the others, 8.47 us with res and cap low and 11.28 us with both high, as
expected of a tail set by a poly resistor and MiM capacitance.

A copy of the ss_cold deck with R2 cut to a tenth (L = 15 um) settled in 5.11 us, with `pbias` and
retbias last, so the line filter accounts for about 6 of the 11 us. That copy was a diagnosis only and is
not a fix, because R2 is what keeps the M10 kick off `pbias` during an escape from the rail.

**Open.** The start-up row (startup_settle, 5 us) is missed at every corner run so far. Two mends are
possible and neither has been tried: a start-up path that ties `pbl` to `pbias` while the supply ramps
and releases it afterwards, or a smaller R2 C2 product. Either must be checked again with the escape
testbench, whose recovery depends on the same line.

**Fix taken.** R2 is now about 20 kohm (L = 30 um) and C2 1.8 pF (30 um square), which puts the pbl
line's time constant near 0.3 us and takes the 20 pF of the two C2s off pbias. Start-up then settled
in 3.59 us at tt, 3.83 us at ss_cold, 3.85 us at ss_hot and 3.32 us at ff_hot, and the escape bench
recovered in 43.1, 33.8, 67.8 and 46.6 ns at the same corners, with amp_dc at tt at 100.74 V/V
(`signoff sim signoff/tresq.toml startup|escape|amp_dc --corner X --samples 0`, schematic).
