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
            CJ (37)                CB' (515)                       CD' (509)
 vin --[inbranch]--+--S2--[Ki integrator, amp 2]--V2--+--CC (131)--S1--[Nagaraj integrator, amp 1]--V1
                   |        (noninverting, p1)        |  CE (88 + trim)      (inverting, p2)          |
                   +-----------------CA (194) <----------------------------------------------------------+
                                                       |
                                           vout = V2 --+--[testbus mux + AC-coupled follower]-- tbus
   clk --[clkgen]-- p1 p1d p2 p2d       vcm, ibias --[levels]-- vcmi, bias lines
   rst_n test sel --[seq (RTL)]-- in_en inject rst_int bus_en bus_sel ring       trim[4:0] --[ce_trim]
```

## 2. Results

The table gives each locked figure with the run that made it. Figures come from the schematic
(transistor level with estimated wire loads) unless marked. A row not met stands in
signoff/pending with its reason.

The figures below come from one whole `signoff run signoff/tresq.toml` through `.ci/run` on a clean
clone (2026-12-24, 8 cores), on the schematic with estimated wire loads. No block is drawn yet, so no
figure comes from an extracted layout, and no figure comes from the model.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| amp_gain (V/V) | 92 to 108 | 99.21 | 101.82 | 103.59 | 95.00 | met |
| amp_gain_mismatch (V/V), 16 samples at tt | 92 to 108 | 95.05 to 102.78 | | | | met |
| seq_failures, seq_reset_unknowns | 0 | 0, 0 | | | | met |
| seq_route_violations | 0 | 0 | | | | met |
| seq_setup_slack, seq_hold_slack (ns) | 0 or more | 36.03, 0.204 | | | | met |
| function_typical, fp (kHz) | 495 to 505 | no value | no value | no value | no value | open: reset |
| fp_mismatch (kHz), 8 samples at tt | 495 to 505 | no value | | | | open: reset |
| supply_current (mA) | 5 or less | 4.23 printed, row no value | | | | open: reset |
| q_untrimmed (stretch) | printed | no value | no value | no value | no value | open: reset |
| q_trimmed, gain_trimmed | 4.75 to 5.25, -0.5 to 0.5 dB | no value | no value | no value | no value | open: trim decks |
| amp_pm (deg) | 55 or more | no value | no value | no value | no value | open: reset |
| model_fp, thd_stretch | 0.3 %, -50 dBc | not built | | | | open: model |

Both planted faults were caught in the same run: the amplifier load typed twice as wide gave
50.4 to 54.7 V/V (amp_gain), and an inject of two periods gave 376 failures (seq_failures).

The ring-down runs at every corner and shows the whole filter clocked by the sequencer, but it does
not ring as a small-signal biquad yet: reset leaves V2 at the 1.8 V rail, so the filter swings rail to
rail (doc/notes/tresq-reset-fight.md). The trim bench's decks stop at the first cell outside ki_core
(doc/notes/trim-command-netlist.md). Both fixes are written down and not yet run. The amplifier alone
meets its gain at every corner and over mismatch, with 60.5 to 88.7 degrees of phase margin and
41.7 MHz or more of GBW in its own stability bench (benches/amp_stab.sp, doc/headroom.md).

## 3. Getting started

Two commands run the main bench at the typical corner and pass the tests:

```
make sim BENCH=ringdown CORNER=tt
make test
```

`make netlist` types the SPICE of every xschem leaf into build/netlist, `make rtl` compiles the
sequencer for ngspice's d_cosim, and `make ci` is the test command of CI (`.ci/run`). The project needs
the `signoff` command, which runs every bench at the corners of the specification and judges each
figure. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is
listed in signoff/pending.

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
| flow/seq/ | OpenROAD flow set-up of the sequencer |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, the sequencer testbench, planted faults |
| doc/ | datasheet, design review, headroom and switch tables, design notes |

## 5. CI time

The CI run above took 60.5 minutes of wall time and 401 CPU-minutes on 8 cores, which misses the
30-minute aim. The CPU time of each bench run, read from the process table during that run, is given
below.

| bench | runs | CPU minutes each | note |
|---|---|---|---|
| ringdown | 4 corners and 8 mismatch samples | about 30 | 22.5 us of the whole filter |
| amp_loop | 4 corners | about 20 | 8.7 us with 0.5 ns steps |
| trim | 4 corners | under 1 | stops at once (see above); about 60 once it runs |
| integrator | 4 corners | 5 to 8 | 5 us of both integrators alone at reltol 1e-4, CPU from each run's log |
| amp_dc | 4 corners and 16 samples | under 1 | |
| seq_flow | 1 | 2 | OpenROAD on 2 to 8 cores |
| seq_bench, faults | 1 each | under 1 | |

Once the trim bench runs, its two ring-downs and its tone add about 240 CPU-minutes, with a critical
path of about 55 minutes, so the whole CI will take about 100 minutes on 8 cores.
