# flex-reach logic on the stock ASAP7 flow
export PLATFORM    = asap7
export DESIGN_NAME = cdr_logic
export DESIGN_NICKNAME = flex_reach

FLEX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(sort $(wildcard $(FLEX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D WORD_CLOCK_BUFFER=BUFx4_ASAP7_75t_SL
export SDC_FILE           = $(FLEX_ROOT)/flow/constraint.sdc

# The word clock's paths do not close at the slow corner with regular-threshold cells.
export ASAP7_USE_VT = SLVT

# synthesis at the slow corner, repair and timing at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# The SDC is read again once the clock tree exists, so that port delays count against the
# propagated clocks before timing repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLEX_ROOT)/flow/post_cts.tcl
export LOGIC_SDC              = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 10
export HOLD_SLACK_MARGIN      = 15

export SKIP_LAST_GASP = 1
