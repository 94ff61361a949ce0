# Ring-down records shorter than 200 cycles

**Cause.** The fit accepted 150 samples and the trim ring-downs stopped at 17.5 us, so a record of
150 to 199 cycles was fitted, while the specification's ring-down is 200 cycles. When the sequencer's
reset grew from 8 to 32 cycles, the ring-down deck kept its 22.5 us stop. Inject then falls about
4.0 us into the run, so the deck held only about 185 sampled periods, and its post would stop on a
short record.

**Fix.** The fit refuses fewer than 200 samples. Every ring-down, trim included, takes 200 samples and
stops at 24.2 us. That stop is computed in tresq/bench.py from TEST at 300 ns and the sequence counts
(2 synchroniser, 32 reset, 2 settle and 1 inject cycles) with 200 samples and 2 periods of margin. A
test checks those counts against rtl/seq.sv and the deck. No ring-down was run after the change.
