# TRESQ time-domain model

## 1. Design

The model (`tresq/model.py`) holds the biquad exactly as the netlists wire it: the Nagaraj integrator of
the hand-written integrator netlist, the Ki core, the CE trim array and the input branch, with every
switch on its own clock phase and every capacitor plate on its own net. Within each interval between two
clock edges the circuit is linear and time-invariant. Each closed switch is its on-resistance, each open
switch is removed, and each free net carries its capacitors, its plate load to ground and, at an amplifier
input, the amplifier's input capacitance. Each amplifier is a voltage source behind two poles,
A(s) = A0 / ((1 + s/w1)(1 + s/w2)), with w1 = 2 pi GBW / A0 and w2 = 2 pi pole2, driven by its inverting
input against vcmi.

The state holds the 16 free nets, the two poles of each amplifier, a constant 1 that carries the offsets,
the input sample held for the period and, in the THD run, the departure of each amplifier from its linear
gain. Each interval is one exact matrix exponential of that state (Pade 13 with scaling and squaring), and
their product over the period is the period map. The pole of largest radius gives fp = fs |ln p| / 2 pi
and Q = |ln p| / (-2 ln |p|). The response, the ring-down, the trim curve and the noise come from the same
map, with V1 read at 95 ns (end of phase 2) and V2 at 45 ns (end of phase 1), the instants of the
ring-down fit. vin is held for the whole period, and CJ samples it when p2d falls.

The THD run steps every interval in steps of at most 1 ns. At the start of each step the amplifier's
DC curve is read at its present output, and the extra input that the curve needs beyond out / A0 is held
over that step. The tone is 0.4 Vpp at fs / 20, so the record of 320 periods is coherent, and the run
starts from the linear periodic steady state and lets the distortion settle for 160 periods. THD sums
harmonics 2 to 5 of V1 and of V2, and the worse of the two is reported.

The kT/C estimate places each sampled noise voltage on the net that floats when its switch opens, once a
period and white from period to period, and sums the squared V2 samples of the response over the Nyquist
band. The variances come from the caller (from .noise). The figures of section 4.5 use kT/C at 300 K in
their place and are an estimate only.

A conventional configuration, with CD and CB permanently across their amplifiers and the rest of the
switches unchanged, carries the published conventional example through the same equations.

## 2. Parameters

The parameters of the model are listed in the following table. Nominal values are first-cut typical
figures for tt and do not come from the block benches, which fill them per corner.

| field | meaning | nominal |
|---|---|---|
| unit | one MiM unit at the corner | 71.52 fF |
| units | CA, CB, CC, CD, CJ, CE_fixed, Cs1, Ch1, Cs2, Ch2 | 169, 516, 151, 511, 32, 88, 31, 31, 31, 168 |
| code, trim_units | CE = CE_fixed + code units, the other trim units park on vcm | 16, 31 |
| gain | DC gain of each amplifier at vcm | 100 |
| gbw_hz, pole2_hz | per phase, with that phase's load | 40 MHz, 44 MHz |
| input_cap | at the inverting input | 0.35 pF |
| offset | inn - inp at balance | 0 V |
| curve_out, curve_in | DC transfer curve from the amp_dc sweep, offset removed | linear |
| clock edges | rise and fall of p1, p1d, p2, p2d | 1.50/48.20, 2.57/49.48, 51.50/98.20, 52.57/99.48 ns |
| ron | sw, swb | 22 ohm, 131 ohm |
| plate_load | wiring on each plate, per unit | 1.0 fF |
| bottom_load | M3 bottom plate in addition, per unit | 1.97 fF |
| mismatch | relative error per capacitor | none |

The unit counts are those of the built capacitor set of tresq.synthesis, and `python3 -m tresq.model`
reports that they agree with build/netlist and spice/arrays.spice. `unit_counts()` reads them from either.
The clock edges are the clkgen figures at tt ("Switches, clock generator and switched arrays", section 3.3)
placed 1.5 ns after clk rises, and the on-resistances are the tt figures of section 3.1 of the same
document. The input capacitance is two thirds of the gate area of one input device, halved. Mismatch is
drawn with a fixed seed for every unit (0.47 % / 5.83 for a 5.83 um square unit), and a capacitor of N
units takes the mean of its N draws.

