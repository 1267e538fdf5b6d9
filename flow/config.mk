# Sequencer on sky130hd, for the stock OpenROAD flow
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = boas_seq
export PLATFORM = sky130hd

# synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/boas_seq.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
# ABC's target is in ps, and the flow would take the SDC's period in ns for it.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ABC_AREA = 1

export CORE_UTILIZATION = 30

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# With both corners in one session the divided clocks get the slow corner's latency at the fast one
# too, so hold repair adds more delay than one corner needs. This margin keeps 1 ns of setup slack at
# the slow corner out of its reach.
export SETUP_SLACK_MARGIN = 1.0

# clock tree
# Only phase_clk gets a tree. CLK reaches six registers and the switch, and a tree there, with
# the buffers that balance it against phase_clk, drew about 55 uW at 100 MHz in either range.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -clk_nets phase_clk -sink_clustering_enable -sink_clustering_size 30 \
	-sink_clustering_max_diameter 100 -dont_use_dummy_load -repair_clock_nets -buf_list "$(CTS_BUF_LIST)"

# The derived clocks and the port budgets exist once the tree does, so timing is repaired after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export BOAS_SDC_FILE = $(SDC_FILE)

export NUM_CORES = 2
