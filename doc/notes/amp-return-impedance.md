# Output return impedance at 10 MHz

With 50 uA in the common-gate error amplifier M13 the return node read 39 to 62 ohm at 10 MHz. M13, its load
and sink were raised to 75 uA (and the quarter replicas in levels with them), which gives 28 to 43 ohm at
10 MHz and 6 to 13 ohm at DC.
