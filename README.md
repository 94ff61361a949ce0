# TRESQ

TRESQ is a trimmed switched-capacitor bandpass biquad for the low-IF channel of a radio receiver on
SKY130. It is centred at 500 kHz with a Q of 5 and 0 dB peak gain, sampled at 10 MHz, and runs from
1.62 to 1.98 V over -40 to 85 C. The filter is the Fleischer-Laker E-type bandpass biquad built from a
Nagaraj inverting integrator and a Ki noninverting integrator. Both are gain- and offset-compensated
around two-stage amplifiers whose DC gain of 100 is set by device ratios, so the integrating capacitors
are prewarped for that gain and CE is corrected for Q. A 5-bit array trims CE, and a test sequencer
rings the filter from a charge step for production test.
