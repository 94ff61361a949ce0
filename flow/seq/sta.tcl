# ---------------------------------------------------------------------------
# sta.tcl : routed sequencer timing at one Liberty corner
# ---------------------------------------------------------------------------
read_liberty $::env(SEQ_LIBERTY)
read_db      $::env(SEQ_ODB)
read_sdc     $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one SPEF with the platform's own RC rules, and it
# serves both Liberty corners.
read_spef    $::env(SEQ_SPEF)

# ---- derate ---------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
set sta_recovery_removal_checks_enabled 1

# ---- reports --------------------------------------------------------------
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_checks -path_delay max -group_path_count 20 -format end -digits 3
report_checks -path_delay min -group_path_count 20 -format end -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
