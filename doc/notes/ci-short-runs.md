# CI over its stop: shorter trim, model, release and loop-gain transients

**Cause.** On 2026-12-25 this machine ran the whole-filter transients about twice as slowly as in the
clean-clone CI at e6c03e7. The ring-down at tt (`signoff sim signoff/tresq.toml ringdown --corner tt`,
schematic, at 3da0797) took 2146 s of analysis, against 800 to 1150 s alone before, and gave the same
figures (498.56 kHz, Q 5.334). At that pace the CI's runs no longer fit in the 120-minute stop (the
clean-clone CI at 11ce9bb ran into its time-outs). Of the whole-filter transient that CI simulates
(about 830 us), the ringdown bench's twelve runs take 290 us and are fixed by the specification's
200-cycle ring-down and 8 mismatch samples. The rest was cut.

**Fix.**

| bench | before | first cut | second cut | third cut |
|---|---|---|---|---|
| trim, at each corner | ring-downs of 200 cycles at code 16 and at the chosen code (24.2 us each) and a tone (16.5 us) | ring-downs of 60 cycles (10.2 us each) and the same tone | ring-downs of 40 cycles (8.2 us each) and a tone of 11.5 us | a ring-down of 30 cycles at code 16 (7.2 us), and one run at the chosen code that records a 30-cycle ring-down and then reads a tone over 40 cycles (12.7 us) |
| model, and its planted fault, at each corner | ring-down of 200 cycles at code 16 | ring-down of 60 cycles | ring-down of 40 cycles | ring-down of 30 cycles |
| release, each rail at each corner | balance fitted over 60 cycles after release, 10.2 us | 40 cycles, 8.2 us | 30 cycles, 7.2 us | unchanged |
| amp_loop and ki_loop, each configuration | 20 reset and 10 normal cycles before the held phase, 3.2 us | | | 12 and 6 cycles, 2.0 us |

The first cut took the whole-filter transient of a CI from about 830 us to about 590 us, the second
to about 530 us and the third to about 490 us, besides the loop-gain runs. The fp rows still come
from the 200-cycle ring-down of the ringdown bench. The trim and model benches judge Q, peak gain and
the model's agreement, and the fit refuses a record shorter than its bench asks for.

The first samples of the tt ring-down above were fitted at each length (tresq.fit, schematic):

| samples | fp at vout (kHz) | Q at vout | fp at tbus (kHz) | Q at tbus |
|---:|---:|---:|---:|---:|
| 200 | 498.567 | 5.3172 | 498.558 | 5.3337 |
| 100 | 498.575 | 5.3186 | 498.553 | 5.3257 |
| 80 | 498.556 | 5.3208 | 498.538 | 5.3267 |
| 60 | 498.479 | 5.3252 | 498.459 | 5.3303 |

At 60 samples fp lies within 0.02 % and Q within 0.2 % of the 200-sample fit. One trim code moves Q
by about 1 %, so the shorter ring-down chooses the same code.

**Second cut.** The clean-clone CI at f2d9196 still took 128.2 minutes, so its own records were
fitted again at shorter lengths (tresq.bench and tresq.release on the records of that run, schematic).
Over the first 40 samples of its twelve 200-cycle ring-downs (tbus), fp lay within 0.08 % of the
200-sample fit at every corner and sample, and Q within 0.51 % at the four corners (-0.08, -0.51,
-0.03 and -0.39 % at tt, ss_cold, ss_hot and ff_hot) and within 1.0 % on the mismatch samples, where
the 60-sample fit was already 0.7 % off on one. The tone records at the chosen codes, read over 60
cycles from 5 us instead of 100 cycles from 6 us, gave peak gains 0.004, 0.019 and 0.001 dB apart
at tt, ss_hot and ff_hot (the tone at ss_cold had been stopped), and reading from 4 us moved them by
up to 0.05 dB, so the reset's tail is still in the record there. The release records cut at 7.2 us
and fitted over 30 cycles gave release_balance and release_vcm within 0.07 mV of the 8.2 us, 40-cycle
figures on both rails at every corner. The trim and model ring-downs are now 40 cycles, the tone stops
at 11.5 us and the release fit takes 30 cycles, the 30 over which release_balance is read.

