.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the TRESQ plan and their cover
.. ---------------------------------------------------------------------------

======================
TRESQ plan review
======================

1. Findings
===========

The plan was read against the requirements by reviewers who had no part in it. Each finding below was
worked through a concrete case before it was accepted. The table gives the failing case, its severity,
the fix taken (or the reason for none) and the test or run that covers it. Where the cover is a bench
that does not yet meet its limit, the row in signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The capacitor values of the requirements are the published Q = 16, +10 dB set, so they give
       Q 16.0 and +10 dB instead of Q 5 and 0 dB.
     - blocks every filter row
     - The rows rule. The set is derived again for 500 kHz, Q 5 and 0 dB (CA, CB, CD kept), then CB and
       CD are prewarped and CE corrected on the project's own integrator equations.
     - tests/test_synthesis.py (published prewarp and the Q = 5 set)
   * - R2
     - At ss_cold the two switch thresholds add to about 2.0 V, so a transmission gate between 0.6 and
       1.2 V stays off.
     - blocks every row at ss_cold
     - No transmission gate in that band. Nodes at or below 0.55 V use NMOS switches (sw), nodes at the
       amplifier input level use bootstrapped NMOS switches (swb).
     - sw_ron bench at every corner (doc/switches.md)
   * - R3
     - With one common level no amplifier biases at ss_cold.
     - blocks every row at ss_cold
     - Two levels: vcm (0.45 V) for every signal plate, vcmi (about 0.93 V) for amplifier inputs, made
       by a replica in levels. Integrating and holding capacitors keep their own DC levels.
     - amp_dc at every corner, doc/headroom.md
   * - R4
     - A diode load returned to a plain follower carries the output signal current through the
       follower's 250 to 670 ohm and moves the stage gain.
     - blocks amp_gain
     - The output stage's return is a regulated node below 45 ohm up to 10 MHz, inside each amplifier.
     - amp_dc
   * - R5
     - A differential pair with diode loads and a single-ended take-off gives gm1 / (2 gm_L1).
     - blocks amp_gain
     - The factor of 2 is counted in the stage gains.
     - amp_dc
   * - R6
     - CE connected in both phases kicks V1 while the Nagaraj amplifier holds on a small capacitor, and
       resampling the holding capacitor would remove the damping.
     - blocks fp, Q and gain
     - CE and every trim unit connect between V2 and the Nagaraj summing node in phase 2 only and float
       in phase 1. An unused trim unit is held at its references.
     - ringdown, and the charge model of tresq/biquad.py
   * - R7
     - Phase margin was budgeted at one feedback factor and load, but the worst case is the highest
       feedback factor with the largest real load.
     - blocks amp_pm
     - The feedback factor and load of each amplifier in each phase are tabulated from the integrator
       netlists, and amp_loop breaks the loop in each phase with its real switches and capacitors.
       Its keepers hold floating nets only for the .op and .ac, and a run in which leakage moved a
       floating net is refused (19 degrees at ff_hot came from 1 Gohm keepers that leakage overcame).
     - amp_loop at every corner (61.98 to 64.08 degrees in the clean-clone CI run of 2026-12-24);
       ki_loop on the extracted Ki core
   * - R8
     - A GBW of 40 MHz at typical leaves 5.3 time constants at ss_hot with high capacitance.
     - costs fp margin
     - GBW of 40 MHz or more at ss_hot with the real loads.
     - ringdown at ss_hot
   * - R9
     - An NMOS bus follower on the V2 level is in triode at ss_cold, and a level-dependent gain biases
       the fitted Q.
     - blocks fp and Q readings at ss_cold
     - The selected output is AC-coupled into an NMOS follower whose gate is held at vdd until the
       ring starts, with its body on its source.
     - ringdown (bus tracking check)
   * - R10
     - A sequencer on the clock edge moved its outputs while phase 2 was still high, so part of the
       inject packet landed a cycle early.
     - costs Q and gain accuracy
     - The sequencer runs on p1, so its outputs move after p2d has fallen. The fit starts one cycle
       after inject.
     - ringdown (inject width check)
   * - R11
     - The ring-down-length runs of CI exceed the 30-minute aim at the plan's CPU figures.
     - costs CI time
     - CPU per run is measured and tabulated in the README. The trim bench confirms with one ring-down
       at the chosen code.
     - CI time table in the README
   * - R12
     - Budget slips (ring amplitude, CJ rounding, unit size, trim units).
     - cosmetic
     - Corrected in the unit table.
     - tests/test_synthesis.py

2. Second reading
=================

