# gusmir_ctrl on sky130hd: the design for the stock OpenROAD-flow-scripts flow (flow/flow.sh runs it).
GUSMIR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = gusmir_ctrl
export DESIGN_NICKNAME = gusmir_ctrl
export PLATFORM        = sky130hd

# Design: the RTL read in place, SystemVerilog through Yosys's read_slang.
export VERILOG_FILES      = $(GUSMIR_ROOT)/rtl/gusmir_ctrl.sv
export SDC_FILE           = $(GUSMIR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Repair at both corners: slow ss 1.60 V 100 C, fast ff 1.95 V -40 C; they bracket 1.62-1.98 V, 0-70 C.
# HOLD_SLACK_MARGIN: 0.2 ns of hold and removal margin at each corner.
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan: a few hundred cells; 40% utilisation, 2 um margin.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.6

# Pins: the nets to the analog macro on the west edge, the host's on the north and east (flow/io.tcl).
export IO_CONSTRAINTS = $(GUSMIR_ROOT)/flow/io.tcl

# Fixed seed for the detailed router.
export OR_SEED = 1
