# Reset left the outputs 140 mV off vcm

**Cause.** In reset the switch that holds each integrator output at vcm fought the amplifier, whose
input still saw the stored error, and V1 and V2 settled near 0.59 V instead of 0.45 V. The ring after
the packet then started from a state about 140 mV away, larger than the packet itself.

**Fix.** Reset also ties each amplifier's summing node n to its own input level (vcma) through a
bootstrapped switch, so the amplifier sees no input and does not fight the output switch. A first try
tied n to vcmi, which still moves by tens of millivolts in the first microsecond, and the hundredfold
gain railed both outputs.
