# ---------------------------------------------------------------------------
# constraint.sdc : timing constraints of the test sequencer on p1
# ---------------------------------------------------------------------------
current_design seq

# ---- clock ----------------------------------------------------------------
set period 100.0
create_clock -name p1 -period $period [get_ports p1]
set_clock_uncertainty -setup 0.25 [get_clocks p1]
set_clock_uncertainty -hold  0.10 [get_clocks p1]
set_input_transition 1.0 [get_ports p1]

# ---- inputs ---------------------------------------------------------------
# test, sel and rst_n come from pads, asynchronously to p1. test and sel pass
# two-flop synchronisers. Apart from the synchronisers' first stages, every flop
# keeps its reset value on the first p1 edge after rst_n rises, so a release
# close to that edge is harmless. The budgets below bound the wiring from the
# pads and keep the hold and removal checks.
set inputs [get_ports {rst_n test sel}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock p1 -max 30.0 $inputs
set_input_delay -clock p1 -min  1.0 $inputs

# ---- outputs --------------------------------------------------------------
# The controls drive switch drivers of the filter and must settle within 40 ns
# of the p1 edge, inside the high time of p1.
set outputs [all_outputs]
set_load 0.02 $outputs
set_output_delay -clock p1 -max 60.0 $outputs
set_output_delay -clock p1 -min  0.0 $outputs
