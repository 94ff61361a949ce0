# Escape recovery slowed by pbias through the vcmi error amplifier

**Cause.** escape_recovery read 43.08 ns at tt with the levels before M18 and M19, and 158.6 ns once
they and the 80 uA error amplifier were in. When both amplifiers leave the rail they pull pbias down by
about 19 mV, and pbias takes more than 1 us to return. M10, the error amplifier's load, ran from pbias,
so it passed about 12 uA more into M9. M11 sinks a fixed current from nbias, so M9 took that current
from the replica M8, whose Vgs fell. vcmi sagged by 5 to 13 mV within about 100 ns and was back within
1 mV only after about 200 ns at tt, and the amplifier outputs followed it out of the recovery band. The loop itself was not at fault,
because the sag is a shift of its set point. vcgbias, also fed from pbias, cancelled only the part of
the shift that lands on vshift.

**Tried.** A larger C5 holds pbias, but start-up pays for it. On a variant of the levels that was not
taken, 45 pF brought escape_recovery at tt to 41.0 ns and startup_settle to 6.35 us, and 6.94 us at
ss_hot (schematic, runs try_escape_c5_45 and try_startup_c5_CORNER).

**Fix.** M6 and M10 now take their gate from pbias_local, a copy of the pbias diode (M20 and M21, both
W 20 L 2 as M2 and M3, 20 uA) that no amplifier loads. A rail escape therefore no longer reaches M8's
current. C8 (20 pF MiM) on pbias_local keeps that node as stiff as pbias was at the vcmi crossover. A
first version with M20 and M21 at W 10 and 10 uA gave 0.8 degrees less vcmi margin at ss_cold, because
the narrower devices moved the DC loop gain from 672 to 711, and 5 pF on pbias_local cost 0.1 degrees at
ff_hot. The change adds 20 uA from vdd and 0.01 mm2 of MiM.

**Result.** The following table compares main's levels (runs build/signoff/ref_escape_CORNER) with the
fixed ones (fix_escape_CORNER, and fix_escape_reset_CORNER with `--at reset=1`), all from
`signoff sim signoff/tresq.toml escape --corner CORNER --samples 0` on the schematic. The vcmi sag is
the largest drop of vcmi in the normal-loop record.

| corner | escape_recovery before (ns) | vcmi sag before (mV) | escape_recovery (ns) | in reset (ns) | vcmi sag (mV) |
|---|---:|---:|---:|---:|---:|
| tt | 158.59 | 9.3 | 34.56 | 31.86 | 0.6 |
| ss_cold | 134.48 | 5.2 | 30.70 | 26.65 | 1.1 |
| ss_hot | 202.74 | 9.5 | 50.57 | 42.79 | 0.5 |
| ff_hot | 204.82 | 13.0 | 40.18 | 34.97 | 0.6 |

vcmi keeps its DC level to within 0.1 mV at tt, ss_cold and ff_hot (vcmi_kick rest level), and the
vcmi loop's margin, crossover and DC gain stay within 0.05 degrees, 0.01 MHz and 0.1 % of main's levels
at every corner (runs ref_regulators_CORNER against fix_regulators_CORNER). The kick figures are
unchanged and start-up still settles within 3.94 us (Regulator loops and start-up, section 3).
