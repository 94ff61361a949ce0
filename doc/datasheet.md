# TRESQ datasheet

## 1. Description

TRESQ is a switched-capacitor bandpass biquad centred at 500 kHz with a Q of 5 and 0 dB peak gain,
sampled at 10 MHz, for the low-IF channel of a receiver on SKY130. It is the Fleischer-Laker E-type
biquad with a Nagaraj inverting integrator and a Ki noninverting integrator, both gain- and
offset-compensated, around two-stage amplifiers whose DC gain of 100 is set by device ratios. The
integrating capacitors are prewarped for that gain and CE is corrected for Q. A 5-bit array trims CE,
and a test sequencer rings the filter from a charge step for production test. The block diagram is
shown below.

```
            CJ (32)                CB' (516)                       CD' (511)
 vin --[inbranch]--+--S2--[Ki integrator, amp 2]--V2--+--CC (151)--S1--[Nagaraj integrator, amp 1]--V1
                   |        (noninverting, p1)        |  CE (88 + trim)      (inverting, p2)          |
                   +-----------------CA (169) <----------------------------------------------------------+
                                                       |
                                           vout = V2 --+--[testbus mux + AC-coupled follower]-- tbus
   clk --[clkgen]-- p1 p1d p2 p2d       vcm, ibias --[levels]-- vcmi, bias lines
   rst_n test sel --[seq (RTL)]-- in_en inject rst_int bus_en bus_sel ring       trim[4:0] --[ce_trim]
```

Figures in this datasheet name their run and their source. "CI" is the clean-clone run of `.ci/run`
at commit e6c03e7 on 2026-12-25 (schematic, with every array carrying the drawn units' plate fringe;
ki_pm on the extracted Ki core from signoff/ki_core.toml in the same run). "Model bench" is the model
bench in that CI run (block benches on the schematic, figures marked model from tresq.model). The
curves were drawn from the runs at commit 4eae246, before the plate fringe was estimated, which rang
0.07 % higher and with a Q 0.9 % lower at tt. In that CI run the trim and model benches fitted
200-cycle ring-downs and the release bench 60 cycles after release. They now fit 30 cycles each,
and the trim bench reads its tone over 40 cycles in the run that confirms the code. In the clean-clone
CI at 7b39261 (schematic) the trim bench then chose the same codes at tt, ss_cold and ss_hot and code
21 in place of 20 at ff_hot, and gave Q after trim 4.943, 4.996, 4.985 and 4.938 and peak gain 0.206,
0.285, 0.187 and 0.181 dB at tt, ss_cold, ss_hot and ff_hot, and with the loop-gain decks now
clocking 2.0 us before each held phase the least margins were 62.01, 64.02, 62.05 and 60.74 degrees
(amp_pm) and 61.84, 63.48, 61.99 and 60.25 degrees (ki_pm, extracted) (README, Results). The eight
mismatch samples then rang 40 cycles, the short mismatch run of the CI check, and the corners 200. In
the clean-clone CI at 92cc88f (schematic) the samples rang at 498.07 to 498.88 kHz, and every other
figure equalled that of the CI at 7b39261. The ring-down and confirming decks now take TEST's
synchroniser and the reset at a truncation-error tolerance of 7 and the rest at 1, and the samples
ring 30 cycles. In the clean-clone CI at 600846d (schematic) fp was 498.49, 498.84, 503.08 and 499.97
kHz, the samples rang at 498.22 to 498.68 kHz, the trim bench chose the same codes with Q after trim
4.943, 5.028, 4.982 and 4.935 and peak gain 0.207, 0.310, 0.183 and 0.171 dB, and the model bench gave
0.658, 0.418, 1.352 and 0.445 % at tt, ss_cold, ss_hot and ff_hot (README, Results).

## 2. Pins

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

## 3. Operating conditions

The filter is specified over the following conditions.

| quantity | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock clk | 10 MHz, 50 % duty |
| signal reference vcm | 0.45 V, from the system through 50 ohm or less |
| bias current ibias | 10 uA into the pin |
| output load on vout | the input branch of the next section, on phases 1 to 2.5 ns behind this filter's own as the benches load it; with the very same phases the ring is disturbed (note on the next stage's phases) |
| test-bus load on tbus | 10 pF |

## 4. Electrical characteristics

The rows of the specification are given in the following table at each corner: tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 85 C, passives high) and ff_hot (1.98 V, 85 C,
passives low).