A second reading of the plan brought three more cases. Each held for the plan, and each is now met by
a check in the bench that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Peak gain came from the injected packet with in_en low, so a vin switch that never closes would
       pass every row, and a reset state 2 mV off the operating point starts a second ring that can
       move the packet reading by 0.6 dB.
     - blocks gain_trimmed
     - Peak gain is read from a tone at fp applied to vin at the chosen code, in normal operation once
       the confirming ring-down's test sequence has ended and in_en is back high, and the amplitude at
       vout is fitted beside the ring that the sequence leaves.
     - trim bench (gain_db)
   * - S2
     - fp was judged at code 16 only, while the trim moves fp by up to 0.26 %, so a corner at 504.2 kHz
       could leave the trim above 505 kHz unseen.
     - blocks fp after trim
     - The trim bench fails when the fp fitted at the chosen code lies outside 495 to 505 kHz.
     - trim bench (fp_khz)
   * - S3
     - No bench required the test bus to carry V1, so an open V1 leg of the mux or a swap of V1 and V2
       would pass every row.
     - blocks production test
     - The ring-down bench selects V2 and the trim bench's code-16 ring-down selects V1. Each fails
       unless tbus follows the selected output in amplitude and sign (gain 0.5 to 1.1, correlation of
       the sampled rings 0.99 or more).
     - ringdown, trim

3. Review of the first whole-filter landing
===========================================

The first landing was reviewed again with its ring-down waveforms, its timing and its netlists. The
table gives the eleven cases, the fix taken and the run that covers each. Figures are from the
schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Reset switches held V1 and V2 at vcm against amplifiers that rail at zero input, pulled the
       50 ohm vcm feed to 0.1 V and released both outputs from the 1.8 V rail.
     - blocks every filter row
     - No switch drives an amplifier output or vcm. In reset CC takes V1 and CA takes V2 with its
       phases exchanged, so each integrator is lossy through its own output while both amplifiers stay
       in their clocked loops. CE is parked on vcmi and CJ holds vcm.
     - release bench (rows release_balance, release_vcm); ringdown
   * - R14
     - CI took 60.5 min and a ring-down 8.7 CPU-min on the SPARSE solver.
     - costs CI time
     - KLU in the configuration, the decks of a command bench run one after another, and each long
       deck prints ngspice's own analysis time. A 24.2 us ring-down took 508 s of analysis at tt,
       over the 6 CPU-min aim (twenty attempts are recorded in doc/notes/ci-ringdown-time.md). The
       configurations run side by side, with sixteen one-thread runs of the filter and one of the Ki
       core at once, so that the trim chains start beside the ring-downs. The
       trim and model ring-downs are 30 cycles, the trim bench reads its tone in the run that confirms
       the code, the loop-gain decks clock 2.0 us before each held phase and the release fit takes 30
       cycles (doc/notes/ci-short-runs.md).
       The eight mismatch samples ring 30 cycles, each release rail is a run of its own, and the
       ring-down and confirming decks take the reset at a truncation-error tolerance of 7. The
       clean-clone CI runs at commits 600846d and e4e2063 (the same code) took 67.5 and 46.7 min on
       8 cores on one afternoon, under the 120-min stop and over the 45-min budget.
     - README CI table
   * - R15
     - The fit accepted 150 samples.
     - costs the fit's guard
     - The fit refuses a record shorter than its bench's count: 200 samples for the fp ring-down at
       the corners, and 30 for the short mismatch run of the eight mismatch samples and for the trim
       and model ring-downs.
     - tests/test_fit.py (199 of 200 and 29 of 30 samples fail)
   * - R16
     - The vcmi and output-return regulators had no stability or start-up check.
     - blocks a check of the specification
     - Loop-gain bench of both regulators and a supply-ramp bench. The vcmi loop had 29 to 39 degrees
       and got an R-C branch on its error amplifier. The start-up later exceeded 5 us when the
       amplifier's bleed gate filter was added, and that filter was made faster.
     - regulators and startup benches (rows regulator_pm_vcmi, regulator_pm_ret, startup_settle)
   * - R17
     - The trim decks received only ki_core and its children.
     - blocks q_trimmed and gain_trimmed
     - The trim decks include every other leaf from the project's netlists and the kit's cells, and
       leave ki_core to the bench's netlist. Files that name the project root are inlined, because
       ngspice lowers the case of $ROOT in an included file.
     - trim bench; tests/test_bench.py
   * - R18
     - An overdriven pair turned its diode load off, collapsed the tail and held the outputs at the
       rail for 430 to 600 ns.
     - blocks release and start-up
     - The inn-side load of stage 1 is a diode from vdd that nothing limits, the tail has its own
       mirror, and the bleed gates share a filtered line.
     - escape bench (row escape_recovery)
   * - R19
     - Peak gain from the ring-down residue assumes a start at balance.
     - blocks gain_trimmed
     - Peak gain comes from a tone at the fitted fp in the trim bench.
     - trim bench (gain_db)
   * - R20
     - Eight reset cycles were too few and a 4-bit counter truncated larger counts.
     - blocks the release figure
     - rst_int is held for 32 cycles and the counter is sized from the counts; the sequencer bench
       checks copies at 24, 32 and 33 cycles.
     - seq_bench
   * - R21
     - The lossy reset rests each output where its own summing node balances, so the release is
       judged from there, with inject suppressed.
     - blocks the release figure as written
     - The release bench drops TEST before inject, starts from either rail and judges the first 30
       cycles against the balance fitted after release, and vcm by its one-cycle mean.
     - release bench
   * - R22
     - The built reset closed both summing-node switches of each integrator.
     - blocks every filter row
     - Summing-node switches keep their plain phases; only signal plates are steered in reset. The
       phase-2 switches take rst_int directly and the phase-1 switches take it through a latch open in
       phase 2, so no switch changes phase while it is closed.
     - release bench; ringdown
   * - R23
     - In reset the feedback factors rise and amp_loop did not cover it.
     - costs phase margin
     - amp_loop measures both amplifiers in both phases in the reset configuration too.
     - amp_loop

