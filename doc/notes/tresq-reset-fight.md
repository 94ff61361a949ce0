# Reset does not leave the integrators at their levels

**Cause.** In reset a switch held each integrator output at vcm while the amplifier kept driving it.
With the summing node free, V1 and V2 settled near 0.59 V instead of 0.45 V. With the summing node
tied to vcmi, vcmi still moved by tens of millivolts in the first microsecond and the hundredfold gain
railed both outputs. With it tied to the amplifier's own input level (vcma), both outputs sank so much
current through the reset switches that the 50 ohm vcm feed fell to 0.1 V, and V2 left reset at the
1.8 V rail. The ring-down that follows is then a clipped, slewing swing of over 1 V and not the
small-signal ring of the filter, so no fit holds (sign-off run of the ring-down at every corner).

**Fix (not yet run).** Reset must not fight the amplifiers through vcm. The output switches to vcm
are to be removed, so that reset ties only the summing nodes and inner plates to vcmi and the
amplifier inputs together; each output then settles at the amplifier's own balanced level, and the
filter starts from a state within its linear range. The ring-down, the trim bench and the loop-gain
bench all start from this reset and must be run again after the change.

**Trial of the fix (scratch copy, not in the product).** With both output switches removed, one
ring-down at tt (`signoff sim signoff/tresq.toml ringdown --corner tt --samples 0` on a copy) rang at
498.9 kHz with Q 5.20 on V2 and 501.6 kHz with Q 4.87 on V1 (fit residual 2.9 % and 2.5 %). During
reset both outputs still sat at 0.08 V, because with its inputs shorted each amplifier rests far below
vcm (its own balance point times the gain of 100), so the ring started about 0.4 V away, clipped on
its first swing, and the bus check still failed (tbus against V2: gain 0.82, correlation 0.82). Reset
therefore also needs the amplifiers' resting level brought to vcm, for example by closing each
integrator's hold loop (Ch from n to the output) during reset so that the output rests where Ch was
charged, and the bus follower must stay linear over a ring of that size.

**Fix taken.** No switch drives an amplifier output or vcm any more, and no summing-node switch
changes its phase. While rst_int is high each integrator is made lossy by its own output: CC's signal
plate takes V1 in place of V2 in phase 2, and CA's signal plate takes vcm in phase 2 and V2 in phase 1,
so both amplifiers stay in their normal clocked loops and settle toward vcm with poles of CD/(CD+CC)
and CB/(CB+CA). CE's top plate is parked on vcmi in phase 2 of reset. The phase-2 switches are gated by
rst_int directly, which moves just after p1 rises, and the phase-1 switches by a latch that is open
in phase 2, so no switch changes phase while it is closed. rst_int is held for 32 cycles. In the
first ring-down at tt with this reset (`signoff sim signoff/tresq.toml ringdown --corner tt`), V1
and V2 came out of a railed power-up and rested at 0.461 V and 0.474 V before release, and the
filter rang at about 500 kHz from the packet.
