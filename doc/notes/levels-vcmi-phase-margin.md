# vcmi regulator short of phase margin

**Cause.** The first loop-gain run of the vcmi regulator (benches/regulators.sp, schematic) gave 32.8
degrees at tt and 29.4 degrees at ff_hot with the phase-2 sampling plates on vcmi, and 41.7 and 36.6
degrees without them. The error amplifier (M9, with M10 as its load) kept a gain of about 120 up to
10 MHz, so the loop crossed unity near 25 MHz, where the vcmi node with C1 and the R2/C3 branch had
already taken the phase to about -150 degrees. Trial runs at ff_hot with four times the damping
resistance, four times the reservoir, 0.5 pF on the error amplifier output or a quarter of the M7
width each gained 8 degrees at most, and some lost margin. A plain resistor from the error amplifier
output to vdd restored the margin but moved vcmi down by about 45 mV, because its current is taken
from the M8 replica.

**Fix.** R4 (res_high_po, about 30 kohm) in series with C7 (2 pF MiM) from the error amplifier output
to vdd caps the error amplifier's gain above about 2.7 MHz. The branch carries no DC current, so vcmi
and every headroom figure keep their values (amp_dc at tt reads the same gain, current and vcmi as
before). The loop now has 65.3 to 70.4 degrees at the four CI corners, crossing unity at 15 to 22 MHz,
with its DC gain of 740 to 1200 unchanged.
