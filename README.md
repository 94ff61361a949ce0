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
figures come from one `signoff run` of signoff/tresq.toml and signoff/ki_core.toml through `.ci/run` on
a clean clone (2026-12-24, 8 cores, exit 0, SIGNOFF PASS for ki_core and SIGNOFF OPEN for tresq). Every
figure of signoff/tresq.toml comes from the schematic with estimated wire loads, because that
configuration does not yet take the Ki core's layout. The ki_pm figures come from the extracted Ki core.
No figure comes from the model, which is not built. A row not met stands in signoff/pending with its
reason; where the ring-down fit refused a record for its residual, the figure in brackets is the fit of
that record with the guard lifted (V1 and V2), read from the same run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical, fp (kHz) | 495 to 505 | 501.15 | (517.0, 517.5) | (494.3, 494.7) | (488.5, 489.7) | tt met; fp open |
| fp_mismatch (kHz), 8 samples at tt | 495 to 505 | (494.2 to 507.0), 6 of 8 over the fit guard | | | | open |
| q_untrimmed (stretch) | printed | 4.954 | (4.67, 4.47) | (4.99, 5.11) | (3.55, 3.78) | printed |
| supply_current (mA) | 5 or less | 4.16 | | | | met |
| q_trimmed, stretch (code) | 4.75 to 5.25, 4.9 to 5.1 | 5.075 (15) | no value | no value | no value | tt met; open |
| gain_trimmed (dB) | -0.5 to 0.5 | 1.460 | no value | no value | no value | open |
| amp_gain (V/V) | 92 to 108 | 100.7 | 100.7 | 104.4 | 98.16 | met |
| amp_gain_mismatch (V/V), 16 samples at tt | 92 to 108 | 96.08 to 103.7 | | | | met |
| amp_pm (deg) | 55 or more | 63.24 | 64.08 | 61.98 | 63.38 | met |
| ki_pm (deg), extracted Ki core | 55 or more | 65.17 | 67.38 | 65.15 | 63.36 | met |
| model_fp, thd_stretch | 0.3 %, -50 dBc | not built | | | | open |
| seq_failures, seq_reset_unknowns | 0 | 0, 0 | | | | met |
| seq_route_violations | 0 | 0 | | | | met |
| seq_setup_slack, seq_hold_slack (ns) | 0 or more | 36.05, 0.199 | | | | met |
| escape_recovery (ns) | 100 or less | 43.08 | 33.78 | 67.78 | 46.57 | met |
| release_balance (mV) | 40 or less | 26.06 | no value | 21.29 | 32.76 | open at ss_cold |
| release_vcm (mV) | 5 or less | 3.32 | no value | 3.22 | 2.20 | open at ss_cold |
| regulator_pm_vcmi (deg) | 45 or more | 64.58 | 64.97 | 68.38 | 64.40 | met |
| regulator_pm_ret (deg) | 45 or more | 66.46 | 60.98 | 66.50 | 68.47 | met |
| startup_settle (us) | 5 or less | 3.589 | 3.832 | 3.853 | 3.319 | met |
| testbus_flatness (%) | 0.1 or less | 0.0306 | 0.0172 | 0.0271 | 0.0486 | met |

The ki_pm figures come from the extracted netlist in the same CI run. The Ki core is drawn in Magic by
layout/ki_core.tcl (0.204 mm2, DRC clean, LVS match) and described in doc/ki_core_layout.md. All three
planted faults were caught: the amplifier load typed twice as wide (amp_gain), an inject of two periods
(seq_failures) and a CB unit wired into the CC array (lvs).

The filter meets fp at tt, where its capacitor set was corrected from the transistors, and misses it
at the other corners and over mismatch. The integrator bench (benches/integrator.sp, `make sim
BENCH=integrator`, not run in CI because it holds no row) traced the spread to the signal charge that
the plates put on vcmi within each phase and to its low-pass vcma, which the offset storage does not
cancel (doc/notes/fp-corners-references.md). The same path gives the Q excess that makes the peak gain
1.46 dB high after trim. At ss_cold the release bench saw the sequencer count repeated p1 edges from
d_cosim (doc/notes/release-double-edge.md).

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
| tresq/ | Python: charge model, capacitor synthesis, ring-down fit, bench measurements |
| tools/ | generators of the regular schematics and arrays (each output says it is generated) |
| flow/ | OpenROAD flow set-up of the sequencer (seq/), and the configurations of `make crossings` (crossings/) and `make tone` (tone/), which CI does not run |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, the sequencer testbench, planted faults |
| doc/ | datasheet, design review, headroom and switch tables, design notes |

## 5. CI time

The sign-off run above took 36.9 minutes of wall time on 8 cores (2212 s from clone to verdict, with
one other ngspice run on the machine), under the 45-minute budget and over the 30-minute aim. The
table gives the runs of each bench and their CPU time, read from the "Total analysis time" in each
run's own log. amp_loop's log prints the time of its last analyses only.

| bench | runs | CPU minutes each | CPU minutes in all |
|---|---|---|---|
| ringdown | 4 corners and 8 mismatch samples | 8.3 to 12.5 | 117.8 |
| trim | 4 corners (3 decks at tt, 1 at the others, which stop at the fit) | 4.5 to 13.2 | 55.5 |
| release | 4 corners, 2 decks each (1 at ss_cold, which stopped) | 3.0 to 4.8 | 24.4 |
| amp_loop | 4 corners | 1.6 to 2.5 | 6.6 |
| ki_loop (signoff/ki_core.toml) | 4 corners | about 1 | about 4 |
| amp_dc, escape, regulators, startup, testbus | 4 corners each, amp_dc also 16 samples | under 1 | |
| seq_bench, seq_flow, faults | 1 each | under 2 | |
