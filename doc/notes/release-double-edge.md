# Release bench: inject at ss_cold from a short reset

In the sign-off run on a clean clone (schematic) the low-rail release run at ss_cold saw inject
rise at 3.61 us, and the bench refused it. Its reset began at 508 ns as in every other run, but
rst_int fell at 3.408 us, 29 periods later, where the RTL holds it for 32. The early count left
TEST still high at the settle count, and the sequencer injected. An earlier run at ss_cold, with CJ
at 32 units, released after 31 periods and met both rows, so that run had counted an extra edge as
well, one that happened not to lead to an inject.

**Cause.** The sequencer counted p1 rises that passed through the unknown band of its input bridge
twice, as described in the note on the sequencer counting one p1 edge twice in d_cosim.

**Fix.** The sequencer runs inside the bench-only wrapper seq_cosim, which passes every p1 rise as
one edge. The release post reads rst_int from the record and refuses a run whose reset is not one
pulse of exactly 32 periods, so a repeat of the fault cannot give a figure.

The following table gives the release bench with the wrapper (`signoff sim signoff/tresq.toml
release --corner CORNER --samples 0`, schematic). Every run's log lists the rises through x that
the wrapper passed as one edge, and each would have been a second count without it.

| corner | rail | reset (periods) | rises through x | release (mV) | vcm move (mV) | analysis time (s) |
|---|---|---|---|---|---|---|
| ss_cold | low | 31.997 | 4 | 17.66 | 0.176 | 263.4 |
| ss_cold | high | 31.999 | 12 | 22.16 | 3.144 | 326.8 |
| tt | low | 32.000 | 0 | 22.37 | 2.080 | 227.4 |
| tt | high | 31.997 | 0 | 22.34 | 3.121 | 191.8 |

Both rows are met at both corners: release_balance 22.16 mV at ss_cold and 22.37 mV at tt (40 mV
at most), release_vcm 3.144 mV and 3.121 mV (5 mV at most). The other corners were run before the
fix, when their resets lasted 31 periods, and have not been run again.
