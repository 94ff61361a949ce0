# Synthesis of the sequencer ran without its clock period

**Cause.** The stock flow reads the period for ABC from the SDC by matching the text after
`-period`. The sequencer's SDC gives the period as `$period`, which the shell expanded to an
empty string, so ABC ran with no delay target.

**Fix.** config.mk sets ABC_CLOCK_PERIOD_IN_PS to 100000. The netlist kept its 58 cells, and
the slack at the end of the flow did not move.
