# Peak gain 1.3 to 1.5 dB high: CJ scaled by the model's gain

The trim bench at tt chose code 15 from a code-16 Q of 4.94, met Q with 5.07 and fp with 500.2 kHz,
and read a peak gain of +1.46 dB from the tone at the code-16 fp. A tone at 500 kHz at code 16
(`make tone CORNER=tt`) gave +1.33 dB.

CJ had been set so that the model's peak gain of the corrected set was 0 dB. The model of that set
gives Q 4.15 where the transistor filter rings with Q 4.94, and a bandpass peak gain follows its Q, so
the model's 0 dB became 20 log(4.94 / 4.15) = +1.5 dB on the transistors.

CJ is now scaled by the measured gain of the tone (tresq.synthesis, MEASURED_GAIN_DB), which takes
it from 37 to 32 units. CJ feeds only the Ki summing node, so the poles and the trim do not move.

**Reverted.** With CJ at 32 units the ring-down at tt moved from 501.2 kHz and Q 4.95 to 499.3 kHz and
Q 4.71, and its fit residual rose from 0.7 to 1.1 %, over the fit's 1 % guard, so function_typical had
no value. CJ's plates join the Ki sampled net, whose charge reaches vcmi (doc/notes on fp at the
corners), so CJ is not outside the loop as assumed above. CJ stays at 37 units until vcmi settles
within a phase, and gain_trimmed stays open at +1.46 dB (trim at tt, code 15).

The ring-downs and tones of this note ran with the truncation-error tolerance at 7 (note on the
truncation error of the ring-down), so their gains and Q carry that error too. CJ is 32 units in the
capacitor set now built, which follows from the correction with vcmi settling within each phase.
