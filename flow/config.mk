export PLATFORM    = asap7
export DESIGN_NAME = pll_controller

PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_RTL  := $(abspath $(PROJECT_FLOW)/../rtl)

# SOURCES
# package first; slang reads every file at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_RTL)/pll_controller_pkg.sv \
                       $(PROJECT_RTL)/pll_divider_counter.sv \
                       $(PROJECT_RTL)/pll_band_search.sv \
                       $(PROJECT_RTL)/pll_lock_monitor.sv \
                       $(PROJECT_RTL)/pll_registers.sv \
                       $(PROJECT_RTL)/pll_controller.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

# SYNTHESIS
# Give ABC half a reference period and leave the adders to it: the lock monitor's window
# arithmetic runs from the falling-edge synchroniser to the rising edge, and the platform's adder
# map built ripple chains that missed it by about 100 ps at the slow corner after global routing
export ABC_CLOCK_PERIOD_IN_PS = 2000
export ADDER_MAP_FILE :=

# CORNERS
# synthesis at the slow corner; the platform's default is the fast one
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.40

# TIMING REPAIR
# repair after the tree in our own step, with the SDC read again (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 20