Every free net carries 0.1 fF to ground in addition to its loads, so that the capacitance matrix can be
inverted when the loads are set to zero. It moves the pole by less than 1e-6.

## 3. Known answers

Every figure in this section comes from the model, run as `python3 -m tresq.model`, unless it is marked
as published. The published figures are from "Reducing the errors in the pole frequency, the pole Q and
the amplitude at the pole frequency of switched-capacitor biquads" (section 3, Tables 1 and 2). Errors
are relative to the Q = 16 set (CA 11.67, CB 37.22, CC 11.38, CD 36.81, CE 2.28, CJ 2.26 pF) with ideal
amplifiers, which the model places at 499.999 kHz, Q 16.019 and +10.009 dB. For the GOC configuration of
that set, Ch1 = Cs1 = Cs2 = CJ and Ch2 = CB, as in section 3 of the paper. These runs use settled
amplifiers (GBW 100 GHz), 1 ohm switches and no plate loads.

### 3.1 Conventional biquad

The errors of the conventional biquad at A = 100 are given in the following table. They agree to the last
published digit.

| figure | model | published |
|---|---:|---:|
| fp error | -1.2018 % | -1.202 % |
| Q error | -25.3704 % | -25.37 % |
| peak gain error | -25.3831 % | -25.38 % |

### 3.2 GOC biquad at A = 100

The errors of the GOC biquad at A = 100 are given in the following table, beside Table 1 of the paper.
"Own prewarp" is the Q = 16 set with CB and CD scaled together and CE corrected on the project's own
netlist (tresq.synthesis.own_prewarp), giving CB 36.911, CD 36.505 and CE 2.517 pF.

| set | fp model | fp published | Q model | Q published | gain model | gain published |
|---|---:|---:|---:|---:|---:|---:|
| CB, CD | -0.8937 % | -1.41199 % | +12.503 % | +2.0395 % | +12.909 % | +2.026 % |
| CB', CD' | +0.5225 % | -0.0034764 % | +10.967 % | +0.63116 % | +11.373 % | +0.62675 % |
| CB', CD', CE' | +0.5258 % | | +10.191 % | | +10.599 % | |
| own prewarp | -0.0000 % | | -0.0002 % | | +0.436 % | |

### 3.3 GOC biquad against amplifier gain

The errors for A = 92, 100 and 108 are given in the following table, beside Table 2 of the paper. The
A = 100 row of Table 2 is garbled in the copy at hand and is not compared. The Q = 5 rows are the
project's own ideal set and its own prewarp at A0 = 100 in pF (not rounded to units), against that
set with ideal amplifiers (500.000 kHz, Q 5, 0 dB).

| set | A | fp | Q | gain |
|---|---:|---:|---:|---:|
| Q = 16, conventional | 92 | -1.3043 % | -26.982 % | -26.995 % |
| Q = 16, conventional | 108 | -1.1142 % | -23.941 % | -23.953 % |
| Q = 16, GOC, CB' CD' CE' | 92 | +0.4461 % | +11.331 % | +11.778 % |
| Q = 16, GOC, CB' CD' CE' | 108 | +0.5937 % | +9.230 % | +9.605 % |
| Q = 16, GOC, own prewarp | 92 | -0.0791 % | +0.944 % | +1.416 % |
| Q = 16, GOC, own prewarp | 108 | +0.0673 % | -0.797 % | -0.391 % |
| Q = 16, published Table 2 | 92 | -0.1236 % | +0.1405 % | +0.1383 % |
| Q = 16, published Table 2 | 108 | +0.1044 % | -0.125 % | -0.1252 % |
| Q = 5, conventional | 92 | -1.4007 % | -9.646 % | -9.627 % |
| Q = 5, conventional | 100 | -1.2907 % | -8.943 % | -8.925 % |
| Q = 5, conventional | 108 | -1.1967 % | -8.335 % | -8.319 % |
| Q = 5, GOC, own prewarp | 92 | -0.0765 % | +0.394 % | +0.912 % |
| Q = 5, GOC, own prewarp | 100 | -0.0000 % | -0.0003 % | +0.483 % |
| Q = 5, GOC, own prewarp | 108 | +0.0651 % | -0.336 % | +0.118 % |

