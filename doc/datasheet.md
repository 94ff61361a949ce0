# TRESQ datasheet

## 1. Description

TRESQ is a switched-capacitor bandpass biquad centred at 500 kHz with a Q of 5 and 0 dB peak gain,
sampled at 10 MHz, for the low-IF channel of a receiver on SKY130. It is the Fleischer-Laker E-type
biquad with a Nagaraj inverting integrator and a Ki noninverting integrator, both gain- and
offset-compensated. The amplifiers have a DC gain of 100 set by device ratios, so the integrating
capacitors are prewarped for that gain and CE is corrected for Q on the project's own charge model
of the integrators as built. A 5-bit array trims CE, and a test sequencer rings the filter for
production test. Every figure quoted in this datasheet is listed in the README results table with the
run that made it.

## 2. Operating conditions

The filter is specified over the following conditions.

| quantity | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock clk | 10 MHz, 50 % duty |
| signal reference vcm | 0.45 V, from the system through 50 ohm or less |
| bias current ibias | 10 uA into the pin |
| output load on vout | the input branch of the next section |
| test-bus load on tbus | 10 pF |

## 3. Pins

The pins of the IP are listed in the following table.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| vcm | input | signal reference of vin, vout and every sampling plate |
| ibias | input | 10 uA bias current |
| clk | input | 10 MHz sampling clock; phase 1 while high |
| rst_n | input | low forces normal operation (sequencer reset) |
| test | input | high starts the ring-down sequence |
| sel | input | test-bus select, high for V2 and low for V1 |
| trim[4:0] | input | CE trim code, 16 at mid scale |
| vin | input | filter input, referred to vcm |
| vout | output | filter output V2, valid through phase 2 |
| tbus | output | selected integrator output through the test buffer |
| ring | output | high while the filter rings in test |

## 4. Capacitors

Every capacitor is a whole number of 5.83 um square MiM units of about 71.5 fF. The set below is the
Q = 5, 0 dB set after the prewarp of CB and CD and the CE correction, corrected twice from
transistor ring-downs at tt (tresq.synthesis, built set).

| capacitor | units | value (pF) | rounding error |
|---|---|---|---|
| CA | 169 | 12.087 | +0.093 % |
| CB' | 516 | 36.905 | -0.041 % |
| CC | 151 | 10.800 | +0.329 % |
| CD' | 511 | 36.547 | +0.093 % |
| CJ | 32 | 2.289 | -1.366 % |
| CE at code 16 | 88 + 16 | 7.438 | +0.208 % |
| Cs1, Ch1, Cs2 | 31 each | 2.217 | |
| Ch2 | 168 | 12.016 | |

The trim spans CE from -15.4 % to +14.4 % in steps of about 0.96 %. On the charge model at A = 100 this
set rings with Q 5.74 at code 0, 4.82 at code 16 and 4.18 at code 31. The transistor filter (schematic,
ring-down at tt, run build/signoff/c4_rd_tt) rings at 499.0 kHz with Q 5.28 at code 16, about 10 %
above the model in Q, and the trim takes that up (see section 7).

## 5. Integrators

Each integrator holds its state in its integrating capacitor (CD' or CB'), whose inner plate floats in
the hold phase. In the hold phase the summing node S is tied to vcmi, so the offset-storage capacitor
Cs keeps the amplifier's input error (offset included), and the amplifier holds its output through
Ch. In the integrating phase the inner plate joins S, which then sits at the difference of the two
input errors. On the charge model the integrator's leak (the error of its pole radius) falls as
1/A^2, 1e-5 at A = 100. Its gain and phase errors at fp still fall as 1/A (for the Nagaraj
integrator 0.38 % and -3.6 mrad at A = 100, for the Ki integrator read in its hold phase 1.5 % and
-6.1 mrad), and the prewarp and the CE correction remove them at A = 100. Over A = 92 to 108 the
rounded set then stays within fp -0.11 % to +0.03 % and Q 4.996 to 5.043. The amplifiers take their
input level from vcmi through a 1 MHz low-pass (vcma), because vcmi itself carries the charge that CA
samples onto it.

## 6. Test mode

When test rises (synchronised to p1 in two flops), in_en falls and CJ samples vcm, the bus buffer is
enabled on the selected output, and both integrators are reset for 32 periods. Reset keeps every
summing-node switch on its plain phase and steers only signal plates: CC takes V1 in place of V2, so
V1 decays to vcm, CA takes V2 in place of vcm, so V2 follows V1, and CE's top plate is parked on vcmi.
Two periods later inject makes CJ sample vss for exactly one period. The filter then rings from a
charge packet of CJ vcm, and ring stays high until test falls. The ring-down is fitted once per period
at the end of each output's integrating phase, starting one period after inject, and the trim code is
chosen from the fitted Q.

## 7. Limitations

The figures of this release come from the schematic with estimated wire loads. The integrators do
not follow their charge model closely, because the plates' signal charge kicks vcmi and its
low-pass vcma within each phase (doc/notes on fp at the corners), so fp and Q move with the corner
and with mismatch, and the capacitor set carries a correction taken at tt. A tone at 500 kHz at code 16
gave +1.33 dB at tt (`make tone CORNER=tt`, schematic), and the trim bench +1.46 dB at code 15. The Ki core is drawn and
passes its own sign-off (DRC, LVS and amplifier 2's phase margin on the extracted netlist, see the Ki
core layout datasheet), but the filter's rows still simulate its schematic. The z-domain model bench
is not built, and the rows that need it stand in signoff/pending with their reasons.
