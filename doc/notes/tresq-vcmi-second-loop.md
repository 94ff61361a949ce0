# V2 rang while it held

**Cause.** The first whole-filter ring-down at tt showed V2 ringing near 36 MHz with about 3 mV at
the end of phase 2, where the next stage samples it, and the fit of V2 failed (Q near 1). In phase 2
CA samples V1 against vcmi, and vcmi was also the amplifiers' inp. V2 drove CC into S1, amplifier 1
drove V1, CA put V1 onto vcmi, and vcmi moved V2 through amplifier 2's inp: a second loop around
both amplifiers that the single-amplifier stability bench could not see.

**Fix (in place, effect not yet seen).** The amplifiers take their input level (vcma) from vcmi through a low-pass of about 1 MHz
(res_high_po and 3.7 pF of MiM), so nothing is sampled onto the node that sets inp. The offset
between vcma and vcmi is a DC offset, which the offset-storage capacitors remove.
The ring-down runs since then start from a railed reset (see the note on reset), so whether the
hold-phase ringing is gone is not yet shown.