The loop-gain decks (amp_loop and ki_loop) run each held configuration after 3.2 us of clocked
transient whose saved window is its last 20 ns. With no step limit of its own ngspice takes that
window over 50 as the limit, so the whole clocked run crept at 0.4 ns steps. The decks now give the 5
ns limit of the other whole-filter decks. At tt (2026-12-26) amp_loop (schematic) took 410 s without the limit
(`signoff sim`) and 214 s with it (a copy of the same deck with the limit added, run with ngspice)
and gave the same least phase margin within 0.05 degrees (61.96 and 61.91), and ki_loop on the
extracted Ki core (`signoff sim`) took 245 s and gave 61.85 degrees against 61.82 in the CI at
f2d9196.

The fitted ring-down also gives a peak gain from its residue against the inject packet (tresq.fit
peak_gain_db), which would have replaced the tone. On the same tt record it gave -0.98 dB at vout at
code 16. The tone at the chosen code gave +0.222 dB at Q 4.946 in the CI at e6c03e7, and a bandpass
peak gain follows its Q, which puts code 16 near +0.9 dB (an estimate: the tone at code 16 was started
for this and stopped before its end). The fitted phase also did not line up with the model's
ring-down by a whole number of periods. The inject packet is not the clean single sample that the
method assumes, so the tone stays.

**Third cut.** The clean-clone CI at c9fb829 took 114.7 minutes here, and on the landing machine it
did not end within the 120-minute stop. Its own twelve 200-cycle ring-downs were fitted again
(tresq.bench on the records of that run, schematic). Over the first 30 samples fp lay within 0.11 % of
the 200-sample fit at every corner and sample. Q at vout, which the confirming run reads, lay within
0.21 % at the four corners (+0.16, -0.21, +0.11 and -0.20 % at tt, ss_cold, ss_hot and ff_hot) and
within 0.98 % on the mismatch samples, where 40 samples had given 0.51 and 0.99 %. Q at V1, which
the code-16 run of the trim bench reads, lay within 0.81 % at the corners and 1.29 % on the samples,
about one trim code.

The confirming ring-down and the tone are now one run (benches/confirm.sp). TEST falls once the
30-cycle record is complete, at 7.2 us, and the tone starts on vin at the same instant, so vin sits at
vcm through the ring-down. The sequencer returns to normal operation three p1 edges later (in_en rose
at 7.41 us at tt, and the bench refuses a run in which it is not back a period before the tone is
read). The gain is read from 8.2 us and fitted beside the ring that the inject and the tone's start
leave on the trimmed pole. At tt (`signoff sim signoff/tresq.toml trim --corner tt`, schematic,
2026-12-27) the bench chose code 23 and gave Q 4.9431 and 0.2054 dB over 60 cycles, against code 23,
Q 4.943 and 0.216 dB with the separate tone in the CI at c9fb829. Read from 8.2 us over 30, 40, 50
and 60 cycles the same record gave 0.2060, 0.2056, 0.2048 and 0.2054 dB, and from 7.7 us 0.189 to
0.202 dB, where the input's return is still in the record. The bench reads 40 cycles, and the run
stops at 12.7 us.

The loop-gain decks clock 12 reset and 6 normal cycles before each held phase, in place of 20 and 10.
On copies of the tt amp_loop deck of the CI at c9fb829 (ngspice, schematic, 2026-12-27) the least
margin moved from 61.91 to 62.01 degrees and the run from 369 to 267 s elapsed; with `signoff sim`
amp_loop gave 60.74 degrees at ff_hot as in that CI, and ki_loop on the extracted Ki core 61.84 and
60.25 degrees at tt and ff_hot against 61.85 and 60.18.

