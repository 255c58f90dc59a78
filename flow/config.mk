export DESIGN_NAME = andsam_ctrl
export PLATFORM = sky130hd

SOURCE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(SOURCE_ROOT)/rtl/*.sv))
export SDC_FILE = $(SOURCE_ROOT)/flow/constraint.sdc

# the Gray decode and the count comparison run in the half cycle after the falling-edge synchroniser, and
# the kit's full-adder cells ripple them 1.8 ns past it at the slow corner, so ABC builds the adders instead
export ADDER_MAP_FILE :=

# both ends are repaired, not the platform's typical corner alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