With its own prewarp the GOC biquad is better than the conventional one by a factor of 10 or more in
every figure, and fp and Q cross zero at A = 100, for both sets.

### 3.4 Differences from the published figures

The GOC figures differ from the published ones for three reasons, all of them in the netlist as built.

1. The integrating plate of each integrator (d1 of CD, d2 of CB) floats in the hold phase and keeps the
   summing-node residue of the last integrating phase, about -(V[n] - V[n-1]) / A. The next integrating
   phase takes the difference of two such residues, which is a phase error of sin(wT) / A in each
   integrator, first order in 1/A, where the paper's integrators have a second-order one. The charge
   solver of tresq.biquad on the same netlist gives -3.17e-3 rad (Nagaraj) and -2.94e-3 rad (Ki) at
   500 kHz and A = 100, against sin(wT) / A = 3.09e-3. Both phase errors raise Q by about
   2 Q sin(wT) / A = 9.9 % on the Q = 16 set, which is the gap between 10.19 % and the published 0 % of
   Table 2, and by 3.1 % on the Q = 5 set. It also makes Q move by about 0.8 % between A = 92 and 100 on
   the Q = 16 set with the own prewarp, where Table 2 gives 0.13 %.
2. The gain errors m of the built integrators are 3.8e-3 (Nagaraj) and 4.4e-3 (Ki), smaller than the
   1.4e-2 of the published prewarp expression, which counts the integrating capacitor in its sum. The
   Nagaraj integrator reads V2 from the Ki hold in phase 2, which is about 1 / (A + 1) low. Together
   these give -0.89 % in fp without prewarp (published -1.41 %), and the published CB', CD', made about
   1.4 % smaller, then overshoot to +0.52 %.
