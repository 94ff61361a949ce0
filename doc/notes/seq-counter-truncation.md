# Reset counter truncated its count

**Cause.** The sequencer's counter was four bits wide and loaded with `4'(RESET_CYCLES - 1)`. A
size cast is legal, so Icarus compiled it without a warning (also with -Wall) and kept only the low
four bits. With RESET_CYCLES at 24 the counter started at 7 and rst_int was held for 8 cycles. The
testbench's reference model and timelines had their own reset length of 8, and that copy passed
them with no failure.

**Fix.** The counter is COUNT_BITS wide, the $clog2 of the larger of RESET_CYCLES and
SETTLE_CYCLES, and every load is cast to that width. The testbench derives its timelines from its
own reset length of 32 and also runs copies of the sequencer at 24, 32 and 33 cycles (33 is the
first count that needs a sixth bit). Every reset of a copy that does not end in normal operation
must last exactly its count and lead to settle.

The following table gives `python3 benches/seq_bench.py` on copies of the RTL with each counter, all
with the default of 32 cycles.

| counter | rst_int cycles of the 24, 32 and 33-cycle copies | failures |
|---|---|---|
| four bits, loaded with `4'(RESET_CYCLES - 1)` | 8, 16, 1 | 11787 |
| five bits for every count | 24, 32, 1 | 607 |
| COUNT_BITS | 24, 32, 33 | 0 |
