# ==============================================================================
# config.mk   Stock ORFS settings of the DQ slice logic
# ==============================================================================

# benches/flow.py copies this folder and rtl/ into its run folder, so
# DESIGN_DIR (the folder of this file) holds the design at run time.

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = dq_logic
export DESIGN_NICKNAME        = dq_logic
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export SDC_FILE               = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# The SDC sets its periods through variables, which the flow's own search for
# a period cannot read, so ABC is given the stream clock's period here.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The kit's full-adder cells take over a nanosecond a stage at the slow
# corner, so adders are left to ABC's own gates.
export ADDER_MAP_FILE        :=

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Of the two ss views at 1.60 V, -40 C is the slower. A chain of the logic's
# common cells is 11 % slower in it, and the routed block's worst setup slack
# 1.26 ns lower.
LIBERTY_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40

# The last metal 4 stripe can fall at the core's edge, where its via stack's
# metal 3 pad breaks spacing to an edge pin that the router cannot move. The
# margin keeps every stripe clear of the pins.
export CORE_MARGIN            = 4

# A lower density than the platform's 0.60 and a metal 1 reserve in the global
# router took the detailed router from 1,872 violations to 1,258 after its
# first pass and from 846 to 577 CPU s.
export PLACE_DENSITY          = 0.50
export FASTROUTE_TCL          = $(DESIGN_DIR)/fastroute.tcl
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100

export PRE_DETAIL_PLACE_TCL   = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL            = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(DESIGN_DIR)/pin_access.tcl
export PRE_DETAIL_ROUTE_TCL   = $(DESIGN_DIR)/antenna_reroute.tcl

# ------------------------------------------------------------------------------
# Routing and finishing
# ------------------------------------------------------------------------------

export OR_SEED                = 1

# The global route step computes pin access and keeps the access points in the
# database through its repairs, so the detailed router reuses them rather than
# spending some 400 CPU s on them again. Setting the arguments replaces the
# flow's own, so its seed, iteration limit and report step are repeated here.
export DETAILED_ROUTE_ARGS    = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                                -drc_report_iter_step 5 -no_pin_access

# Filler cells are the platform's FILL_CELLS, placed after routing. USE_FILL
# adds metal density fill on top of them.
export USE_FILL               = 1
export POST_FINAL_REPORT_TCL  = $(DESIGN_DIR)/corner_slack.tcl
