# Ring-down fit thrown off by settling errors

**Cause.** The fit took the pole from a least-squares second-order recursion. With settling errors of
a few millivolts on a 40 mV ring, that estimate is biased, and it returned 598 kHz and Q 0.67 for a
record that visibly rang near 500 kHz with Q near 5.

**Fix.** The recursion only seeds the search. The pole is then chosen to minimise the misfit of an
offset plus a damped sinusoid over the whole record (shrinking grids in angle and radius), which is
the maximum-likelihood fit for white errors.
