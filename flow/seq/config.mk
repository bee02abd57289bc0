# seq on sky130hd through the stock flow; paths come from run.sh

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_ROOT)/flow/seq/constraint.sdc

# Corners for repair
# Slow is ss at 1.60 V and -40 C, below the slow corner's 1.7 V; fast is ff at 1.95 V and -40 C,
# the fastest view of the kit, which the hold repair needs.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core holds two straps of each upper power layer.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
