# Testbench crashed in vvp

**Cause.** Icarus 13.0 compiled a string concatenation (`{seen, string'(letter)}`) inside an
automatic task, and vvp then died with a segmentation fault in its string concatenation
opcode before printing anything.

**Fix.** The timeline task appends with `$sformatf`. The bench script treats a crash or an empty
output as a failed run, so a repeat cannot pass unseen.
