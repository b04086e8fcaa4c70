# jewdac_ctrl: OpenROAD-flow-scripts configuration, sky130hd.
#
# Run from the project's root (see the Makefile's target `flow`):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow
# Every result, log, report and object lands under WORK_HOME (default build/flow); nothing is
# written in $FLOW_HOME or in flow/.
#
# The KLayout DRC of the final GDS is `make ... drc` (the stock deck: back-end and grid rules).
# Not run: the flow's own `make lvs`, which fails as installed on sky130hd (KLayout stops reading
# the platform's CDL: "Can't find a value for a R, C or L device").

# This file's folder, absolute, so that the flow reads the same files from any directory.
JEWDAC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
JEWDAC_ROOT := $(patsubst %/,%,$(dir $(JEWDAC_FLOW_DIR)))

export DESIGN_NAME = jewdac_ctrl
export PLATFORM    = sky130hd

export WORK_HOME ?= $(JEWDAC_ROOT)/build/flow

# SystemVerilog through yosys' built-in slang frontend (read_slang), all files at once.
export VERILOG_FILES = $(JEWDAC_FLOW_DIR)/../rtl/jewdac_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(JEWDAC_FLOW_DIR)/constraint.sdc

# Two corners, both repaired: setup at the slow one, hold at the fast one. They are the kit's
# slow and fast Liberty that the project's corners fall inside or beside: ss at 1.60 V and 100 C
# (the part's lowest supply is 1.62 V, its hottest 85 C); ff at 1.95 V and -40 C (the part's
# highest supply is 1.98 V; the kit has no fast view above 1.95 V).
# Synthesis and the floorplan read LIB_FILES (the platform's typical view).
JEWDAC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(JEWDAC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(JEWDAC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A missing input stops the flow here rather than in a later stage.
ifeq ($(wildcard $(VERILOG_FILES)),)
  $(error jewdac flow: the RTL $(VERILOG_FILES) is missing)
endif
ifneq ($(words $(wildcard $(SLOW_LIB_FILES) $(FAST_LIB_FILES))),2)
  $(error jewdac flow: slow or fast Liberty missing under $(JEWDAC_LIB_DIR) (is PDK_ROOT set?))
endif

# Hold is repaired to 0.1 ns beyond zero: a timer with its own extraction has been seen within
# 25 ps of the flow's last figure on a small block, so hold stays met there too.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT = 100

# Small die: a few hundred cells at 35 % utilisation, square, 2 um from core to die edge for the
# pins; the placement density leaves room for hold buffers.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Figures the stock final report lacks: each corner's worst setup and hold slack, unrouted nets.
export POST_FINAL_REPORT_TCL = $(JEWDAC_FLOW_DIR)/final_metrics.tcl

# The tie cell gets a free site on each side at each legalisation (npc.2).
export PRE_DETAIL_PLACE_TCL = $(JEWDAC_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(JEWDAC_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(JEWDAC_FLOW_DIR)/tie_padding.tcl

# Reproducible runs: fixed seed for the detailed router, three threads at most.
export OR_SEED = 1
export NUM_CORES = 3