4. Review of the corners landing
================================

The ring-downs at the corners were read again sample by sample, with the sequencer's own view of
its inputs and the regulators alone. The table gives the cases found, the fix and the run that covers
each. Figures are from the schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The whole-filter decks held the truncation-error tolerance at 7 for speed. Samples wandered by
       0.1 to 1.5 mV a period, fits left 1.6 to 5 % residuals at the corners, and fp and Q moved by
       up to 2 and 6 %.
     - every filter figure wrong
     - The ringdown, tone and release decks set xtrtol to 1, ngspice's own value with XSPICE
       devices. A slice agrees with reltol 1e-4 within 0.2 % in fp (doc/notes on the truncation
       error of the ring-down). A ring-down now takes about 900 s of analysis at tt. The ringdown
       and confirm decks take only the reset before release at 7, which no fit reads, and go back
       to 1 one period before release; their posts refuse a run that did not.
     - ringdown, trim, release
   * - R25
     - The sequencer's input bridge gave x while p1 crossed its band, and Icarus counted 0 to x and
       x to 1 as two rises. Resets ran short, injects came early or, at xtrtol 1, never.
     - blocks the ring-down and release figures
     - The benches simulate the sequencer inside a bench-only wrapper that holds each input through
       x and passes one p1 rise a period. The release and ring-down posts refuse a reset, settle or
       inject that is not the RTL's count.
     - release, ringdown; tests/test_seq_cosim.py
   * - R26
     - The plates' signal charge kicked vcmi at each phase and the regulator did not settle it
       within the phase, so the integrators sat 5 to 24 % off their charge model.
     - moves fp across the corners
     - About 1 nF of gate on vcmi, a 200 uA standing load on its pass device and the error amplifier
       at 80 uA (doc/notes on vcmi settling within a phase).
     - integrator bench (no row); regulators; ringdown
   * - R27
     - With R26 the escape of both amplifiers pulls pbias down, the vcmi error amplifier's load
       passes that into the replica and vcmi sags about 9 mV for 300 ns.
     - misses escape_recovery (134 to 205 ns)
     - The error amplifier's load and the replica's feed take their gate from pbias_local, a copy of
       the pbias diode that no amplifier loads (20 uA, 20 pF). Escape recovers in 26.7 to 50.6 ns and
       the vcmi loop keeps its margins (doc/notes on escape recovery slowed by pbias).
     - escape (row escape_recovery); regulators; vcmi_kick (no row)
   * - R28
     - With the extracted Ki core the filter rings at 508.8 kHz with Q 5.80 at tt, against 499.0 kHz
       and Q 5.28 on the schematic.
     - misses fp on the drawn core
     - The array's plate tracks have vss tracks beside them, every array carries the drawn units'
       plate fringe (4.0 fF a unit), and the extracted core is simulated with its fingers merged, as
       fast as the schematic. It then rings at 494.10 kHz with Q 5.76 at tt. A correction taken from
       it centred tt but left ss_hot at 512.99 kHz and was withdrawn. Open: the summing-side plates
       carry 0.8 to 1.4 pF to vss (doc/notes on the array's track coupling).
     - make extracted (signoff/pending)
   * - R29
     - With the Ki core extracted, Q at code 16 falls from 5.512 (ss_cold) to 4.711 (ss_hot); no held
       trim code keeps 4.75 to 5.25 at both.
     - misses q_trimmed, drawn core
     - Open, with R28.
     - make extracted at e6c03e7 (signoff/pending)
