# Self-test logic on sky130hd

# PICQUAD_ROOT comes from flow/run.sh
export DESIGN_NAME      = selftest
export DESIGN_NICKNAME  = picquad_selftest
export PLATFORM         = sky130hd

export VERILOG_FILES      = $(PICQUAD_ROOT)/rtl/selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PICQUAD_ROOT)/flow/constraint.sdc

# Repair at both corners
# ss at 1.60 V and 100 C lies beyond the block's slow end. ff at 1.95 V
# and -40 C is the kit's fastest view, 30 mV short of 1.98 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Size a small fixed floorplan
# 45 cells after synthesis; 60 um leaves two met4 and met5 straps of the grid.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.28 54.4
export PLACE_DENSITY  = 0.5

# Skip the metrics reports
# TEST gates comp_clk, and report_checks -from can then run without end.
export SKIP_REPORT_METRICS = 1

