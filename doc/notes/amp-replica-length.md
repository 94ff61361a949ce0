# vcmi replica at the wrong length

The vcmi shifter M8 in levels is a replica of the input pair. It kept L = 0.5 um after the pair moved to
L = 1 um, and the amplifier tail sat 37 mV above the levels tail level. M8 now has the pair's length and
density (L = 1 um, 2 uA/sq).
