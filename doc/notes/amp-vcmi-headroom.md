# vcmi error amplifier out of saturation at ss_cold

levels M9 had 17 mV of margin at ss_cold, because the narrow vcmi pass device M7 (W = 30 um) needed 1.4 V of
gate drive and pulled its gate, the M9 drain, down to 0.22 V. M7 went to W = 120 um and M9 to W = 20 um
(lower Vdsat), which gives 139 mV.
