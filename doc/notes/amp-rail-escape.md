# Amplifier output held at the top rail after an overdrive

**Cause.** Each side of the input pair drew on its own 310 uA bleed while the tail asked for 560 uA. With inn
well above inp, M2 could take no more than its bleed, so its diode load M6 turned off and the tail node
collapsed until M1, on the take-off side, carried the remaining 250 uA. M1 therefore never turned off, M4
carried only about 60 uA, and M5 pulled the output down slowly. The escape testbench (both amplifiers in their
integrating loops, outputs started at vdd with inn 0.5 V above vcmi) took 331 to 590 ns to come within
10 mV (`signoff sim signoff/tresq.toml escape --corner X --samples 0`, schematic, tt, ss_cold, ss_hot,
ff_hot). Two bias-line kicks made the tail of that recovery slow. As the output left the rail, M10 left
deep triode and its channel charge pulled `pbias` down by about 40 mV, which both the stage-1 bleed and the
vcmi regulator in levels saw. Once M1 could turn off, the tail node swung with inn and M3's Cgd kicked
`nbias` by about 6 mV. Because the stage-1 load carries only 6 % of the bleed, 1 mV on either line moves the
output by several mV, and both lines recover over 300 to 500 ns. With the bias lines held by ideal
sources in a scratch deck, the old circuit took 137 ns at ss_cold and the fixed pair 20 ns.

**Fix.** M2 now draws from an NMOS diode M6 returned to vdd, so no bleed limits the inn side. The tail can
no longer collapse, M1 turns off and the full M7 bleed slews the output. The stage-1 gain is unchanged
because the take-off side is unchanged. M3 mirrors a local diode M17 fed at the bleed density by M16, and
the bleeds, M16, M10 and M14 share the gate line `pbl`, filtered from `pbias` by R2 (100 kohm) and C2
(10 pF). A kick on `pbl` then moves the bleed and the tail together and leaves the stage-1 balance alone,
R2 holds the M10 kick off the shared `pbias`, and `nbias` now feeds only the return regulator. The escape
testbench recovers in 31.5 to 53.6 ns in the normal loops and 28.1 to 45.0 ns in the reset loops, the gain
is 98.4 to 104.4 V/V over the corners and 96.5 to 104.7 V/V over 16 mismatch samples at tt, the least phase
margin is 59.4 degrees (ff_hot, loop 1, 60.5 before) and two amplifiers with levels draw 3.41 mA at tt
(3.44 before).
