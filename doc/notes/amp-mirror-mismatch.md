# Gain mismatch from the M4 to M5 mirror

The stage-1 load M4 sets its own current as 1/50 of M5. At W = 10 um, L = 0.5 um (5 um2) its threshold
mismatch moved the mirror ratio by 3.5 % (sigma) and the gain by the same amount, so 16 samples spread from
81 to 95 V/V. M4 and M5 now use L = 1 um, which doubles the M4 area and lowers gm/Id, and the gain sigma over
16 samples is about 2 %.
