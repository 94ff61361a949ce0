# ki_core layout: metal1 rules at the kit's transistor generator

The first clean LVS of the drawn Ki core had 4,630 Magic errors of via.5a and 108 KLayout errors of
m1.6. A via1 of the minimum contact size (0.26 um) on a 0.23 um source or drain stripe leaves no metal1
beyond the via in either direction, and the generator's gate contact pads on a single-finger device
(0.29 by 0.23 um) are under metal1's minimum area when nothing joins them.

Each via1 now sits on a metal1 patch that reaches 0.03 um past the via along its wire (along the stripe for
sources and drains, along the strap for gates, bodies and well ties). Every device gets a gate strap at
the top and at the bottom that reaches 0.2 um past the outer fingers, so even a single finger's pad has
0.092 um2 of metal1.
