design := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(design)/../../rtl/cal_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(design)/constraint.sdc

# abc's target in ps, which the flow would otherwise copy from the SDC's period in ns
export ABC_CLOCK_PERIOD_IN_PS = 25000

# corners
sc_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired 100 ps past zero, because the flow's own parasitic estimate is not the
# extraction that the corners are timed on afterwards.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
# Pins go on met2 at the top and bottom edges alone. On the sides the grid's last met4 stripe,
# at the core's edge, put its via stack beside the met3 pins, and the router kept four spacing
# markers there. With a wider margin the side pins routed, but their met3 pads fell under the
# minimum area (m3.6).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# a route that does not converge stops here and shows up as violations, rather than running the
# flow's 64 iterations of about 40 s each
export DETAILED_ROUTE_END_ITERATION = 20
