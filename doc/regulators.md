# Regulator loops and start-up

## 1. Design

Two kinds of feedback loop sit inside the bias network. In `levels`, vcmi is driven by the PMOS pass
device M7. The replica M8 drops vcmi by one input-pair Vgs onto the node vshift, and the common-gate
error amplifier M9 (load M10, 80 uA) compares vshift with the tail level and drives the gate of M7. vcmi
is held by M19, about 1 nF of NMOS gate under the MiM, by C1 (10 pF) and by the R2/C3 damping branch
(150 ohm, 40 pF). M18 draws a standing 200 uA from vcmi, so M7 runs at about four times the
transconductance that M8 alone would give it. R4 (30 kohm) in series with C7 (2 pF) from the error
amplifier output to vdd caps that amplifier's gain above about 2.7 MHz, which places the crossover
where the vcmi node still has phase to spare (doc/notes on the vcmi phase margin and on vcmi settling
within a phase). The branch carries no DC current. M10 and M6, which feeds the M5 replica of M9,
take their gate from pbias_local, a copy of the pbias diode (M20, M21, 20 uA) held by C8 (20 pF). No
amplifier loads it, so the dip of pbias when the amplifiers leave the rail does not move M8's current
or vcmi (doc/notes on escape recovery and pbias).

In each amplifier, the return ret of the output diode load M9 is driven by the pass device M11. The
shifter M12 brings ret down to the common-gate error amplifier M13, which is referred to retbias and
loaded by M14, and drives the gate of M11.

Every bias comes from the 10 uA at `ibias`, so start-up is paced by that current charging the gates on
nbias, pbias and pbias_local. No start-up circuit is used.

## 2. Testbenches

`benches/regulators.sp` measures the loop gain of both loops in an AC analysis. Neither loop reaches a
port of its cell, so `make netlist` also writes a copy of each cell's netlist (`python3 -m tresq.probe`)
in which the gate of the pass device (levels M7, amp M11) sits on a net of its own. Each case is built
twice, with a series voltage source between the error amplifier output and the gate in one copy and a
shunt current into the gate in the other, and `python3 -m tresq.regulators loop` combines the two by
Middlebrook's double injection. The operating point is the normal one in both copies. The cases are
listed in the following table.

| case | loop | load |
|---|---|---|
| vcmi_plates | vcmi | both amplifiers on vcma through the tresq low-pass, in their integrating-phase loads, and the phase-2 plates (CA, Ch1, Cs2, 225 units) on vcmi, each behind the main device of a bootstrapped switch held on |
| vcmi_bare | vcmi | as vcmi_plates with every plate switch open |
| ret_p1 to ret_p4 | ret of one amplifier | its Cf, Cin and Cload of amplifier 1 integrating, amplifier 1 holding, amplifier 2 integrating and amplifier 2 holding (the phase table of amp_stab.sp), with the other amplifier beside it |

Each amplifier output is held at vcm by a servo that is limited to 50 mV at inn and works only near DC,
so the amplifier's own loop is closed through its capacitors as in the filter.

`benches/startup.sp` ramps vdd from 0 to its corner value in 1 us, with vcm (50 ohm feed, the IP's
decoupling) and the 10 uA bias present from the start with 1 ns edges. It holds levels, the vcma
low-pass, the phase-2 plates and both amplifiers. Each amplifier has its integrating-phase capacitors
with a resistor across each of equal time constant, and the divider's foot is a bench source chosen so
that the output rests at vcm. The run lasts 15 us. `python3 -m tresq.regulators startup` takes the mean
of the last 1 us as each level's final value and prints the latest time at which vcmi, nbias, pbias,
retbias or either ret is outside 1 % of it.

