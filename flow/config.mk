# Sequencer flow configuration

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nbias_sequencer
export PLATFORM = sky130hd

# Read the sequencer with its kit clock gate
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/nbias_sequencer.sv
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE = $(FLOW_FOLDER)/nbias_sequencer.sdc

# Give ABC the real period
# ORFS reads the SDC's period as picoseconds, which would ask ABC for 100 ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Time and repair both corners
# Slow is the kit's ss library at 1.60 V and -40 C, fast its ff library at 1.95 V and
# 100 C, the nearest views to the macro's 1.62 V, -40 C and 1.98 V, 105 C corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Repair with 0.1 ns to spare
# The flow's own last slack and a fresh timing run of the same layout can differ by
# tens of picoseconds.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size a small die
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Buffer ports with the smallest kit buffer
# buffer_ports picks clkdlybuf4s15_1 by itself, which takes twice the energy of buf_1
# each time go changes.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

# Build a small clock tree without dummy loads
# A dummy load leaves a cell with a null output net, on which the final report's
# image step stops with GUI-0111 and then waits for ever. CTS_ARGS replaces every
# argument that the stock script builds, so the buffer list goes in here too.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# Report each corner after routing
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/report.tcl
