# Trim bench could not build its decks

**Cause.** A command bench that names a cell receives in SIGNOFF_NETLIST only that cell and its
children (ki_core, amp, sw, swb). The trim bench's decks also need levels, clkgen, ce_trim, inbranch,
testbus and the kit's logic cells, so ngspice stopped at the first unknown subcircuit and the bench
gave no figure at any corner.

**Fix (not yet run).** The trim decks are to include the other leaves' netlists from build/netlist and
the kit's sky130_fd_sc_hd SPICE after SIGNOFF_NETLIST, skipping any cell that SIGNOFF_NETLIST already
defines, so the extracted ki_core still takes the place of its schematic.
