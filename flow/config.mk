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

# every transistor of the controller costs the analog benches as much time as one of the mixer, whose
# fingers are merged, so the decode is mapped onto the smallest inverter, nand2 and buffer alone. The
# ports are not buffered, and placement is not timing driven, which had added buffers to the outputs.
# The outputs drive a few switch gates of some 10 fF each.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export ABC_AREA = 1
KEEP_CELLS = inv_1 nand2_1 buf_1
PHYSICAL_CELLS = %fill_1 %fill_2 %fill_4 %fill_8 %tapvpwrvgnd_1 %decap_3 %decap_4 %decap_6 %decap_8 %decap_12 \
  %diode_2 %conb_1
KIT_CELLS = $(shell sed -n 's/^ *cell *( *"\{0,1\}\(sky130_fd_sc_hd__[a-z0-9_]*\)"\{0,1\} *).*/\1/p' \
  $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib)
export DONT_USE_CELLS += $(filter-out $(addprefix sky130_fd_sc_hd__,$(KEEP_CELLS)) $(PHYSICAL_CELLS),$(KIT_CELLS))

# the platform's buffer for assigned outputs is buf_4, and the platform file is read after this one
override export MIN_BUF_CELL_AND_PORTS = sky130_fd_sc_hd__buf_1 A X

# fixed router seed, so that a rerun gives the same netlist
export OR_SEED = 7