| row | limit | tt | ss_cold | ss_hot | ff_hot | run, source |
|---|---|---|---|---|---|---|
| fp, untrimmed (kHz) | 495 to 505 | 498.56 | 498.85 | 503.03 | 499.88 | CI, schematic |
| fp over 8 mismatch samples (kHz), 30-cycle ring-downs | 495 to 505 | 498.22 to 498.68 | | | | CI at 600846d, schematic (497.93 to 499.28 over 200 cycles in CI) |
| fp with the Ki core extracted, code 16 (kHz) | 495 to 505 | 494.10 | 494.80 | 508.35 | 494.25 | `make extracted` on the netlists of e6c03e7, extracted, not met |
| Q with the Ki core extracted, code 16, printed | | 5.759 | 5.512 | 4.711 | 5.666 | `make extracted` on the netlists of e6c03e7, extracted |
| Q untrimmed, printed | | 5.334 | 5.269 | 5.273 | 5.223 | CI, schematic |
| Q after trim | 4.75 to 5.25 (stretch 4.9 to 5.1) | 4.946 | 4.988 | 4.976 | 4.980 | CI, schematic, code chosen at each corner |
| peak gain after trim (dB) | -0.5 to 0.5 | 0.222 | 0.271 | 0.193 | 0.274 | CI, schematic, code chosen at each corner |
| amplifier DC gain (V/V) | 92 to 108 | 100.73 | 100.66 | 104.37 | 98.45 | CI, schematic |
| amplifier DC gain over 16 mismatch samples (V/V) | 92 to 108 | 98.00 to 104.39 | | | | CI, schematic |
| amplifier phase margin (deg) | 55 or more | 61.96 | 64.05 | 62.05 | 60.79 | CI, schematic |
| amplifier 2 phase margin, Ki core extracted (deg) | 55 or more | 61.82 | 63.45 | 62.04 | 60.25 | CI, extracted |
| supply current (mA) | 5 or less | 4.453 | | | | CI, schematic |
| model against transistors on fp (%) | 0.3 or less | 0.636 | 0.457 | 1.384 | 0.365 | model bench, not met |
| THD, 0.4 Vpp tone at fp (dBc), stretch | -50 or less | -51.63 | -50.25 | -51.02 | -52.20 | model bench, model |

With the drawn Ki core, Q at a fixed code falls from 5.512 at ss_cold to 4.711 at ss_hot (code 16), a
ratio of 1.17 where the row's window spans 5.25 / 4.75 = 1.105, so a trim code that is set once and
held fails Q after trim (4.75 to 5.25) at one end of the temperature range, and the row is not met with
the drawn core. Peak gain after trim with a held code was not run on the drawn core.

The project's own rows, which guard the reset, the regulators and the test path, are given in the
following table, all from CI on the schematic.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| release from either rail (mV) | 40 or less | 20.14 | 20.99 | 20.78 | 23.80 |
| vcm move through reset (mV) | 5 or less | 3.22 | 3.22 | 3.29 | 2.18 |
| escape from a railed output (ns) | 100 or less | 34.56 | 30.70 | 50.57 | 40.18 |
| vcmi regulator phase margin (deg) | 45 or more | 50.49 | 63.68 | 53.82 | 45.32 |
| output-return regulator phase margin (deg) | 45 or more | 66.35 | 60.69 | 66.43 | 68.39 |
| start-up from a 1 us supply ramp (us) | 5 or less | 3.671 | 3.916 | 3.936 | 3.396 |
| test-bus gain flatness (%) | 0.1 or less | 0.0307 | 0.0172 | 0.0270 | 0.0487 |

The ring-down at tt and its fit are shown in Figure 1, the model's response with the transistor tone
point in Figure 2, and the loop gain of both amplifiers in each phase at tt in Figure 3.

![Ring-down at tt with its fit](ringdown.png)

![Response of the model at the trimmed code, with the transistor tone point](response.png)

![Loop gain of each amplifier in each phase at tt](loop_gain.png)

The tone point of Figure 2 (+0.30 dB at 498.93 kHz, code 21) lies about 0.9 dB above the model's peak,
because the model rings with a lower Q than the transistors (section 5 of the model document).

## 5. Capacitors

Every capacitor is a whole number of 5.83 um square MiM units of about 71.5 fF in the kit's model, and
each unit carries about 4.0 fF more from plate to plate in the extraction of the drawn Ki core, which
scales every capacitor alike and is estimated on every array. The set below is the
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

## 6. Trim

The trim code is chosen by the trim bench at each corner of the tables of section 4, from the Q of a
30-cycle ring-down at code 16 at that corner, and confirmed by a 30-cycle ring-down at the chosen code;
no code is held from one corner to another. The model's fp and Q against code at each corner are given in the
following table (tresq.model trim_curve on the parameters of the model bench runs of 2026-12-24, one
corner at a time before the plate fringe was estimated; the CI's model, which carries it, rings at
501.73 kHz and Q 4.753 at tt at code 16).

| code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 500.23 kHz, 5.682 | 499.83 kHz, 5.713 | 495.15 kHz, 6.638 | 500.09 kHz, 5.711 |
| 8 | 500.93 kHz, 5.189 | 500.52 kHz, 5.215 | 495.93 kHz, 5.982 | 500.78 kHz, 5.213 |
| 16 | 501.62 kHz, 4.774 | 501.22 kHz, 4.796 | 496.73 kHz, 5.442 | 501.48 kHz, 4.794 |
| 24 | 502.32 kHz, 4.419 | 501.93 kHz, 4.438 | 497.53 kHz, 4.990 | 502.18 kHz, 4.437 |
| 31 | 502.94 kHz, 4.148 | 502.55 kHz, 4.166 | 498.23 kHz, 4.651 | 502.80 kHz, 4.164 |

