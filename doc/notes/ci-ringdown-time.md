# A ring-down takes longer than its CPU aim

**Cause.** The whole filter has about 300 transistors, 2,000 MiM units and a clock whose edges force
small time steps twenty times a period, and a ring-down is 24.2 us of it (TEST at 300 ns, 2 cycles of
synchroniser, 32 of reset, 2 of settling, 1 of inject and 200 of ring, with 2 to spare). The aim is 6
CPU-min a ring-down at tt.

**Attempts.** Each figure is ngspice's own "Total analysis time" from the run's log, on this machine
with other runs beside it.

| attempt | change | ring-down at tt |
|---|---|---|
| 1 | SPARSE, 22.5 us with 8 reset cycles (first landing) | 521 s |
| 2 | KLU, 24.2 us with 32 reset cycles | 508 s |
| 3 | KLU and reltol 2e-3 (an 11 us slice took 211 s against 305 s, and the fit moved by 0.1 % in fp) | 470 s |
| 4 | KLU, reltol 2e-3 and the truncation-error tolerance back at 1, which the fit needs (note on the truncation error of the ring-down) | 921 s |
| 5 | attempt 4 with the Ki core extracted (flow/extracted) | 1462 s |

**Open.** Accuracy comes first, so the aim is now missed by a factor of 2.5, and 4 with the extracted
core. Attempts 1 to 3 were bought with the truncation error that attempt 4 had to take back. The next
step is fewer time points at the clock edges (the clock's 1 ns edges through 50 ohm and the
sequencer's bridges each set a breakpoint), not tried yet.
