export DESIGN_NAME = ldo_seq
export PLATFORM = sky130hd

PDK_ROOT ?= /opt/pdk
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG))/..)
FLOW_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
# The flow starts from the netlist of flow/synth_seq.tcl, which the transistor benches simulate.
# Its own synthesis would merge the flops of EN_BIAS and EN_BG, and of EN_EA and SS_N.
export VERILOG_FILES = $(FLOW_SOURCE)/rtl/ldo_seq.sv
export SYNTH_NETLIST_FILES = $(FLOW_SOURCE)/build/ldo_seq.v
export SDC_FILE = $(FLOW_SOURCE)/flow/ldo_seq.sdc
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/flow/keep_drivers.tcl

# CORNERS
# The kit's views stop at 1.60 V for ss and 1.95 V for ff. At 1.60 V the cells are slower at
# -40 C than at 100 C, so the cold ss view is the slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLOW_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# One met4 and one met5 strap of the stock grid must fall inside the core.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# REPAIR AND RUN
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7
export NUM_CORES = 2
