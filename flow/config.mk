export DESIGN_NAME = vinmode_cal
export DESIGN_NICKNAME = vinmode_cal
export PLATFORM = sky130hd

export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/vinmode_cal.sv
export SDC_FILE = $(FLOW_DIR)/vinmode_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps for pre's period, the fastest clock; the stock half-adder map gave
# the counter a 12-stage ripple that missed it at the slow corner
export ABC_CLOCK_PERIOD_IN_PS = 5000
export ADDER_MAP_FILE :=

# slow and fast liberty corners nearest the ip's own ends (1.62 to 1.98 v, -40 to 85 c)
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# clock trees from the gate's output and pre only: a tree on refclk ahead of
# the gate toggled two clkbuf_16 in power-down, about 30 ua at ff_hot
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {clk pre}

# floorplan
# padding and a lower density shorten the router's met1 clean-up, most of the
# flow's run time: at 50% it took five iterations and 4.8 cpu-minutes in all
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
