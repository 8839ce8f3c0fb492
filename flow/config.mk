FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = presla_seq
export DESIGN_NICKNAME = presla_seq
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT_DIR)/rtl/presla_seq.sv
export SDC_FILE        = $(FLOW_DIR)/presla_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The post-CTS hook reads the SDC again under this name, since SDC_FILE is unset by then.
export PRESLA_SEQ_SDC = $(FLOW_DIR)/presla_seq.sdc

# CORNERS
# The same Liberty corners as the sign-off's sky130hd timing.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
# A fixed die of 60 um leaves the stock grid one VDD and two VSS straps on met4 and on met5.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# PORTS
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# TIMING REPAIR AND PADDING
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export PRE_GLOBAL_PLACE_TCL   = $(FLOW_DIR)/padding.tcl
export PRE_RESIZE_TCL         = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL   = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl

# PORT BUFFERS
# Left to itself, buffer_ports takes the delay cell clkdlybuf4s15_1; a plain buffer keeps port edges short.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# RUN
export NUM_CORES = 2
