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
            CJ (31)                CB' (517)                       CD' (511)
 vin --[inbranch]--+--S2--[Ki integrator, amp 2]--V2--+--CC (156)--S1--[Nagaraj integrator, amp 1]--V1
                   |        (noninverting, p1)        |  CE (89 + trim)      (inverting, p2)          |
                   +-----------------CA (163) <----------------------------------------------------------+
                                                       |
                                           vout = V2 --+--[testbus mux + AC-coupled follower]-- tbus
   clk --[clkgen]-- p1 p1d p2 p2d       vcm, ibias --[levels]-- vcmi, bias lines
   rst_n test sel --[seq (RTL)]-- in_en inject rst_int bus_en bus_sel ring       trim[4:0] --[ce_trim]
```

## 2. Results

The table gives each locked figure with the run that made it. Figures come from the schematic
(transistor level with estimated wire loads) unless marked. A row not met stands in
signoff/pending with its reason.

RESULTS_TABLE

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
| rtl/ | the test sequencer in SystemVerilog |
| benches/ | ngspice decks and command benches |
| tresq/ | Python: charge model, capacitor synthesis, ring-down fit, bench measurements |
| tools/ | generators of the regular schematics and arrays (each output says it is generated) |
| flow/seq/ | OpenROAD flow set-up of the sequencer |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, the sequencer testbench, planted faults |
| doc/ | datasheet, design review, headroom and switch tables, design notes |

## 5. CI time

CI_TABLE
