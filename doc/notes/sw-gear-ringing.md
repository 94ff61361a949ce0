# sw_ron: off-state current read in microamperes

The first sw_ron runs read several microamperes through the measuring source 40 ns after the
switch had opened, decaying slowly and changing sign from step to step. The trapezoidal
integrator rings in the currents of ideal sources that face capacitive nodes after a clock edge.
The testbench now sets `.options method=gear`, and the off current reads in picoamperes.
