KAYTRIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KAYTRIM_ROOT := $(patsubst %/,%,$(dir $(KAYTRIM_FLOW)))
KAYTRIM_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kaytrim_cal
export DESIGN_NICKNAME = kaytrim_cal
export PLATFORM = sky130hd

# the clock gate's flow view replaces rtl/kaytrim_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KAYTRIM_ROOT)/rtl/kaytrim_cal.sv $(KAYTRIM_FLOW)/kaytrim_clock_gate.v

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed again under a name of our own
export SDC_FILE = $(KAYTRIM_FLOW)/kaytrim_cal.sdc
export KAYTRIM_SDC = $(KAYTRIM_FLOW)/kaytrim_cal.sdc

# slow: ss_n40C_1v60 for ss_cold (1.62 V, -20 C), the nearest ss view and a little slower
# fast: ff_100C_1v95 for ff_hot (1.98 V, 85 C), the nearest ff view
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KAYTRIM_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KAYTRIM_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The port buffers default to clkdlybuf4s15_1, a delay cell, which is slow on the trim lines.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The SDC is read again once the tree is built, so the repair after the tree is skipped
# here and run in the hook on those constraints.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAYTRIM_FLOW)/post_cts.tcl
