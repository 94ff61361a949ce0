# Sequencer counted one p1 edge twice in d_cosim

**Cause.** The input bridge of the sequencer (adc_bridge, 0.7 and 1.0 V thresholds) gives x while
a pin lies between its thresholds. When the analog solver puts a time point inside that band on a
p1 rise, Icarus receives 0, x and then 1 at two different times. Both 0 to x and x to 1 are
posedges in Verilog, so the sequencer counts the rise twice and leaves reset a period early.
Whether a time point lands in the band depends on the analog time steps, so the fault comes and
goes with small changes of the circuit. Rejected time steps play no part, because d_cosim keeps
its queued inputs until a step is accepted. The bridge delay was once moved from 0.3 to 1 ns for
this fault, which only moved the time points.

The following table gives the p1 posedges that Icarus counted in short decks of clkgen and the
sequencer (schematic, ss_cold), read by a probe module around the RTL.

| deck | periods | posedges | rejected time points | reset (periods) |
|---|---|---|---|---|
| 200 fF on p1 | 100 | 100 | | 32 |
| 200 fF on p1, stiff load switched at every p1 edge | 400 | 400 | 8623 | 32 |
| 3 pF on p1, every rise through x | 100 | 199 | | 16 |

Earlier whole-filter runs show how common the fault was. Five of six release runs at ss_cold,
ss_hot and ff_hot left reset after 31 periods, where the RTL gives 32, and two of thirteen
ring-down and trim decks at tt injected at 3.806 us instead of 3.906 us. They passed because only
the inject width was checked.

**Fix.** The benches simulate the sequencer inside seq_cosim, a bench-only wrapper that holds
every input at its last known level through x and z and passes each p1 rise as one edge. A second
p1 rise within 50 ns of an edge is ignored. The wrapper prints every rise through x and every
ignored edge to the run's log. The RTL of the sequencer is unchanged.

The release post refuses a record in which rst_int is not one pulse of exactly 32 periods, and the
ring-down post refuses a run whose reset, settle and inject do not last 32, 2 and 1 periods.
