# Reset test passed a state register without reset

**Cause.** The first p1 edge of the testbench came while rst_n was still unknown. Icarus takes
the else branch of `if (!rst_n)` and the `default` arm of the state case, so the state register
went to RING and was known before any reset. A copy of the RTL whose state register had no reset
then passed the reset test with no unknown output.

**Fix.** rst_n now falls before the first p1 edge, so every flop stays unknown until the reset
acts. The same copy of the RTL gives 25 unknown outputs and 189 failed checks.
