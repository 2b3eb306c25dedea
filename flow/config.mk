export DESIGN_NAME = offset_search
export PLATFORM = sky130hd

project_root := $(abspath $(dir $(DESIGN_CONFIG))/..)
sc_hd_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(project_root)/rtl/offset_search.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(project_root)/flow/constraint.sdc

# small fixed core, about 40 % used
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Views nearest the lane's 1.62 V and 1.98 V ends. At 1.60 V the cells are slower cold
# than hot (temperature inversion), so the slow corner is -40 C, and the fast one is
# -40 C too, where hold and removal slack is least.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sc_hd_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(sc_hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
