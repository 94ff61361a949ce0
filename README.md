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
figures come from one run of `.ci/run` on a clean clone at commit 600846d (2026-12-27, 8 cores); its
end is in section 5. Every figure of signoff/tresq.toml comes from the schematic with estimated wire
loads (every array with the drawn units' plate fringe of 4.0 fF a unit), because that configuration
does not take the Ki core's layout. The ki_pm figures come from the extracted Ki core
(signoff/ki_core.toml in the same run). The two rows marked "Ki core extracted" come from the ring-down
of `make extracted` (2026-12-25, on the netlists of commit e6c03e7, extracted) at code 16. The trim
code, Q after trim and peak gain after trim are for a code chosen at each corner by the trim bench, on
the schematic, from 30-cycle ring-downs and a tone read over 40 cycles in the run that confirms the
code. With 200-cycle trim ring-downs (clean-clone CI at e6c03e7) the bench chose code 20 at ff_hot,
with Q 4.980 and 0.274 dB, and the same codes elsewhere. The fp, q_untrimmed and supply rows come from
the ringdown bench's 200-cycle ring-downs. The ring-down and confirming decks take TEST's synchroniser
and the reset at ngspice's truncation-error tolerance of 7 and go back to 1 one period before release,
for release, settling, inject, ring and tone (doc/notes/ci-short-runs.md, fifth cut). With the whole
run at 1 (clean-clone CI at 92cc88f) fp was 498.56, 498.85, 503.03 and 499.88 kHz, within 0.02 % of
the figures below, Q untrimmed 5.334, 5.269, 5.273 and 5.223, and Q after trim and peak gain 4.943,
4.996, 4.985 and 4.938 and 0.206, 0.285, 0.187 and 0.181 dB with the same codes. The eight mismatch
samples ring 30 cycles, the short mismatch run of the CI check; with 40 cycles (CI at 92cc88f) they
rang at 498.07 to 498.88 kHz, and with 200 (clean-clone CI at 7b39261) at 497.93 to 499.28 kHz.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical, fp (kHz) | 495 to 505 | 498.49 | 498.84 | 503.08 | 499.97 | met |
| fp_mismatch (kHz), 8 samples at tt, 30 cycles | 495 to 505 | 498.22 to 498.68 | | | | met |
| fp (kHz), Ki core extracted, code 16 | 495 to 505 | 494.10 | 494.80 | 508.35 | 494.25 | not met |
| Q, Ki core extracted, code 16 | printed | 5.759 | 5.512 | 4.711 | 5.666 | printed |
| q_untrimmed (stretch) | printed | 5.342 | 5.255 | 5.273 | 5.213 | printed |
| supply_current (mA) | 5 or less | 4.453 | | | | met |
| trim code chosen | | 23 | 21 | 21 | 21 | |
| q_trimmed, q_trimmed_stretch | 4.75 to 5.25, 4.9 to 5.1 | 4.943 | 5.028 | 4.982 | 4.935 | met on the schematic |
| fp at the chosen code (kHz) | | 499.13 | 499.61 | 503.55 | 500.01 | |
| gain_trimmed (dB) | -0.5 to 0.5 | 0.207 | 0.310 | 0.183 | 0.171 | met on the schematic |
| amp_gain (V/V) | 92 to 108 | 100.73 | 100.66 | 104.37 | 98.45 | met |
| amp_gain_mismatch (V/V), 16 samples at tt | 92 to 108 | 98.00 to 104.39 | | | | met |
| amp_pm (deg) | 55 or more | 62.01 | 64.02 | 62.05 | 60.74 | met |
| ki_pm (deg), extracted Ki core | 55 or more | 61.84 | 63.48 | 61.99 | 60.25 | met |
| seq_failures, seq_reset_unknowns | 0 | 0, 0 | | | | met |
| seq_route_violations | 0 | 0 | | | | met |
| seq_setup_slack, seq_hold_slack (ns) | 0 or more | 36.05, 0.199 | | | | met |
| escape_recovery (ns) | 100 or less | 34.56 | 30.70 | 50.57 | 40.18 | met |
| release_balance (mV) | 40 or less | 20.12 | 20.99 | 20.76 | 23.79 | met |
| release_vcm (mV) | 5 or less | 3.24 | 3.28 | 3.30 | 2.17 | met |
| regulator_pm_vcmi (deg) | 45 or more | 50.49 | 63.68 | 53.82 | 45.32 | met |
| regulator_pm_ret (deg) | 45 or more | 66.35 | 60.69 | 66.43 | 68.39 | met |
| startup_settle (us) | 5 or less | 3.671 | 3.916 | 3.936 | 3.396 | met |
| testbus_flatness (%) | 0.1 or less | 0.0307 | 0.0172 | 0.0270 | 0.0487 | met |

The Ki core is drawn in Magic by layout/ki_core.tcl (0.250 mm2, DRC clean, LVS match) and described in
doc/ki_core_layout.md. Of the four planted faults of that run, three were caught: the amplifier load
typed twice as wide (amp_gain), an inject of two periods (seq_failures) and a CB unit wired into the CC
array (lvs). CE's V2-side switch on p1d moved the model bench's fp_error_pct to 2.61 % at tt, 2.61 % at
ss_hot and 3.02 % at ff_hot, and at ss_cold the faulty ring failed the fit's 1 % guard, but model_fp
fails without it too, so signoff counts it as not caught (signoff/pending).

Every row of the specification on transistors is met at the four corners and over mismatch on the
schematic, Q after trim and peak gain after trim with the code chosen at each corner. The regulator of
vcmi keeps 45.32 degrees at ff_hot, 0.32 degrees above its row. With the extracted Ki core in place of
its schematic fp spreads by 2.9 % over the corners, which the fp row's 2 % cannot hold, so that row is
not met with the drawn core yet. A capacitor correction taken from that run centred the extracted
filter at tt (499.71 kHz) but left it at 512.99 kHz at ss_hot, so it was withdrawn
(doc/notes/ki-core-track-coupling.md and signoff/pending). With the drawn Ki core, Q at a fixed code
falls from 5.512 at ss_cold to 4.711 at ss_hot (code 16), a ratio of 1.17 where the row's window spans
5.25 / 4.75 = 1.105, so a trim code that is set once and held fails Q after trim (4.75 to 5.25) at one
end of the temperature range, and the row is not met with the drawn core. Peak gain after trim with a
held code was not run on the drawn core.

### 2.1 Model

The model bench in the same CI run (block benches and the 30-cycle transistor ring-down on the
schematic, model figures from tresq.model) gave the following figures.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| model_fp (%) | 0.3 or less | 0.658 | 0.418 | 1.352 | 0.445 | open |
| model fp (kHz), Q | | 501.73, 4.753 | 501.13, 4.796 | 496.07, 5.575 | 501.70, 4.766 | |
| thd_stretch (dBc), model | -50 or less | -51.63 | -50.25 | -51.02 | -52.20 | printed |

The planted fault that puts CE's V2-side switch on p1d moved fp_error_pct to 2.61 % at tt. The model,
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

The clean-clone run of `.ci/run` at commit 600846d (2026-12-27, 8 cores, empty HOME) is the run of
section 2. It started at 14:07 and took 67.5 minutes of wall time (4051 s from clone to verdict),
under the 120-minute stop, and exited 0. Its Python tests passed (341), signoff/ki_core.toml ended in
SIGNOFF PASS, and signoff/tresq.toml ended in SIGNOFF OPEN, whose only open items are model_fp and the
planted model fault, both in signoff/pending. Its specification phase took 61.7 minutes (3702 s) and
its planted faults 4.8 minutes (285 s), the model fault's four corners at once. The 45-minute budget
and the 30-minute aim are not met (signoff/pending, row ci_time).

The table gives the runs of each bench and their time, read from the "Total analysis time" in each
run's own log, which counts wall time. signoff kept sixteen runs of the filter and one of the Ki core
going on the 8 cores, so each figure is several times what the same run takes alone. The ringdown and
trim decks take their first 3.6 us, TEST's synchroniser and the reset, at ngspice's truncation-error
tolerance of 7 and the rest at 1; the release decks run at 1 throughout.

| bench | runs | analysis minutes each | analysis minutes in all |
|---|---|---|---|
| ringdown | 4 corners, 24.2 us each | 58.4 to 61.5 | 237.9 |
| ringdown | 8 mismatch samples, 7.2 us each | 23.4 to 24.3 | 191.3 |
| trim | 4 corners: a 30-cycle ring-down at code 16 (7.2 us), then one 12.7 us run at the chosen code (30-cycle ring-down, then the tone) | 53.2 to 56.5 | 217.0 |
| release | 4 corners and 2 rails, one 7.2 us deck each | 10.3 to 17.3 | 113.5 |
| model | 4 corners, 6 decks each with a 30-cycle ring-down | 19.9 to 22.4 | 82.5 |
| amp_loop | 4 corners | 2.9 to 3.3 | 12.4 |
| ki_loop (signoff/ki_core.toml, beside it) | 4 corners | 1.6 to 3.3 | 9.7 |
| escape, regulators, startup | 4 corners each | under 0.5 | 2.1 |
| amp_dc, testbus, seq_bench, seq_flow | 4 corners each, amp_dc also 16 samples; 1 each | not printed by their decks | |

The mismatch samples and the trim ring-downs at code 16 ended at 25 to 29 minutes, the model runs at
46 to 48, the trim chains at 55 to 58, the release runs at 56 to 58 and the corner ring-downs at 60 to
63 minutes, which ended the specification phase. The integrator, vcmi_kick and headroom benches hold
no row, so `signoff run` does not run them.

The clean-clone CI at 92cc88f took 104.4 minutes and that at b49cab4 101.5, both here, and on the
landing machine the CI at b49cab4 did not end within the stop. This run differs from them in two
ways (doc/notes/ci-short-runs.md, fifth cut): the reset of every ring-down and confirming run at a
tolerance of 7, which on copies of a 30-cycle run side by side took 25 to 31 % less time, and 30-cycle
mismatch samples in place of 40. Much of the rest of the gain is the pace of the machine that
afternoon: a one-thread 2 us slice of the tt ring-down with the whole deck at 1 (the deck of the CI
at b49cab4, schematic) took 79.3 s of analysis alone at 15:21, just after this run, against 136 s on
the morning of the run at 92cc88f. At that morning's pace this run would take longer than 67.5
minutes. A second clean-clone run, of commit e4e2063, which changes only documents and
signoff/pending after 600846d, started at 15:27 and took 46.7 minutes (2801 s), exited 0 and gave
every figure of the first to the last digit, with a specification phase of 40.7 minutes and planted
faults of 5.2. The same slice took 78.3 s alone just after it, so the two runs ran at one
single-thread pace while the eight cores together gave about 1.45 times as much work in the second. Earlier runs
are recorded in the same note: at e6c03e7 (89.4 minutes, with 200-cycle trim and model ring-downs,
2026-12-25), at 04a66e9 (205.5 minutes), at f2d9196 (128.2 minutes), at a8773f3 (twenty-four runs at
once, stopped at 95 minutes with no ring-down ended), at c9fb829 (114.7 minutes), at 7b39261 (125.5
minutes), at 92cc88f (104.4 minutes) and at b49cab4 (101.5 minutes). `make signoff` keeps sixteen.

The pace of this machine changes from hour to hour by up to two times, as the slice above shows, so
a CI time tells the pace of its hour as much as its work. The four corner ring-downs (97 us, 200
cycles each) are the longest runs and ended the specification phase, and where a ring-down spends its
time is in doc/notes/ci-ringdown-time.md: about 70 % of it evaluates the kit's transistors, and with
ideal phases in place of the clock generator a slice of it takes about 36 % less time. A faster
whole-filter transient is the path that remains to the budget.
