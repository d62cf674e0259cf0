# spilc_top on the stock OpenROAD flow for ihp-sg13g2

export DESIGN_NAME     = spilc_top
export DESIGN_NICKNAME = spilc
export PLATFORM        = ihp-sg13g2

export SPILC_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export SPILC_RTL  := $(abspath $(SPILC_FLOW)/../rtl)

# Logic sources
# The co-simulation wrapper is a bench, not part of the product.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(SPILC_RTL)/,early_capture.sv bb_filter.sv lock_detect.sv \
                         band_search.sv spilc_seq.sv spilc_regs.sv fine_decode.sv line_flop.sv \
                         line_select.sv bank_lines.sv spilc_top.sv)
export VERILOG_DEFINES = -D SPILC_KIT_CELLS
export SDC_FILE      = $(SPILC_FLOW)/spilc_top.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Timing corners
# The flow repairs at both Liberty corners at once; the figures are read one
# corner at a time afterwards, as sign-off reads them.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Output ports
# Every line into the analog blocks leaves a flip-flop of its own through its
# line cell, the cell that the loop and blocks benches drive them with. The
# lines leave by the top edge, each flip-flop and cell placed by its pin.
export DONT_BUFFER_PORTS      = 1
export POST_FLOORPLAN_TCL     = $(SPILC_FLOW)/buffer_ports.tcl
export IO_CONSTRAINTS         = $(SPILC_FLOW)/line_pins.tcl
export PRE_GLOBAL_PLACE_TCL   = $(SPILC_FLOW)/place_lines.tcl
export POST_GLOBAL_ROUTE_TCL  = $(SPILC_FLOW)/keep_line_cells.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and its root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid
# The platform's tracks miss the cells' grid; these pitches follow it.
export MAKE_TRACKS   = $(SPILC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SPILC_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
