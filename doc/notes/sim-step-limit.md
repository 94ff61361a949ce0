# Whole-filter transient too slow for CI

**Cause.** A 3 us run of the whole filter took 15 minutes. Two settings set the pace: the transient
step argument of 0.2 ns also capped every time step at 0.2 ns, and the XSPICE devices of the
sequencer made ngspice lower trtol from 7 to 1, which nearly doubled the time points.

**Fix.** The step argument is 5 ns, so only the truncation-error control sets the step, and
`.options xtrtol=7` keeps trtol for the XSPICE devices. Records are written at the simulator's own
time points and sampled by interpolation at the end of phase 2, where every node is settled. The
same 0.3 us stretch went from 7194 to 3552 Newton iterations.

The truncation-error tolerance of 7 later proved to cost the ring-down several percent in fp and Q,
and the whole-filter decks set it back to 1 (note on the truncation error of the ring-down). The 5 ns
step argument stays.
