export DESIGN_NAME = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM = sky130hd

LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_ROOT := $(abspath $(LOGIC_FLOW)/..)

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/test_ctrl.sv
export SDC_FILE = $(LOGIC_FLOW)/test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# port buffering picks a delay cell (clkdlybuf4s15_1) by default, which switches the test_mux gates
# slowly, so a plain buffer is named. Only the inputs are buffered: the outputs drive a few switch gates
# of some 10 fF each, and every cell costs the analog benches as much time as a transistor of the mixer.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# fixed router seed, so that a rerun gives the same netlist
export OR_SEED = 7