`benches/vcmi_kick.sp` holds levels with both amplifiers on vcma (their feedback as in the start-up
bench) and the phase-2 plates on vcmi, twice. One copy takes a single 2.5 pC pulse (2 ns) at 1 us. The
other takes one pulse per 100 ns period from 2 us on, its charge scaled by a 500 kHz sine sampled at
the pulse, which is how CA returns its charge with a 500 kHz V1. `python3 -m tresq.regulators kick`
prints the largest excursion within 45 ns of the single pulse, its residual 45 and 95 ns after the
pulse, and the amplitude of the 500 kHz tone in vcmi read 46 ns after each pulse of the train (the
last two modulation periods of a 12 us run), all per picocoulomb. The bench holds no row, and its
figures stand for how far vcmi has settled when a phase ends.

## 3. Results

The following table gives the figures of both benches on the schematic (transistors with estimated wire
loads), from `signoff sim signoff/tresq.toml regulators --corner CORNER --samples 0` and
`signoff sim signoff/tresq.toml startup --corner CORNER --samples 0` after `make netlist rtl`. Each
margin is the least over its cases. The worst ret case is ret_p2 at every corner, and the two vcmi
cases lie within 0.1 degrees of each other.

| corner | vcmi margin (deg) | vcmi crossover (MHz) | vcmi DC gain | ret margin (deg) | ret crossover (MHz) | ret DC gain | settle_us | last level |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 50.5 | 5.62 | 1550 | 66.4 | 288 | 213 | 3.67 | retbias |
| ss_cold | 63.7 | 5.11 | 672 | 60.7 | 281 | 142 | 3.92 | retbias |
| ss_hot | 53.8 | 4.93 | 976 | 66.4 | 254 | 101 | 3.94 | retbias |
| ff_hot | 45.3 | 4.93 | 1436 | 68.4 | 282 | 226 | 3.40 | retbias |

These figures come from the runs build/signoff/fix_regulators_CORNER and fix_startup_CORNER on the
schematic, with pbias_local in place. Against the same levels with M6 and M10 on pbias (runs
ref_regulators_CORNER) the vcmi margin moved by 0.05 degrees or less and the DC gain not at all.
Before M18 and M19 the vcmi loop crossed at 14.9 to 22.0 MHz with 65.3 to 70.4 degrees. The 1 nF moves the crossover down to about 5 MHz, and ff_hot keeps the least margin.
Without R4 and C7 the first vcmi loop had 32.8 degrees at tt, 38.5 at ss_cold, 35.8 at ss_hot and 29.4 at
ff_hot (vcmi_plates, same bench). retbias, which is fed from pbias, settles last at every corner,
0.04 to 0.56 us after pbias, and the two ret nodes settle together. vcmi settles within 1.9 to 2.6 us.

The kick bench gives the following figures (`signoff sim signoff/tresq.toml vcmi_kick --corner CORNER
--samples 0`, schematic, runs build/signoff/fix_kick_CORNER). With M6 and M10 on pbias the figures at
tt, ss_cold and ff_hot were the same to within 0.001 mV/pC (runs ref_kick_CORNER).

| corner | vcmi (V) | peak (mV/pC) | at 45 ns (mV/pC) | at 95 ns (mV/pC) | train at 46 ns (mV/pC) |
|---|---:|---:|---:|---:|---:|
| tt | 0.9460 | 1.071 | 0.048 | -0.271 | 0.079 |
| ss_cold | 0.9704 | 1.058 | 0.140 | -0.132 | 0.062 |
| ss_hot | 0.9066 | 1.090 | 0.168 | -0.240 | 0.048 |
| ff_hot | 0.9304 | 1.080 | 0.133 | -0.340 | 0.041 |

## 4. Limits

The probe copies are always typed from the schematic netlists, so these benches will not see an
extracted ki_core. The ret loop crosses unity near 250 to 290 MHz, where wire loads that the schematic
does not carry can cost margin, so it is to be run again on the extracted amplifier. The sampling
plates are a static phase-2 load, which stands for the switched load only near and below the clock
rate. The start-up bench runs without a clock, carries no test-bus follower on nbias, and its
amplifier feedback is a stand-in for the switched capacitors. Neither bench has been run at the
crossings (ff at 1.62 V and 85 C, sf, fs, and the passive corners against the transistors) or with
mismatch.