3. With its own prewarp the Q error is cancelled by a CE 10.4 % larger than CE (9.7 % larger than
   CE'), and CE sets Q and the peak gain in slightly different proportions, so +0.44 % of peak gain
   remains at A = 100 (published below 0.002 %).

The peak gain is read on V2 at the end of phase 1. V2 held in phase 2 is about 1 % lower, which is
where the charge solver of tresq.biquad reads it.

### 3.5 Limits of settling

With settled amplifiers and 1 ohm switches the model gives the pole of the charge solver (tresq.biquad.goc
on the same capacitors and gain) to 1e-7 at A = 92, 100 and 108, and the tests hold it to 1e-4. With a single-pole
amplifier, fp falls as GBW falls or the switch resistance rises, because the charge left unsettled at the
end of a phase lowers the integrator gain. With the nominal second pole the closed loops are
underdamped, and the residue at the end of the phase can take either sign, so fp is not monotonic in
GBW or on-resistance (section 4.1).

## 4. Nominal figures

Every figure in this section comes from the model with the nominal parameters of section 2, run as
`python3 -m tresq.model`. No figure comes from the schematic or an extracted layout.

### 4.1 Pole and settling

The pole at code 16 and its movement with one parameter at a time are given in the following table.

| case | fp | Q |
|---|---:|---:|
| nominal, peak gain +0.212 dB | 499.633 kHz | 4.992 |
| settled, no loads (A = 100) | 501.443 kHz | 4.821 |
| GBW 30 MHz, pole2 33 MHz | 501.194 kHz | 4.896 |
| GBW 60 MHz, pole2 66 MHz | 501.302 kHz | 4.826 |
| GBW 40 MHz, no second pole | 500.997 kHz | 4.858 |
| GBW 20 MHz, no second pole | 497.551 kHz | 5.156 |
| swb 200 ohm | 498.042 kHz | 5.213 |
| swb 400 ohm | 500.490 kHz | 5.585 |
| no plate loads | 499.809 kHz | 4.976 |
| no amplifier input capacitance | 500.433 kHz | 4.889 |
| A = 92 | 499.214 kHz | 5.014 |
| A = 108 | 499.990 kHz | 4.973 |

The settled figure equals the charge solver's on the rounded set (501.443 kHz). Settling, plate loads
and input capacitance together move fp by -0.36 % from it, against 0.4 % for settling and parasitics
in the fp budget of the TRESQ architecture (section 6). The nominal second pole, on-resistances and
input capacitance are first-cut figures, and the block benches must replace them before the model is
compared with the transistors.

### 4.2 Trim

The pole against the trim code is given in the following table (every code is printed by the command).

| code | CE units | fp | Q |
|---:|---:|---:|---:|
| 0 | 88 | 498.182 kHz | 5.989 |
| 8 | 96 | 498.905 kHz | 5.446 |
| 16 | 104 | 499.633 kHz | 4.992 |
| 24 | 112 | 500.367 kHz | 4.607 |
| 31 | 119 | 501.013 kHz | 4.315 |

### 4.3 Mismatch

Eight fixed-seed draws (seeds 0 to 7) give fp from 499.580 to 499.652 kHz and Q from 4.992 to 4.993.
MiM matching over hundreds of units is too good to move the pole, so the fp spread of the transistor
filter over mismatch comes from elsewhere.

### 4.4 Distortion

THD for 0.4 Vpp at 500 kHz is given in the following table for the linear amplifier and for two cubic
curves whose incremental gain falls by 2 % and 20 % at 0.2 V from vcm. These curves are illustrations,
not bench data.

| amplifier curve | V1 | V2 | worst |
|---|---:|---:|---:|
| linear | -295.9 dBc | -293.3 dBc | -293.3 dBc |
| 2 % drop at 0.2 V | -95.8 dBc | -92.8 dBc | -92.8 dBc |
| 20 % drop at 0.2 V | -75.8 dBc | -72.8 dBc | -72.8 dBc |

The linear figure is the numerical floor of the run.

### 4.5 Noise

The rms noise of the V2 samples from each source is given in the following table, with kT/C at 300 K in
place of the .noise variances. It is an estimate.

| source | V2 noise |
|---|---:|
| CA | 18.0 uV |
| CJ | 7.8 uV |
| CC | 17.9 uV |
| CE | 17.0 uV |
| CD | 32.9 uV |
| Cs1 | 70.5 uV |
| Ch1 | 1.2 uV |
| CB | 31.4 uV |
| Cs2 | 89.4 uV |
| Ch2 | 17.6 uV |
| total | 127.8 uV |

The offset capacitors dominate, because the noise that each stores shifts its whole summing node in the
next phase and so reaches every capacitor on it.

## 5. Agreement with the transistors

The model bench (`model` in signoff/tresq.toml, tresq.model_bench) builds the model at each corner from
that corner's block benches and compares it with one 30-cycle transistor ring-down of the whole IP at
code 16, fitted as in the ringdown bench. Its block figures at the four corners are given in the
following table (`signoff sim signoff/tresq.toml model --corner CORNER --samples 0 -j 1`, schematic,
2026-12-24). GBW and the second pole are those of the Nagaraj amplifier in phase 2 and of the Ki
amplifier in phase 1, the phases in which each integrates.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| amplifier gain at vcm (V/V) | 100.73 | 100.66 | 104.37 | 98.45 |
| mean gain to -0.3 V, to +0.3 V (V/V) | 57.0, 206.1 | 57.8, 239.1 | 55.4, 197.2 | 52.7, 183.4 |
| offset (mV) | -11.72 | -9.98 | -12.88 | -13.44 |
| input capacitance (fF) | 408.8 | 419.7 | 413.3 | 403.4 |
| Nagaraj GBW, second pole (MHz) | 59.5, 47.2 | 58.3, 51.6 | 46.0, 38.7 | 62.6, 45.2 |
| Ki GBW, second pole (MHz) | 60.5, 54.0 | 59.4, 59.4 | 46.8, 44.4 | 63.6, 51.3 |
| sw, swb on-resistance (ohm) | 21.9, 130.7 | 29.8, 138.7 | 36.9, 186.4 | 22.1, 126.3 |

The model and the transistors are compared in the following table. The row model_fp (0.3 % or less)
is met at ff_hot only. The attempts to close it are recorded in doc/notes/model-fp-agreement.md, and
the row stands in signoff/pending.

| corner | model fp, Q | transistor fp, Q | fp_error_pct | THD, model (dBc) | V2 noise, estimate |
|---|---|---|---|---|---|
| tt | 501.62 kHz, 4.774 | 498.91 kHz, 5.286 | 0.543 | -51.46 | 114.0 uV |
| ss_cold | 501.22 kHz, 4.796 | 499.10 kHz, 5.236 | 0.425 | -50.13 | 93.6 uV |
| ss_hot | 496.73 kHz, 5.442 | 502.29 kHz, 5.285 | 1.107 | -51.31 | 123.1 uV |
| ff_hot | 501.48 kHz, 4.794 | 500.52 kHz, 5.185 | 0.191 | -52.00 | 135.0 uV |

In the clean-clone CI at commit e6c03e7, where every array and the model's unit carry the plate fringe
of the drawn units (4.0 fF a unit), the bench gave 0.636, 0.457, 1.384 and 0.365 % at the four corners,
with the model at 501.73 kHz and Q 4.753 and the transistors at 498.56 kHz and Q 5.334 at tt. With the
30-cycle transistor ring-down that the bench now fits (clean-clone CI at 7b39261, schematic) it gave
0.667, 0.416, 1.371 and 0.469 %, with the transistors at 498.41 kHz and Q 5.342 at tt. With that
ring-down's reset taken at a truncation-error tolerance of 7 (clean-clone CI at 600846d, schematic) it
gave 0.658, 0.418, 1.352 and 0.445 %, with the transistors at 498.45 kHz and Q 5.347 at tt.

The THD of a 0.4 Vpp tone at fp is the stretch row thd_stretch (below -50 dBc) and comes from the
model with the amplifier's DC curve from amp_curve, whose gain runs from about 55 at 0.3 V below vcm to
about 200 at 0.3 V above it. The noise is the kT/C estimate of section 4.5 with the sampled variances
from the .noise deck (0.80 to 0.82 of kT/C for every capacitor at tt), and it is an estimate.

The planted fault that puts CE's V2-side switch on p1d in place of p2d left the model at 501.62 kHz,
because the model keeps the switches on their intended phases, while the transistor filter rang at
517.20 kHz with Q 20.6, so fp_error_pct rose to 3.01 at tt (same command on the patched copy).

The planted amplifier fault types the output stage's diode load twice as wide. With its return held by
the regulator, the wide load carries twice the current at the same gate-source voltage, so its gm
doubles and the second stage's gain gm5/gm9 halves: amp_dc gave 52.27 to 55.05 V/V at the four corners
(schematic). The model at A = 53.86 (the tt figure) and otherwise nominal parameters rings at
495.47 kHz with Q 5.211, against 499.67 kHz and Q 4.990 at A = 100.73 (`python3 -c` on
tresq.model.with_gain and nominal()), so the prewarp, set for a gain of 100, leaves fp 0.8 % low.

## 6. Limitations

The model does not carry charge injection or clock feedthrough of the switches, the signal charge that
the plates put on vcmi within each phase (vcmi and vcma are ideal), the resistance of the static trim switches, the finite edges of
the clocks, or any nonlinearity other than the amplifier's DC curve. An amplifier output is an ideal
source behind its two poles, so its load counts only through the GBW and second pole given for the phase.
The noise is an estimate from sampled variances and does not include the amplifiers' own noise between
samples.

## 7. Verification

The tests in tests/test_model.py run in about 2 s. They check the published conventional errors, the
GOC errors against gain on both sets, the first-order Q error of the published prewarp, the settled
limit against the charge solver, the direction of settling errors, the amplifier gain and unity-gain
frequency in each phase, the mismatch draws, THD, the ring-down fit, the noise of the input sample, the
trim curve, the unit counts and the refusal of bad parameters.
