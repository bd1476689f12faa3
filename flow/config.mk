TALVIK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = talvik_counter
export DESIGN_NICKNAME = talvik_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(TALVIK_ROOT)/rtl/talvik_counter.sv
export SDC_FILE = $(TALVIK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's slowest library sits at the low end of the 1.62 to 1.98 V supply and its fastest at
# the high end, both at -40 C. No library lies above 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6

# REPAIR
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
