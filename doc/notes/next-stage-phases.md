# A next section on the very same phases disturbs the ring

**Cause.** The ring-down, tone and release decks load vout with the next section's input branch,
whose CJ takes vout in phase 2 (p2d). Its phases come from bench sources 1 to 2.5 ns behind the
filter's own: its p2d lets go of vout at 100.5 ns of the period, just after the filter's phase 1 has
begun, where the filter's own p2d ends at 97.9 ns at tt. To save time points (note on the ring-down's
CPU time, attempt 11) the next stage was given the filter's own phases through ideal copies, so each
of its switches moved at the same instant as the filter's. The ring was then no longer one damped
sinusoid: the fit residual rose from 0.19 to 0.26 % of the amplitude (four corners, bench sources) to
0.23 to 1.2 % (clean-clone CI at 09b41f5, schematic), 3 of the 8 mismatch samples at tt failed the
fit's 1 % guard, and the untrimmed Q rose by 0.5 to 2.2 % (tt 5.286 to 5.346, ss_hot 5.285 to
5.402). Which of the next stage's edges moves the ring was not isolated.

**Fix.** The decks keep the next stage's phases 1 to 2.5 ns behind the filter's, as before. The datasheet
states the load as the benches apply it, and that the very same phases disturb the ring.

**Open.** How far behind the next section's phases must lie, and whether V2's output stage should
be made less sensitive to that instant, has not been swept.