The clean-clone CI at 7b39261 (2026-12-27, from 00:28, schematic) took 125.5 minutes and exited 0. Its
twelve 200-cycle ring-downs, the very runs of the CI at c9fb829 with the same figures, took 998.9
analysis minutes against 835.5, so that night ran about 1.2 times slower. Its trim chains took 67.3 to
77.0 minutes against 79.7 to 86.2, and the trim bench chose the codes of the CI at c9fb829 with Q after
trim within 0.017 and peak gain within 0.03 dB of it. At the pace of the run at c9fb829 it would have
taken about 105 minutes (125.5 over 1.2, an estimate). The model and release benches still start only
as the ring-downs end, and the faults take 13 minutes after them with four runs on the eight cores.

**Fourth cut.** On the landing machine the CI of the same try's last commit after 7b39261 (87597f2)
did not end within the stop either. Of the 490 us of whole-filter transient of the CI at 7b39261, the
ringdown bench's eight mismatch samples took 194 us. The specification ties the 200-cycle ring-down to
fp at every corner and asks CI for a short fixed-seed mismatch run where matching matters, and the
fp_mismatch row judges fp alone. The samples now ring 40 cycles (8.2 us), and the corners keep 200.
Over the first 40 samples of the 200-cycle records of the CI at f2d9196, fp lay within 0.08 % of the
fit of all 200 on every corner and sample (second cut above). ringdown.sp takes its length from the
mismatch switch in signoff's header of the run (MC_MM_SWITCH) and prints it as ring_samples, and the
post refuses a run whose printed length does not match the switch. At tt (`signoff sim
signoff/tresq.toml ringdown --corner tt`, schematic, 2026-12-27, ten runs on the 8 cores) seven of the
samples rang at 498.07 to 498.88 kHz in 852 to 944 s of analysis each, and the eighth was stopped. The
whole-filter transient of a CI went from about 490 us to about 360 us.

The release bench ran its two rails one after the other at each corner, and its rows come after the
specification's, so in the CI at 7b39261 its chains started at 81 to 84 minutes and ended the
specification phase. Its rows now carry a rail condition, and signoff runs each rail of each corner
as a run of its own.

The clean-clone CI at 92cc88f (2026-12-27, from 07:18, schematic) took 104.4 minutes and exited 0,
with a specification phase of 90.8 minutes and planted faults of 12.4. Its figures equal those of the
CI at 7b39261 to the last digit, but for the mismatch samples, which rang at 498.07 to 498.88 kHz over
40 cycles against 497.93 to 499.28 kHz over 200. The samples ended at 38 to 39 minutes, so the model
and release runs started beside the corner ring-downs, and the corner ring-downs, the longest runs,
ended the specification phase at 87 to 92 minutes. That morning was a slow one: a one-thread 2 us
slice of the tt ring-down (schematic) took 136 s of analysis alone on the idle machine, and in the run
each corner ring-down had had 39 minutes of CPU after 82 minutes and reached 18 to 21 us, so the 8
cores gave about four times the work of one run alone.

