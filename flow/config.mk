# Taulis sequencer on sky130hd

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = taulis_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/taulis_sequencer.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Time and repair both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Keep the die above one pitch of the met4 and met5 straps, or the grid has no stripe to reach
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

export SYNTH_ARGS = -noabc
export OR_SEED = 7
# two threads, or one on a single processor
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
