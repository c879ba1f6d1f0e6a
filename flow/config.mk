export DESIGN_NAME = sram16x16_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sram16x16_bist.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The logic shares the macro's supply, which sags from 1.95 V to 1.4 V, so the flow repairs setup
# at the 1.4 V slow corner and hold at the 1.95 V fast corner.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Synthesis maps at the typical corner, where OR3, OR4, O41A and A2111O look cheap. At 1.4 V and
# -40 C their stacks of three or four pull-ups take 2 to 4 ns, and the resizer only resizes them,
# so they are kept out of the netlist.
export DONT_USE_CELLS += sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__o41a* \
    sky130_fd_sc_hd__a2111o*

# The resizer buffers the ports with a delay cell (clkdlybuf4s18_1) unless told otherwise, which
# costs up to 1.7 ns on the host inputs at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOORPLAN
# The core spans three met4 and three met5 power stripes with 13.6 um to each edge, so no stripe's
# via stack sits beside the pins at the die edge.
export DIE_AREA = 0 0 92.46 92.48
export CORE_AREA = 5.52 5.44 86.94 87.04

# ROUTING
export DETAILED_ROUTE_END_ITERATION = 10
