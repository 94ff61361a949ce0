# ki_loop: transient stalled at the phase-1 edge at ss_hot

In the first run of ki_loop at the four corners, ss_hot gave no figure. The clocked transient stopped
with "Timestep too small" at 2.448 us and 3.048 us, each 48 ns into a period, where phase 1 falls,
first at the bench's own vss node and then at the tail of amplifier 1. The phases came from ideal
sources with 0.5 ns edges, and vss was a separate node held by a 0 V source. The phases now have 1 ns
edges, which keeps the non-overlap of 1 ns or more between each late phase and the next phase, and vss
is the ground node itself. ss_hot then ran through every configuration (65.05 degrees at the worst
phase, extracted).