The transistor filter chose codes 23, 21, 21 and 20 at the four corners (CI), where the model would
choose 11, 12, 24 and 12, because the transistors ring with a higher Q than the model at code 16.
Figure 4 shows the trim curve of the model at tt with the transistor points.

![Q and fp against trim code](trim.png)

Transistor ring-downs at codes 0, 16 and 31 at tt (`make trim-codes`, 2026-12-24 at commit ec95c56,
schematic, read at vout) are given in the following table beside the model at tt. The transistor
filter spans Q 6.39 to 4.53 over the code range, so on the schematic a Q of 5 is within reach of the
trim at every corner with the code chosen at that corner, and fp moves by 0.55 % from code 0 to code
31.

| code | transistors | model |
|---|---|---|
| 0 | 497.50 kHz, 6.391 | 500.23 kHz, 5.682 |
| 16 | 498.94 kHz, 5.268 | 501.62 kHz, 4.774 |
| 31 | 500.23 kHz, 4.531 | 502.94 kHz, 4.148 |

## 7. Noise

The kT/C noise is an estimate: ngspice has no periodic noise analysis, so the sampled variance of
each switch closing onto each capacitor is taken from .noise (0.81 to 0.82 of kT/C at tt) and carried
to V2 by the model. The estimate of the V2 noise over the Nyquist band is 110.7 uV rms at tt, 91.4 uV
at ss_cold, 121.2 uV at ss_hot and 130.6 uV at ff_hot (model bench, model). The offset-storage
capacitors Cs1 and Cs2 carry most of it, because the noise each stores moves its whole summing node in
the next phase. The amplifiers' own noise between samples is not in the estimate.

## 8. Supply current

The mean supply current of the whole IP in test mode with the bus buffer on is 4.453 mA at tt (CI,
schematic, from the ring-down's transient), against 5 mA. Over the corners the ring-down gave 4.21
mA at ss_cold, 4.34 mA at ss_hot and 4.65 mA at ff_hot. The amp_dc bench, which holds two amplifiers
and one levels block, draws 3.51 to 3.74 mA (model bench and crossing runs, schematic).

## 9. Production test

The sequencer runs on p1. Its sequence is given in the following table, in periods of 100 ns.

| step | periods | state of the filter |
|---|---|---|
| test rises | 2 | synchronised in two flops; in_en falls and CJ samples vcm, bus_en rises with bus_sel = sel |
| reset | 32 | rst_int high: CC takes V1, CA takes V2, CE parked on vcmi, every amplifier in its loop |
| settle | 2 | normal clocking, input held |
| inject | 1 | CJ samples vss once, a packet of CJ vcm |
| ring | until test falls | ring high; the fit reads 200 periods from one period after inject |

The whole test takes about 3.7 us to the packet and 20 us of ring-down, and the fit returns fp, Q and
the trim code. The sequencer's self-checking bench and reset test pass in Icarus, and its routed
layout has 36.05 ns of setup and 0.199 ns of hold slack at the slow and fast corners (CI).

## 10. Area

The drawn Ki core measures 710.7 um by 287.0 um, 0.204 mm2, with 1035 MiM units in a 17 by 77 array
ringed by dummies (CI, signoff/ki_core.toml). Its layout is shown in Figure 5. The rest of the IP is
not drawn.

![Layout of the Ki core](ki_core_layout.png)

## 11. Not yet met

The following items stand in signoff/pending with their reasons.

| item | reason |
|---|---|
| fp and Q after trim with the Ki core extracted | fp 494.10 to 508.35 kHz over the corners (`make extracted` at e6c03e7, extracted), a spread of 2.9 %; a correction taken from the drawn core centred tt but left ss_hot at 512.99 kHz, because the drawn summing-side plates carry 0.8 to 1.4 pF to vss; Q at code 16 falls from 5.512 at ss_cold to 4.711 at ss_hot (5.759 at tt, 5.666 at ff_hot), so Q after trim fails at ss_hot for a code held from a trim at ss_cold, and at ss_cold for one held from ss_hot; signoff/tresq.toml still simulates the core's schematic |
| model against transistors on fp | met at no corner; three attempts are recorded, and the Nagaraj integrator's extra phase error in the transistors is not in the model |
| CI time | 67.5 and 46.7 min on 8 cores (clean-clone CIs at 600846d and e4e2063, 2026-12-27, one afternoon), under the 120-min stop but over the 45-min budget and the 30-min aim; the four 200-cycle corner ring-downs are the longest runs, and the pace of this machine changes from hour to hour by up to two times (README, CI time) |
| planted model fault | not counted as caught while model_fp fails without it |
| integrator rows | the integrator bench holds no row |
