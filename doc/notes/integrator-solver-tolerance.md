# Integrator steps lost in the solver tolerance

**Cause.** The first runs of the integrator bench used the configuration's reltol of 2e-3. At tt
(schematic) the step of V1 for a fixed 50 mV input then varied by 3 to 4 mV from period to period,
about a fifth of the step itself, and the per-cycle fits left 2.7 mV (Nagaraj) and 4.2 mV (Ki) of
residual. With reltol 1e-4 the same steps repeat within a few tenths of a millivolt and the residuals
fall to 1.0 and 2.2 mV. A reltol of 1e-3 was no better than 2e-3 on the Ki integrator (3.0 mV).

**Fix.** The integrator deck sets reltol 1e-4 itself, which costs 300 s of analysis at tt against 68 s.
The ring-down runs at 2e-3 and rings at 25 to 55 mV, so its samples can carry errors of the same
size; a slice of the ring-down at 1e-4 should be compared with the same slice at 2e-3 before its
fit residuals at the corners (1.9 to 3.6 %) are read as circuit behaviour.
