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
