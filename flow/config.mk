# ----------------------------------------------------------------------------
# config.mk  ORFS settings for loden_trim on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME = loden_trim
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/loden_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The platform reads only the typical Liberty from its own folder, so the
# slow and fast views come from the PDK, as the corners of sign-off.

PDK_ROOT    ?= /opt/pdk
LIBERTY_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES        = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN     = 0.1
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core is on the unithd grid (0.46 um sites, 2.72 um rows), 86 sites by
# 14 rows.

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10.12 10.88 49.68 48.96

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# Yosys's abc can hang on a long TMPDIR, so temporary files go to /tmp.

export NUM_CORES = 2
export OR_SEED   = 42
export TMPDIR    = /tmp
