# TRESQ

TRESQ is a trimmed switched-capacitor bandpass biquad for the low-IF channel of a radio receiver on
SKY130. It is centred at 500 kHz with a Q of 5 and 0 dB peak gain, sampled at 10 MHz, and runs from
1.62 to 1.98 V over -40 to 85 C. The filter is the Fleischer-Laker E-type bandpass biquad built from a
Nagaraj inverting integrator and a Ki noninverting integrator. Both are gain- and offset-compensated
around two-stage amplifiers whose DC gain of 100 is set by device ratios, so the integrating
capacitors are prewarped for that gain and CE is corrected for Q. A 5-bit array trims CE, and a test
sequencer rings the filter from a charge step for production test.

## 1. Block diagram

The signal path and the test path are shown below. Capacitors are MiM unit arrays (71.5 fF units,
every unit its own instance).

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

## 2. Results

The table gives each locked row and each row of the project's own configuration at every corner. The
figures come from one run of `.ci/run` on a clean clone at commit e6c03e7 (2026-12-25, 8 cores); its
end is in section 5. Every figure of signoff/tresq.toml comes from the schematic with estimated wire
loads (every array with the drawn units' plate fringe of 4.0 fF a unit), because that configuration
does not take the Ki core's layout. The ki_pm figures come from the extracted Ki core
(signoff/ki_core.toml in the same run).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical, fp (kHz) | 495 to 505 | 498.56 | 498.85 | 503.03 | 499.88 | met |
| fp_mismatch (kHz), 8 samples at tt | 495 to 505 | 497.93 to 499.28 | | | | met |
| q_untrimmed (stretch) | printed | 5.334 | 5.269 | 5.273 | 5.223 | printed |
| supply_current (mA) | 5 or less | 4.453 | | | | met |
| trim code chosen | | 23 | 21 | 21 | 20 | |
| q_trimmed, q_trimmed_stretch | 4.75 to 5.25, 4.9 to 5.1 | 4.946 | 4.988 | 4.976 | 4.980 | met |
| fp at the chosen code (kHz) | | 499.09 | 499.36 | 503.55 | 500.27 | |
| gain_trimmed (dB) | -0.5 to 0.5 | 0.222 | 0.271 | 0.193 | 0.274 | met |
| amp_gain (V/V) | 92 to 108 | 100.73 | 100.66 | 104.37 | 98.45 | met |
| amp_gain_mismatch (V/V), 16 samples at tt | 92 to 108 | 98.00 to 104.39 | | | | met |
| amp_pm (deg) | 55 or more | 61.96 | 64.05 | 62.05 | 60.79 | met |
| ki_pm (deg), extracted Ki core | 55 or more | 61.82 | 63.45 | 62.04 | 60.25 | met |
| seq_failures, seq_reset_unknowns | 0 | 0, 0 | | | | met |
| seq_route_violations | 0 | 0 | | | | met |
| seq_setup_slack, seq_hold_slack (ns) | 0 or more | 36.05, 0.199 | | | | met |
| escape_recovery (ns) | 100 or less | 34.56 | 30.70 | 50.57 | 40.18 | met |
| release_balance (mV) | 40 or less | 20.14 | 20.99 | 20.78 | 23.80 | met |
| release_vcm (mV) | 5 or less | 3.22 | 3.22 | 3.29 | 2.18 | met |
| regulator_pm_vcmi (deg) | 45 or more | 50.49 | 63.68 | 53.82 | 45.32 | met |
| regulator_pm_ret (deg) | 45 or more | 66.35 | 60.69 | 66.43 | 68.39 | met |
| startup_settle (us) | 5 or less | 3.671 | 3.916 | 3.936 | 3.396 | met |
| testbus_flatness (%) | 0.1 or less | 0.0307 | 0.0172 | 0.0270 | 0.0487 | met |

The Ki core is drawn in Magic by layout/ki_core.tcl (0.250 mm2, DRC clean, LVS match) and described in
doc/ki_core_layout.md. Of the four planted faults of that run, three were caught: the amplifier load
typed twice as wide (amp_gain), an inject of two periods (seq_failures) and a CB unit wired into the CC
array (lvs). CE's V2-side switch on p1d moved the model bench's fp_error_pct to 2.90 % at tt, 2.91 % at
ss_hot and 3.27 % at ff_hot, but model_fp fails without it too, so signoff counts it as not caught
(signoff/pending).

Every row of the specification on transistors is met at the four corners and over mismatch on the
schematic. The regulator of vcmi keeps 45.32 degrees at ff_hot, 0.32 degrees above its row. With the
extracted Ki core in place of its schematic the filter rings at 494.10 kHz with Q 5.759 at tt, 494.80
kHz and 5.512 at ss_cold, 508.35 kHz and 4.711 at ss_hot and 494.25 kHz and 5.666 at ff_hot (the
ring-down of `make extracted`, 2026-12-25, on the netlists of commit e6c03e7, extracted), a spread of 2.9 % that the fp row's 2 %
cannot hold. A capacitor correction taken from that run centred the extracted filter at tt (499.71 kHz) but
left it at 512.99 kHz at ss_hot, so it was withdrawn (doc/notes/ki-core-track-coupling.md and
signoff/pending). The specification's fp row with the core extracted is not met yet.

### 2.1 Model

The model bench in the same CI run (block benches and the transistor ring-down on the schematic,
model figures from tresq.model) gave the following figures.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| model_fp (%) | 0.3 or less | 0.636 | 0.457 | 1.384 | 0.365 | open |
| model fp (kHz), Q | | 501.73, 4.753 | 501.13, 4.796 | 496.07, 5.575 | 501.70, 4.766 | |
| thd_stretch (dBc), model | -50 or less | -51.63 | -50.25 | -51.02 | -52.20 | printed |

The planted fault that puts CE's V2-side switch on p1d moved fp_error_pct to 2.90 % at tt. The model,
its known answers and the attempts on model_fp are in doc/model.md and doc/notes/model-fp-agreement.md.

## 3. Getting started

Two commands run the main bench at the typical corner and pass the tests:

```
make sim BENCH=ringdown CORNER=tt
make test
```

`make netlist` types the SPICE of every xschem leaf into build/netlist, `make rtl` compiles the
sequencer for ngspice's d_cosim, `make layout` draws the Ki core with Magic, and `make ci` is the test
command of CI (`.ci/run`). The project needs the `signoff` command, which runs every bench at the
corners of the specification and judges each figure. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failing item is listed in signoff/pending.

## 4. Repository

The project is laid out by view, as the following table shows.

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols (amp, levels, sw, swb, clkgen, ce_trim, inbranch, testbus, ki_core) |
| spice/ | hand-written levels above the leaves (nagaraj, tresq) and the generated unit arrays |
| layout/ | Magic script of the drawn Ki core and its picture script |
| rtl/ | the test sequencer in SystemVerilog |
| benches/ | ngspice decks and command benches |
| tresq/ | Python: charge solver, z-domain model (model.py) and its bench, capacitor synthesis, ring-down fit, bench measurements |
| tools/ | generators of the regular schematics and arrays (each output says it is generated), and the datasheet's plot script (`make plots`) |
| flow/ | OpenROAD flow set-up of the sequencer (seq/), and the configurations of `make crossings` (crossings/), `make tone` (tone/) and `make trim-codes` (trim/), which CI does not run |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, the sequencer testbench, planted faults |
| doc/ | datasheet, design review, headroom and switch tables, design notes |

## 5. CI time

The last clean-clone run of `.ci/run` (commit e6c03e7, 2026-12-25, 8 cores) is the run of section 2.
It took 89.4 minutes of wall time (5366 s from clone to verdict), under the 120-minute stop, and exited
0: signoff/ki_core.toml ended in SIGNOFF PASS and signoff/tresq.toml in SIGNOFF OPEN, whose
specification phase took 75.0 minutes and whose only open items are model_fp and the planted model
fault, both in signoff/pending. The 45-minute budget and the 30-minute aim are not met (signoff/pending,
row ci_time).
The table gives the runs of each bench and their time, read from the "Total analysis time" in each
run's own log, which counts wall time: signoff kept 16 runs going on the 8 cores, so each figure is
about two and a half times what the same run takes alone (a ring-down alone: 800 to 1150 s at the
four corners).

| bench | runs | analysis minutes each | analysis minutes in all |
|---|---|---|---|
| ringdown | 4 corners and 8 mismatch samples | 37.3 to 43.2 | 467.3 |
| trim | 4 corners, 3 decks each | 70.9 to 74.8 | 288.9 |
| model | 4 corners, 6 decks each | 24.5 to 26.6 | 100.9 |
| release | 4 corners, 2 decks each | 19.1 to 22.3 | 83.9 |
| amp_loop | 4 corners | 2.7 to 2.9 | 11.2 |
| ki_loop (signoff/ki_core.toml, beside it) | 4 corners | 2.5 to 3.2 | 11.7 |
| escape, regulators, startup | 4 corners each | under 0.3 | 1.6 |
| amp_dc, testbus, seq_bench, seq_flow | 4 corners each, amp_dc also 16 samples; 1 each | not printed by their decks | |

The planted faults of signoff/tresq.toml took 13.9 minutes after the specification's runs, the model
fault's four corners at once. The integrator, vcmi_kick and headroom benches hold no row, so
`signoff run` does not run them.

The work is about 550 minutes of a single quiet core, 210 of them in the ringdown bench's twelve
ring-downs, 190 in the trim chains, 76 in the model bench and 60 in the release bench, and the
machine gives about six quiet cores' worth when all eight are busy. Where a ring-down spends its time
is in doc/notes/ci-ringdown-time.md: about 70 % of it evaluates the kit's transistors, and the clock
generator's chain of gates sets about 40 % of the time points.
