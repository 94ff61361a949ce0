# GBW short at ss_hot

After M5 and the pair moved to L = 1 um the GBW at ss_hot was 35 MHz with a 4.1 pF Miller capacitor. C1 went
to 3.4 pF and the tail from 500 to 560 uA (bleeds 280 to 310 uA), which gives 41.7 MHz at ss_hot for the
heaviest load and keeps the least phase margin at 60 degrees.
