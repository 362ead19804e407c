# Taulis logic block on sky130hd

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = taulis_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(FLOW_FOLDER)/../rtl/,taulis_sequencer.sv taulis_zero.sv taulis_logic.sv)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Time and repair both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# The cells fill 80% of this core after routing, so a smaller die leaves no room to repair
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Grid on met1 and met4 only, and pins on the edges that face their wires. The pins
# are placed once the grid exists, because they keep clear of its stripes.
export PDN_TCL = $(FLOW_FOLDER)/pdn.tcl
export PRE_IO_PLACEMENT_TCL = $(FLOW_FOLDER)/pins.tcl

# Route signals below met5, because the integrator's power grid runs over the macro there
export MAX_ROUTING_LAYER = met4

# The flow's own layouts of these cells differ from the kit's, and those of the two delay
# buffers break Magic's licon.8a. Leave them out, so that every cell is drawn as in the kit.
export DONT_USE_CELLS = sky130_fd_sc_hd__a2111o_1 sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__and2_0 \
	sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

export SYNTH_ARGS = -noabc
export OR_SEED = 7
# two threads, or one on a single processor
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
