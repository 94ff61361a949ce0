# Filter rang off its model after the reset was mended

**Cause.** Once reset left both outputs near vcm, the whole filter at tt rang at 520 kHz with Q 3.1,
against 499.8 kHz and Q 5.02 from the charge model of the same rounded set at A = 100. Short runs of
the ring-down deck (11 us, about 70 cycles after inject, fitted at the end of each output's
integrating phase) traced the error to three causes:

- vcmi rang for the whole of each phase (about 40 MHz, 4 mV). With its regulator compensated (29 to
  39 degrees of margin before), the filter rang at 491 kHz with Q 6.7, and with an ideal vcmi at
  493 kHz with Q 5.8.
- The Ki integrator held V2 on 31 units in phase 2, a feedback factor of about 0.4, while V2 drove CC
  and CE into the Nagaraj summing node. V2 took the whole phase to settle from the kick, and the held
  value was 0.945 of the integrated one. A hold capacitor of 168 units (12 pF) gave 496.8 kHz and Q
  6.0 with a clean hold, and 517 units (CB') loaded phase 1 so much that the ring fell to 483 kHz and
  Q 4.4.
- What remained is settling and charge injection that the finite-gain prewarp does not carry: with
  the clock halved (5 MHz) the same circuit rang at 507.3 kHz (scaled) with Q 5.3.

**Fix.** vcmi's regulator was compensated, Ch2 is 168 units, and the built capacitor set is the
prewarped set corrected once from the transistor ring-down at tt (496.8 kHz, Q 6.0): CB and CD are
scaled together for fp, and CA and CC are traded at a fixed product for Q, which keeps CE and its trim
span (tresq.synthesis.transistor_correction). CJ follows the peak gain. The correction is taken at tt
only, so the corners carry the settling differences of their own amplifiers.

The ring-downs behind this correction ran with the truncation-error tolerance at 7 and carry its
errors (note on the truncation error of the ring-down). The correction was taken once more with vcmi
settling within each phase (tresq.synthesis, SETTLED_FP and SETTLED_Q), and the resulting set was then
run at tolerance 1, where it meets fp at every corner; it was kept.