**Fifth cut.** On the landing machine the CI at b49cab4 (101.5 minutes here) did not end within the
stop either. Every run of ringdown.sp and confirm.sp spends 3.6 of its 7.2 to 24.2 us in TEST's
synchroniser and the sequencer's 32-cycle reset, which only bring the filter to its balance; the fit
reads the ring after inject. Those decks now take that part at ngspice's truncation-error tolerance
of 7 and pause one period before release (`stop when time > tight_at`, 3.6 us), where they set
xtrtol back to 1, which ngspice reads again as a run resumes; release, settling, inject, ring and tone
run at 1 as before. The ring-down post refuses a run that did not take its reset at 7, did not pause
half a period or more before release, or did not resume at 1. The release bench, whose figures are
read through reset and right after release, keeps 1 throughout. On the 30-cycle code-16 ring-down of
the trim bench (attempt 21 in the note on the ring-down's CPU time) a run took 25 to 31 % less time at
tt, ff_hot and ss_hot, and fp moved by 0.031 % and Q by 0.12 % at most. With the decks as committed
(`signoff sim signoff/tresq.toml trim --corner tt`, schematic, 2026-12-27) the trim bench chose code
23 and gave Q 4.9425 and 0.2068 dB, against code 23, Q 4.9431 and 0.2056 dB in the CI at b49cab4. The
eight mismatch samples of `signoff sim signoff/tresq.toml ringdown --corner tt` (40 cycles, the same
day) rang at 498.15 to 498.82 kHz, each within 0.1 kHz of the same sample in the CI at b49cab4, with
fit residuals of 0.03 to 0.07 % of the amplitude, and the first 30 samples of each gave fp within
0.03 % of the fit of 40. The samples now ring 30 cycles (7.2 us). The tt corner of that run was
stopped before its end to free the machine.

The clean-clone CI at 600846d (2026-12-27, from 14:07, schematic) took 67.5 minutes and exited 0, with
a specification phase of 61.7 minutes and planted faults of 4.8. fp at the corners came within 0.02 %
of the CI at 92cc88f (498.49, 498.84, 503.08 and 499.97 kHz), the samples rang at 498.22 to 498.68 kHz
over 30 cycles, the trim bench chose the same codes with Q after trim within 0.032 and peak gain
within 0.025 dB of that run, and every figure of a deck that runs at 1 throughout (release, loop
gain, escape, regulators, start-up, test bus) equalled it. The mismatch samples ended at 25 minutes,
the trim chains at 55 to 58, the release runs at 56 to 58 and the corner ring-downs at 60 to 63. That
afternoon was a fast one: the one-thread 2 us slice of the tt ring-down with the whole deck at 1 (the
deck of the CI at b49cab4) took 79.3 s of analysis alone at 15:21, against 136 s on the morning of the
run at 92cc88f, so the 67.5 minutes owe much to the hour and would be longer at that morning's pace.
A second clean-clone CI, of e4e2063 (documents and signoff/pending only after 600846d), started at
15:27 and took 46.7 minutes with every figure the same: the samples ended at 14 minutes, the trim
chains at 34 to 38, the corner ring-downs at 39 to 42, and the faults took 5.2. The slice took 78.3 s
alone just after it, the same single-thread pace as after the first, while the eight cores together
gave about 1.45 times as much work.

**Runs at once.** The first 2 us of the tt ring-down (schematic, at 3da0797) were run as identical
copies side by side on the 8 cores, with ngspice's own analysis time of each copy:

| copies at once | threads each | analysis time of each (s) | when |
|---:|---:|---:|---|
| 1 | 2 | 108 | 2026-12-26 00:21 |
| 2 | 2 | 122 to 126 | 2026-12-26 00:23 |
| 4 | 2 | 116 to 118 | 2026-12-26 00:25 |
| 8 | 2 | 377 to 381 | 2026-12-26 00:32 |
| 1 | 2 | 146 | 2026-12-26 05:37 |
| 4 | 2 | 128 to 131 | 2026-12-26 05:39 |
| 6 | 2 | 239 to 246 | 2026-12-26 05:43 |
| 1 | 1 | 291 | 2026-12-26 05:53 |
| 8 | 1 | 257 to 282 | 2026-12-26 05:58 |

The copies of the first seven lines ran without the start-up file that signoff gives its runs, so each
ngspice loaded its devices on its default two threads, and six or eight copies asked for more threads
than the machine has. A profile of one such copy (`perf record`) put 27 % of its samples in the
OpenMP library. signoff runs every deck with one thread (its start-up file sets num_threads=1), and
with one thread eight copies ran side by side as fast as one alone that morning, so runs side by
side did not slow each other then. What made the CI at af29c4d slow was the pace of the machine
that night, which also varies from hour to hour: the same one-copy slice took 108 s and 146 s five
hours apart.

`make signoff` keeps sixteen runs of signoff/tresq.toml going (SIGNOFF_JOBS) and one of
signoff/ki_core.toml (SIGNOFF_JOBS_KI_CORE). signoff starts the runs in the order of the rows (read in
its source), so the twelve ring-downs come first. With twelve runs at once the trim chains, the
longest runs (two ring-downs and a tone each, 37 us of transient), could start only as the ring-downs
ended. With sixteen the four trim chains start beside the ring-downs. signoff runs the planted faults
after the specification's runs and gives each of the three faults a third of its runs at once. With
six, the model fault ran two corners at a time while the other cores stood idle (clean-clone CI at
af29c4d, stopped while its first two corners ran). With twelve it ran its four corners at once
(clean-clone CI at 04a66e9), and sixteen gives it five.

In the CI at f2d9196 the release bench, whose rows come after the model's, started only as the
ring-downs ended, at 75 minutes, and ran its two rails one after the other until 112 minutes, the
last 12 of them with four runs on the eight cores. Sixteen runs at once cost no throughput against
eight: at 17:03 on 2026-12-26 the one-thread 2 us slice took 133 s alone, 148 to 174 s each with
eight copies at once and 318 to 332 s each with sixteen, 6.6 and 6.5 times the work of one run alone.
In the clean-clone CI at c9fb829 (sixteen runs at once, 114.7 minutes) the release chain at ff_hot
could start only when the last ring-down (ss_cold) ended, at 78 minutes, and for the last 10 minutes
of the specification's runs at most four runs were left, at the end only that chain. A clean-clone CI
at a8773f3 kept twenty-four runs going, with the release bench's time-out raised to 110 minutes, so
that release, model and amp_loop started in the first minutes beside the ring-downs (2026-12-26,
from 19:52, schematic). Every run then shared the cores with more of the others: the trim
ring-downs at code 16 took 2404 s of analysis at tt against 1348 s with sixteen, and the model
ring-downs 2172 to 2427 s against 945 to 1051 s. At 65 minutes its trim chains were still in their
second ring-down, which those of the run at c9fb829 had ended at 45 to 53 minutes, and at 95 minutes
none of its twelve 200-cycle ring-downs had ended, where those of the run at c9fb829 ended between 66
and 78 minutes. It was stopped there, with the trim tones and the faults still to run. Sixteen runs
stay, with the release bench's 60-minute time-out.

**Time-out.** In the clean-clone CI at 04a66e9, twelve runs of the filter and one of the Ki core
shared the eight cores at the start, so each ring-down took about 13/8 of its CPU time. In it
(2026-12-26, schematic) eleven ring-downs took 4658 to 4840 s, about 2900 s of CPU each, and the one
at ss_cold reached 23.9 of its 24.2 us when the bench's 90-minute time-out stopped it. The ringdown
bench now has the 110-minute time-out of the trim and model benches. With sixteen runs of the filter
at once (clean-clone CI at f2d9196, 2026-12-26, schematic) every ring-down ended, in 4350 to 5053 s,
but the trim chain at ss_cold shared the cores with them from the start and was stopped at 110 minutes
before its tone ended. That CI took 128.2 minutes.

**Pace of the machine.** The same one-thread 2 us slice of the tt ring-down (schematic, on the
netlists of f2d9196) took 158 s of analysis at 11:50 on 2026-12-26 on an idle machine, just before
that CI, and 79 s at 14:08, just after it, with 8,830 accepted time points both times. At 14:36 it
took 104 s alone, then 140 to 152 s each with eight copies at once, then 82 s alone again, so that
hour eight runs side by side gave about five times the work of one run alone, and not eight as on the
morning of the table above. A clean-clone CI of the same commit started at 14:08 was not much faster
than the one before it (its trim ring-downs at code 16 had not ended after 1520 s, where those of the
first took 1835 to 2098 s) and was stopped there to free the machine. At 14:56 eight copies at once
took 123 to 135 s each. The CI's figures of time therefore tell the machine's pace of that hour as
much as the work, and a CI that fits in its stop at one hour can miss it at another.

**Rejected: a looser reltol.** The ringdown bench ran at the four corners with reltol 3e-3 and 5e-3 in
place of 2e-3 (copies of signoff/tresq.toml, schematic, 2026-12-25). A 6 us slice at tt took 192 and
160 s of analysis against 229 s. At 5e-3 the fit residual rose to 2.5, 2.0 and 1.25 % at tt,
ss_cold and ss_hot, over the fit's 1 % guard, and ff_hot rang at 494.52 kHz against 499.88 at 2e-3
(clean-clone CI at e6c03e7). At 3e-3 ff_hot failed the guard with 1.2 %, and ss_hot rang at 504.09 kHz
and Q 5.066 against 503.03 kHz and 5.273 at 2e-3. reltol stays 2e-3.
