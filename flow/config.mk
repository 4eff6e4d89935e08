export DESIGN_NAME = gansa_logic
export PLATFORM = sky130hd

GANSA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GANSA_ROOT := $(abspath $(GANSA_FLOW)/..)
PDK_ROOT ?= /opt/pdk
GANSA_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# NETLIST AND CONSTRAINTS
# ORFS skips its own synthesis and takes the gates that make logic simulates.
export SYNTH_NETLIST_FILES = $(GANSA_ROOT)/build/logic/gansa_logic_gates.v
export SDC_FILE = $(GANSA_FLOW)/gansa_logic.sdc
# The flow unsets SDC_FILE after synthesis, so the hooks read it by this name.
export GANSA_SDC = $(SDC_FILE)

# CORNERS
# The converter runs from 1.62 to 1.98 V over -40 to 85 C. At 1.60 V these cells
# are slower cold than hot, so the slow view is ss at -40 C. The fast view is ff
# at 1.95 V and -40 C, the highest supply with a view. The 30 mV it lacks is
# worth about 2 % of delay, inside the 5 % early derate.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GANSA_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(GANSA_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR MARGINS
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# 22 rows at about 46 % utilisation, with the stripes clear of the core's edges.
# A core two stripe pitches wide puts a met4 stripe on its edge beside the met3
# pins, where detailed routing leaves spacing violations.
export DIE_AREA = 0 0 66 66
export CORE_AREA = 3.22 2.72 62.56 62.56
export PLACE_DENSITY = 0.6

# Left to itself, buffer_ports picks a delay cell (clkdlybuf4s15_1).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# HOOKS
# conb_1 beside some cells breaks npc.2, so it is padded before each legalisation.
# Before CTS, clock_tree.tcl also takes every clock net out of the clock tree.
export PRE_DETAIL_PLACE_TCL = $(GANSA_FLOW)/padding.tcl
export PRE_CTS_TCL = $(GANSA_FLOW)/clock_tree.tcl
export PRE_GLOBAL_ROUTE_TCL = $(GANSA_FLOW)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(GANSA_FLOW)/padding.tcl
export POST_GLOBAL_ROUTE_TCL = $(GANSA_FLOW)/clock.tcl

export NUM_CORES = 1
