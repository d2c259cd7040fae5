# ==============================================================================
# config.mk : ORFS design configuration of sar_logic on sky130hd
# ==============================================================================

SNECTA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SNECTA_ROOT := $(abspath $(SNECTA_FLOW)/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME         = sar_logic
export DESIGN_NICKNAME     = sar_logic
export PLATFORM            = sky130hd

# ------------------------------------------------------------------------------
# Netlist and constraints
# ------------------------------------------------------------------------------
# The flow places the very netlist that the benches simulate, written by
# rtl/synth.tcl, so it runs no synthesis of its own.

export SYNTH_NETLIST_FILES = $(SNECTA_ROOT)/build/synth/sar_logic.v
export SDC_FILE            = $(SNECTA_FLOW)/sar_logic.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair runs at the kit's 1.6 V slow and 1.95 V fast Liberty, which lie
# outside the 1.7 to 1.9 V supply range on the safe side. At 1.6 V the slow
# cells are slower cold than hot. The flow's one session mixes the two
# corners in the latency of cmp_clk, so bench/logic_flow.py judges the result
# one Liberty at a time.

export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN   = 0.1
export SETUP_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION    = 30
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 4
export PLACE_DENSITY       = 0.6
export TNS_END_PERCENT     = 100

# Kit buffers at the ports, in place of the delay cells that the flow picks
export BUFFER_PORTS_ARGS   = -buffer_cell sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The free clock reaches the cycle count and the AND gates only, and small
# kit clock buffers drive it. CTS is held to that net with no insertion
# delay: left to itself it built a tree under every AND gate and balanced
# them with chains of delay buffers, 59 clkbuf_4 for 54 registers. The flow
# repairs hold where an AND gate skews its registers against the count.

export CTS_BUF_LIST        = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2
export CTS_ARGS            = -buf_list {$(CTS_BUF_LIST)} -clk_nets clk -no_insertion_delay -repair_clock_nets
