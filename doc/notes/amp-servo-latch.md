# amp_dc servo latched at ff_hot

The first amp_dc deck held the output with an unlimited servo (gain 1000). At ff_hot the operating point
search found a second solution with the output at vdd and inn at about 1.5 kV, and one mismatch sample read a
gain of zero. The servo is now a tanh limited to 50 mV around vcmi, which leaves only the intended solution.
