# wealdamp_ctrl through the kit's stock OpenROAD flow (sky130hd); `make ctrl` runs it in build/ctrl
CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/../..)
CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wealdamp_ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/wealdamp_ctrl.sv
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc
# the flow unsets SDC_FILE before the tree is built; post_cts.tcl reads the SDC again from here
export CTRL_SDC = $(CTRL_FLOW)/constraint.sdc

# the full SystemVerilog front end (read_slang, built into this Yosys)
export SYNTH_HDL_FRONTEND = slang
# in ps; the flow reads this from the SDC as text, where it would find only $period
export ABC_CLOCK_PERIOD_IN_PS = 20000

# VDDD 1.62 to 1.98 V at -40 to 85 C. slow: ss at 1.60 V, below the range, and -40 C, which at
# 1.60 V is slower than 100 C (doc/notes/ctrl-slow-corner-cold.md); fast: ff at 1.95 V and -40 C,
# the kit's highest supply, 30 mV short of 1.98 V (about 1 % of a cell's delay, inside the 5 %
# early derate)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 125 cells from synthesis: a die of about 57 um square
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# its own supply: VDDD and VSSD, met1 rails and met4 stripes, met5 left to the level above
export PDN_TCL = $(CTRL_FLOW)/pdn.tcl
export MAX_ROUTING_LAYER = met4
export PWR_NETS_VOLTAGES = VDDD 1.8
export GND_NETS_VOLTAGES = VSSD 0.0

# port budgets follow the built tree: the flow's repair after CTS is skipped and post_cts.tcl
# repairs once the SDC is read again against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
# en and gain gate the clock ahead of the registers: report_checks -from would not end
export SKIP_REPORT_METRICS = 1

# the tie cell, a site apart from its neighbours at every legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW)/pad_tie.tcl
export PRE_CTS_TCL = $(CTRL_FLOW)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW)/pad_tie.tcl

export OR_SEED = 7
