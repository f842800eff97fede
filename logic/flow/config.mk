# homingtimer_logic through the stock OpenROAD flow on ihp-sg13g2

LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = homingtimer_logic
export DESIGN_NICKNAME = homingtimer_logic
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(LOGIC_FLOW_DIR)/../homingtimer_logic.sv \
                            $(LOGIC_FLOW_DIR)/../homingtimer_clock_gate.sv
export SDC_FILE           = $(LOGIC_FLOW_DIR)/constraint.sdc

# Corners
# The platform's own SLOW_LIB_FILES and FAST_LIB_FILES are used. The flow repairs both corners
# only when they are listed here, and the 5% derate is set in the SDC.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export MAKE_TRACKS      = $(LOGIC_FLOW_DIR)/make_tracks.tcl

# Each port already has a kit buffer ahead of it at the top level. The buffers that p, pclk and
# the strobes need are placed by the scripts below.
export DONT_BUFFER_PORTS = 1

# Capture nets
# The nets from the counter and from p into the capture registers are marked dont_touch once
# the floorplan is made, and both nets of p's buffer stay so. Pin swaps and gate clones
# reconnect such nets and stop the flow with ODB-0373, so they are left out of timing repair.
export POST_FLOORPLAN_TCL = $(LOGIC_FLOW_DIR)/capture_nets.tcl
export SKIP_PIN_SWAP      = 1
export SKIP_GATE_CLONING  = 1

# Clock tree
# Only rclk, the readout registers' gated clock behind sg13g2_lgcp_1 (11 loads) and the reset net
# clear_n (38 loads) get a tree, of sg13g2_buf_2 and with at most 8 loads on each buffer for
# Liberty's fanout limit. TritonCTS takes the clock gate for a macro and stops at it, so the gated
# net is named as a root of its own. Each strobe reaches its capture registers through one
# sg13g2_buf_4 beside its port and p through one sg13g2_buf_2, with dummy loads that match all
# four nets, and the counter takes pclk through one sg13g2_buf_4 and one inverter. The strobes'
# insertion then matches p's delay and the counter's clock insertion at both corners.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 \
  -buf_list sg13g2_buf_2 -clk_nets {rclk readout_clock clear_n}
export PRE_CTS_TCL  = $(LOGIC_FLOW_DIR)/strobe_loads.tcl
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/counter_clock.tcl

# Routing
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# Reports
export PRE_FINAL_REPORT_TCL = $(LOGIC_FLOW_DIR)/final_report.tcl
