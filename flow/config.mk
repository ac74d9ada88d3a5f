# rowlock_logic on the stock ASAP7 flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = rowlock_logic

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/rowlock_logic.sdc

# The flow unsets SDC_FILE before the post-tree step
export ROWLOCK_SDC = $(SDC_FILE)

# Synthesis at the slow corner; ABC aims at the half-word paths
export CORNER                 = WC
export ABC_CLOCK_PERIOD_IN_PS = 984

# Leave adders to ABC. Mapped to the kit's half and full adders, the loop's
# increments became ripple chains that ABC cannot restructure, and the
# loop update missed the word by 47 ps at the slow corner.
export ADDER_MAP_FILE =

# Keep out the platform's cells and the complex AND-OR cells whose pins the
# first detailed routing pass reached worst. There AO221x1 drew two violations
# a cell and AO32x1 one, the flops 0.4. The platform sets this list with a
# plain assignment, hence the override.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
                                 AO221x*_ASAP7* AO32*_ASAP7* AO33*_ASAP7* \
                                 OA221x*_ASAP7* OA222x*_ASAP7* OA33*_ASAP7* OR5x*_ASAP7* AND5x*_ASAP7*

# Repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Power grid with sparse rail cuts, and global routing at half capacity
export PDN_TCL       = $(FLOW_DIR)/pdn.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Skip the routability passes of global placement and the repair after global
# routing. With the complex cells kept out, that repair moved a pin onto a kept
# outcome net, which the database refuses, and the repair after the clock tree
# leaves enough setup slack without it.
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_INCREMENTAL_REPAIR = 1

# Floorplan, with the loop's outcome nets kept. Its setup repair moves pins onto kept
# nets, which the database refuses, so it removes the synthesis buffers instead.
export REMOVE_ABC_BUFFERS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# A site of padding each side makes pin access about four times faster
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair timing after the tree with the ports' constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Fixed seed for the router
export OR_SEED = 1

# No IR drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
