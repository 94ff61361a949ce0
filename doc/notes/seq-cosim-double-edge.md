# Sequencer saw one p1 edge twice in d_cosim

**Cause.** With a 0.3 ns delay in the input bridge, a rejected time step near a p1 edge made ngspice
hand the same rising edge to the Icarus process twice, and Icarus cannot step back. RESET then
lasted four periods instead of eight in a deck with only sources around the sequencer.

**Fix.** The input bridge keeps a 1 ns delay, which gave single edges with 0.5, 1 and 2 ns. Every
ring-down also measures the inject width and the bench stops when it is not one period, so a
repeat of the fault cannot pass unseen.
