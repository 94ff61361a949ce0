# vcmi regulator resonance

The vcmi regulator has an inductive output above 2 MHz, and with the 10 pF reservoir alone it peaked at
1.5 kohm near 60 MHz. Self-coupling through the input pair then cost the amplifier about 20 degrees of phase
margin, and a larger reservoir moved the peak into the crossover region and made it worse. A damping branch
of about 150 ohm in series with 40 pF (levels R2, C3) holds the peak near 230 ohm at 30 MHz.
