# pll_ctrl through the stock flow on ASAP7; run.sh sets PROJECT_DIR
export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl

RTL = $(PROJECT_DIR)/logic/rtl
export VERILOG_FILES = $(RTL)/trim_pkg.sv $(RTL)/mash111.sv $(RTL)/regs.sv $(RTL)/seq.sv \
                       $(RTL)/ringcount.sv $(RTL)/bandsearch.sv $(RTL)/pumptrim.sv \
                       $(RTL)/lockdet.sv $(RTL)/fdivload.sv $(RTL)/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# corners: synthesis at the slow one, repair at both
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 15

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# per-corner slacks for the bench
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
