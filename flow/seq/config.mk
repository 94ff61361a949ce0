# ---------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for the test sequencer
# ---------------------------------------------------------------------------
export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = rtl/seq.sv
export SDC_FILE           = flow/seq/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the period from a literal in the SDC, which here is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ---- corners --------------------------------------------------------------
SC_HD_LIB                 = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# ---- floorplan ------------------------------------------------------------
# The die is sized for the power straps (27 um pitch on met4 and met5) and the
# ten pins, not for the few dozen cells.
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10 10 70 70
export PLACE_DENSITY      = 0.35
