# lna_ctrl flow settings

export DESIGN_NAME = lna_ctrl
export PLATFORM = ihp-sg13g2

export LNA_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export LNA_CTRL_SDC := $(LNA_CTRL_FLOW)/constraint.sdc

export VERILOG_FILES = $(abspath $(LNA_CTRL_FLOW)/../rtl/lna_ctrl.sv)
export SDC_FILE = $(LNA_CTRL_SDC)

# The platform maps OPENROAD_CLKGATE onto sg13g2_lgcp_1 only with this define, and to a bare
# wire without it. The cell stays in the platform's DONT_USE_CELLS, and its Liberty marks it
# dont_use too. That only keeps the mapper and the resizer from choosing it, and an instance
# from the map file is kept as it is.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export MAKE_TRACKS = $(LNA_CTRL_FLOW)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Build the tree of buf_2. The default buf_4 tree drew about 3 uA more asleep at the slow
# corner, and buf_1 left the clock pins at 122 ps against the 150 ps allowed at typical.
export CTS_BUF_LIST = sg13g2_buf_2

# Repair timing after the tree with the SDC read again, so that port delays count from the
# mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LNA_CTRL_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(LNA_CTRL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LNA_CTRL_FLOW)/pre_route.tcl
